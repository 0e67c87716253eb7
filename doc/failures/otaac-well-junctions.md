# Forward-biased n-wells in the off capnet gates

With the real load, ota_ac gave 53.6 dB over +/-0.4 V and 64.8 dB over +/-0.3 V at ff_hot, against 70.3 dB and 71.6 dB with the stand-in capacitors. The gain fell with the output swing, from 71.9 dB near zero to 65.4 dB at +0.3 V. At ss_hot the real load took the gain from 52.0 dB to 46.6 dB and from 60.9 dB to 58.0 dB.

Several PMOS devices in capnet have their n-well tied to one side, which is right while the gate conducts. While the gate is off, the other side sits on another node, and its p+ junction is forward-biased whenever that node is above the well. In the straight cyclic transfer the crossed Cf output gates (xmfbxpp, xmfbxpn) have their wells on one output and a diffusion on the other, so the junction sees the full differential output. The output reset gate xmrstq does the same. At 105 C this current loads the outputs more than the OTA's own output resistance does.

In a scratch copy of capnet at ff_hot, moving the wells of xmfbxpp and xmfbxpn to VDD gave 65.3 dB and 70.2 dB, also moving xmxopp and xmxopn changed almost nothing, and moving xmrstq as well gave 70.0 dB and 71.3 dB, within 0.3 dB of the stand-in result. capnet.spice itself is unchanged, and the fix belongs to its owner. The same pattern is present, but not simulated, in the input chopper (xmpxsp, xmpxsn, xmipsp, xmipsn), where the far side can sit up to 0.5 V above the well, and in the Cin and Cx bottom-plate gates. Wells on VDD bring back the body effect that capnet-midrail-gates.md removed for on-resistance at ss_cold, so each such gate needs either its well on VDD with a wider device or a well switch.
