# OTA gain limited by the NMOS cascode

The first folded cascode reached only 40 dB of DC gain at tt in the ota_ac testbench. It had plain NMOS cascodes biased from VBNC and short channels (0.3 um to 0.5 um). Lengthening the folding sinks to 1 um and the cascodes to 0.6 um raised it to 46 dB, still far below the 60 dB row.

The cause is the intrinsic gain of the sg13_lv_nmos device. At a drain voltage of 0.2 V to 0.35 V it stays between 20 and 40 for every length from 0.5 um to 4 um, while the lv PMOS reaches 90 to 500 over the same range. The NMOS half of the output resistance was about 0.45 MOhm against 2 MOhm on the PMOS half.

Each NMOS cascode is now regulated by a one-transistor booster (an NMOS common-source stage with a 1.6 uA PMOS load from VBP). The booster holds the folding node at its own gate-source voltage, about 0.25 V, so the OTA no longer uses VBNC. The gain at tt rose to 68.4 dB over +/-0.4 V and 71.1 dB over +/-0.3 V, with the phase margin still above 80 deg.
