# capnet: forward-biased n-wells in the off gates

With capnet as the load in benches/ota_ac.sp, the OTA gain at ff_hot (1.32 V, 105 C) was 53.6 dB over +/-0.4 V and 64.8 dB over +/-0.3 V. The wells of 19 PMOS switches had been tied to one of their two terminals to remove the body effect at ss_cold (see capnet-midrail-gates.md). While such a gate is off, its other terminal can sit above the well, for example the other OTA output at a crossed Cf gate, VINN at the input chopper, or VREFP on a Cr plate against a well on VCM. The p+ junction then conducts, and at 105 C this current loads the OTA outputs more than the OTA's own output resistance does.

## Fix

Every PMOS n-well in capnet is now on VDD, so no junction can be forward-biased in any switch state. No terminal is always the highest node of its gate, so no well was left on a terminal. With the well on VDD, a transmission gate at 0.55 V passes only 5.4 uS per micron of each device at ss_cold, against 21.8 uS with the well on the terminal. The widths were raised where a settling time depends on the gate:

| Gates | Before | After |
|---|---|---|
| input chopper, Cin input side | 16 um | 40 um |
| Cin and Cr to VCM | 8 um | 16 um |
| Cx to the outputs | 16 um | 32 um |
| Cx to VCM | 8 um | 24 um |
| output reset | 4 um | 8 um |
| Cf to the outputs | 30 um | 30 um |

The device count stays at 80. The wider gates load the swdrv lines more, which raised the VDD current of the capnet testbench from 1.1 uA to 1.7 uA at tt.

## Attempts

Two sizings were run through signoff with the same OTA netlist (the one with the CMFB reference replica at one sixth of a half circuit and 8 um by 8 um CMFB capacitors). The first also had the Cf output gates at 60 um and the Cx output gates at 40 um. It restored the gain, but the junction load on the outputs cut the UGBW at tt from 75.9 MHz to 67.8 MHz, below the 70 MHz of the specification. The second sizing, in the table above, keeps the UGBW.

| Figure | Corner | Wells on a terminal | First sizing | Second sizing |
|---|---|---|---|---|
| ota_ac gain over +/-0.4 V | ff_hot | 53.6 dB | 69.6 dB | 69.5 dB |
| ota_ac gain over +/-0.3 V | ff_hot | 64.8 dB | 70.9 dB | 71.1 dB |
| ota_ac gain over +/-0.3 V | ss_hot | 58.9 dB | 62.1 dB | 62.2 dB |
| ota_ac UGBW | tt | 75.9 MHz | 67.8 MHz | 76.0 MHz |
| ota_ac UGBW | ss_hot | 65.5 MHz | 58.0 MHz | 66.1 MHz |
| ota_ac UGBW | ff_hot | 95.0 MHz | 85.4 MHz | 95.5 MHz |
| capnet_tr dbl_ratio | tt | 1.99812 | 1.99827 | 1.99822 |
| capnet_tr dbl_ratio | ss_cold | 1.99636 | 1.99648 | 1.99665 |
| capnet_tr dbl_ratio | ss_hot | 1.99803 | 1.99809 | 1.99817 |
| capnet_tr dbl_ratio | ff_hot | 1.99852 | 1.99857 | 1.99869 |
| capnet_tr inv_ratio | tt | -0.99853 | -0.99869 | -0.99807 |

Two budgets are still missed, and neither is set by the well fix. The UGBW at ss_hot is 66.1 MHz against 70 MHz, as it was before the fix. The doubling ratio moves by -0.079% from tt to ss_cold, against the 0.05% that the trim plan allows, where it moved by -0.088% before.
