# OTA common mode slow to start at ss_cold

At ss_cold (1.08 V, -40 C) the OTA output common mode climbed about 5 mV a clock and needed about 90 clocks to reach VCM, in the cyclic_ratio bench and after PD release. The switched-capacitor CMFB gates to VCM, VBP and the CMFB node were single 1 um NMOS devices. All three nodes sit near 0.6 V at that corner, where such a device is about 3 Mohm, so the 96 fF capacitors could not charge in a 95 ns phase.

The gates are now transmission gates with their n-wells on VDD, and the power-down clamps got a PMOS each (driven by a local PD inverter). This exposed a second fault. With working gates the CMFB forces V(CMFB) - V(VBP) = OUT_CM - VCM, but the load sources do not carry the folded current with their gate at V(VBP). The output common mode settled 17 mV low at ss_cold and 12 to 19 mV high at ss_hot and ff_hot (startup bench, clocked copy). The CMFB now samples VCM against cmref, the gate of a one-sixth replica of a half circuit whose load source is diode-connected through its cascode. A first replica with 6 um NMOS sink fingers was 24 mV off at every corner, because those fingers carry 6 to 9% less current per micron than the 8 um fingers of the real sinks. The replica sink now keeps the 8 um finger. The replica draws 14 uA at tt (ota_ac supply 167.7 uA against 153.6 uA).

The working gates also put the sampled capacitors in parallel with the fixed ones during P2, which loads the outputs. This took the tt UGBW of ota_ac from 71.7 MHz to 67.8 MHz, so both pairs were cut to 63 fF.

## Attempts at the 1 us settling

The startup bench prints cm_settle_us, the time from PD release until the clocked copy's output common mode stays within 5 mV of VCM, and cm_start_us, the same from an operating point with PD low. The limit of 1 us is still missed at tt, ss_hot and ff_hot. The cause is the PD clamp value. The CMFB node is parked at VCM while its working point V(cmref) is 0.59 V at ss_cold, 0.76 V at tt and 0.96 V at ff_hot, so the outputs jump towards VDD on release and the CMFB removes about half of the error each clock. At ff_hot the common mode also holds -4.5 mV on average with 3 mV of clock ripple, which is charge injection of the gates and never enters the band.

| Attempt | tt | ss_cold | ss_hot | ff_hot | ota_ac UGBW at tt |
|---|---|---|---|---|---|
| 1: gates 2 um + 2 um, reference VBP | 1.63 us | not settled (-16.5 mV) | not settled (+11.5 mV) | not settled (+18.8 mV) | not run |
| 2: replica, 96 fF pairs | 1.62 us | 0.50 us | 1.32 us | not settled (-5.6 mV) | 67.8 MHz |
| 2a: as 2 with a 192 fF sampled pair | 1.02 us | 0.51 us | 0.91 us | not settled (-3.4 mV) | 65.6 MHz |
| 3: replica, 1 um gates, 63 fF pairs (as built) | 1.83 us | 0.53 us | 1.48 us | not settled (-4.5 mV) | 70.5 MHz |

The values are cm_settle_us, or the mean common-mode error where the band is never held. The next step is a PD clamp for the CMFB node that parks it near its working point instead of at VCM, and balanced gates on the cmref side for ff_hot.
