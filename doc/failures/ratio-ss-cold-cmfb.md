# cyclic_ratio: OTA common mode does not settle at ss_cold

At ss_cold (1.08 V, -40 C) the cyclic_ratio bench fails on every sample, because the OTA output common mode is still at 0.26 to 0.33 V after the 15 reset clocks of the corner run, more than 0.1 V from VCM. A hand run of the same integrator deck with 90 reset clocks (seed 1) shows the common mode leaving 0.16 V after the first clock and climbing at a nearly constant 5 mV a clock. It passes 0.59 V only after about 90 clocks (18 us). The CMFB node stays at 0.58 V the whole time, close to V(VBP) = 0.594 V. The ratio read while the common mode was at 0.29 V was 1.68.

The OTA's switched-capacitor CMFB moves almost no charge at this corner. Its switches to VBP and to the CMFB node are single NMOS devices (w = 1 um, l = 0.13 um) with their gates at VDD, and both of those nodes sit near 0.59 V. A DC check of such a device with mos_ss at -40 C gave 2.7 Mohm between 0.594 V and 0.604 V, against 6 kohm near 0.37 V. With the 96 fF CMFB capacitors this is a time constant of about 260 ns, longer than a 95 ns phase. The first clock does not help either, because the OTA's power-down clamps (w = 0.5 um) leave the outputs at about 0.25 V.

The fix is in the OTA, not in the bench: transmission gates (or wider NMOS with a boosted gate) for the VBP and CMFB switches, as was done for the mid-rail gates of capnet. The same slow start applies to the macro's wake-up at ss_cold. Until then, the cyclic_ratio row can't be measured at ss_cold and fails there. The bench checks the common mode after its reset clocks and at every read, so a result taken with an unsettled amplifier is never printed.
