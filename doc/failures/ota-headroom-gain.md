# OTA gain at the 1.08 V corners

The gain rows are missed at ss_cold and ss_hot. The signoff runs give 53.6 dB (ss_cold) and 52.0 dB (ss_hot) over +/-0.4 V against 60 dB, and 61.9 dB and 60.9 dB over +/-0.3 V against 66 dB. At tt and ff_hot the OTA gives 68.5 dB and 70.3 dB over +/-0.4 V.

The cause is the PMOS load at 1.08 V. With an output at 0.8 V only 0.28 V is left for the load source and its cascode. The lv PMOS needs about 0.15 V each at this current density, so one of the two leaves saturation at the top of the swing. The split between them is set by the resistor drop under the VBPC diode in the bias, and that drop is proportional to absolute temperature, so no single value suits both ends of the temperature range.

Three attempts were recorded with the ota_ac testbench, run by hand in ngspice with the kit's corner models (gain over +/-0.4 V and +/-0.3 V):

| Attempt | ss_cold | ss_hot |
|---|---|---|
| VBPC resistor 0.5 um x 80 um | 55.8 / 66.4 dB | 49.5 / 55.5 dB |
| VBPC resistor 0.5 um x 40 um | 50.0 / 56.3 dB | 53.7 / 61.7 dB |
| Loads widened to 96 um, resistor 0.5 um x 45 um | 52.3 / 57.2 dB | 51.6 / 59.8 dB |

The committed cut uses the loads of the first attempt with a 0.5 um x 55 um resistor. A VBPC generator that tracks the saturation voltage of the load source (for example a replica of the source in its own branch) is the next step, because it removes the temperature dependence of the split.
