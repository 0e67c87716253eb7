# OTA gain at the 1.08 V corners

## What was seen

The gain rows were missed at ss_cold and ss_hot. On commit 674ade8, `signoff sim` of ota_ac gave 56.8 dB (ss_cold) and 53.3 dB (ss_hot) over +/-0.4 V against 60 dB, and 62.1 dB and 62.2 dB over +/-0.3 V. At tt and ff_hot the OTA gave 68.4 dB and 69.5 dB over +/-0.4 V. The UGBW at ss_hot was 69.3 MHz against 70 MHz.

## Cause

With an output at 0.8 V and a 1.08 V supply, 0.28 V is left for the PMOS load source and its cascode. The cascode gate came from a diode lifted by an rppd drop, and that drop knows nothing of the source's saturation voltage, so one of the two left saturation at one temperature end. The load current was also large (24 to 35 uA a side), which put both PMOS devices in moderate inversion with saturation voltages of 0.10 to 0.17 V each.

The stack voltages at +/-0.4 V on commit 674ade8 were:

| Corner | folding node | NMOS cascode Vds | load source Vsd | PMOS cascode Vsd |
|---|---|---|---|---|
| tt | 0.279 V | 0.122 V | 0.186 V | 0.213 V |
| ss_cold | 0.341 V | 0.060 V | 0.100 V | 0.179 V |
| ss_hot | 0.275 V | 0.126 V | 0.194 V | 0.086 V |
| ff_hot | 0.220 V | 0.181 V | 0.296 V | 0.223 V |

An ideal VBPC source swept in a scratch copy of the testbench showed that no single cascode voltage was enough. The best split gave only 54.9 dB over +/-0.4 V at ss_hot, because the mid-swing gain there was 66.4 dB.

## Fix

The fourth attempt changes both the current and the cascode bias.

- The folding sinks were cut from 48 um to 44 um and the tail widened from 120 um to 150 um. Each load now carries 4.7 to 11.4 uA over corners, so the PMOS pair runs in weak inversion and its output resistance rises. The tail current restores the UGBW at ss_hot.
- The load sources are 38.4/0.6 um in place of 64/1 um at the same W/L. The smaller gate capacitance keeps the CMFB capacitors from being divided down, so the common-mode loop keeps a 4.7 to 10.4 MHz crossing at the lower load current.
- VBPC now comes from a wide-swing bias in the OTA. A replica of the load source on cmref runs at half the load density in triode, and the diode-connected cascode replica above VBPC runs at eight times the cascode density. A quarter W/L lifts Vsg by only n Ut ln 4 in weak inversion, which is too little. The branch current is mirrored from cmref, so it follows the folded current over corners. The resistor-lifted diode in the bias block was removed, and the bias keeps only the VBPC clamp for power-down.

The booster was left as it was. In a scratch copy, a booster of twice the width held the folding node 33 to 50 mV lower, but the sinks then ran at a lower Vds than their reference and the load current at ff_hot fell to 1 uA. With the present booster the folding node sits 20 to 35 mV below the VBN diode voltage at every corner. At ss_cold the NMOS cascode keeps only 59 mV at a 0.4 V output, and the booster still holds 67.0 dB there.

## Results

Every figure in this table is from `signoff sim signoff/hybrid_adc.toml ota_ac --corner C` on commit ff60405 (schematic). The 1/A drift is the change of 1/A over +/-0.3 V from tt, and 2.04 times it is the doubling-ratio drift that it causes.

| Corner | gain +/-0.4 V | gain +/-0.3 V | 1/A drift from tt | UGBW | PM | CM PM | OTA supply |
|---|---|---|---|---|---|---|---|
| tt | 75.6 dB | 76.6 dB | 0 | 91.0 MHz | 90.8 deg | 88.0 deg | 153.2 uA |
| ss_cold | 67.0 dB | 73.4 dB | +6.6e-5 | 193.9 MHz | 113.1 deg | 89.5 deg | 103.3 uA |
| ss_hot | 70.0 dB | 72.8 dB | +8.3e-5 | 77.0 MHz | 91.6 deg | 89.8 deg | 153.1 uA |
| ff_hot | 74.1 dB | 74.4 dB | +4.3e-5 | 100.4 MHz | 80.8 deg | 90.6 deg | 226.6 uA |

The stack voltages at +0.4 V on the same runs were:

| Corner | folding node | NMOS cascode Vds | load source Vsd | PMOS cascode Vsd | VBPC |
|---|---|---|---|---|---|
| tt | 0.281 V | 0.121 V | 0.149 V | 0.249 V | 0.664 V |
| ss_cold | 0.342 V | 0.059 V | 0.115 V | 0.164 V | 0.490 V |
| ss_hot | 0.279 V | 0.124 V | 0.152 V | 0.125 V | 0.570 V |
| ff_hot | 0.225 V | 0.181 V | 0.188 V | 0.325 V | 0.878 V |

The startup bench on commit 999d7e9 (the same circuits) settled in 0.86 us (tt), 1.67 us (ss_cold), 0.60 us (ss_hot) and 0.29 us (ff_hot). The bias draws 20.4 uA at tt, against 26.3 uA before. The clocked common mode at ff_hot ends 0.7 mV from VCM on average (4.5 mV before), but its ripple still leaves the 5 mV band (5.0 mV peak).

The cyclic_ratio bench, run by hand on commit 999d7e9 with `--samples 8 --seed 11`, moved the doubling ratio from tt by -0.003% to -0.024% at ss_cold and by -0.003% to +0.008% at ss_hot, and every sample met 0.1%. Runs with four samples of the default seeds gave moves of about -0.004% on three samples and -0.052% on the second one at ss_cold, and +0.010% to +0.017% at ff_hot, where every sample met 0.1% as well. The cause of that one move was not found. These are hand runs with fewer samples than the row's 30.

## Earlier attempts

The first three attempts only changed the resistor under the VBPC diode, and were run by hand with the ota_ac testbench (gain over +/-0.4 V and +/-0.3 V):

| Attempt | ss_cold | ss_hot |
|---|---|---|
| VBPC resistor 0.5 um x 80 um | 55.8 / 66.4 dB | 49.5 / 55.5 dB |
| VBPC resistor 0.5 um x 40 um | 50.0 / 56.3 dB | 53.7 / 61.7 dB |
| Loads widened to 96 um, resistor 0.5 um x 45 um | 52.3 / 57.2 dB | 51.6 / 59.8 dB |

Each value traded one temperature end for the other.

## Caveats

The load current is the difference between a sink and half the tail, which come from the VBN and VBP mirrors, so it moves by a factor of 2.4 over corners and with mismatch. In scratch runs of ota_ac with mismatch draws at ss_cold, two of six draws lost the DC sweep below -0.3 V. In the one that was examined, the first point of the sweep failed gmin and source stepping, and the transient operating point left the 1 GH servos unsettled. The same draw swept from the centre outwards was continuous and gave 64.3 dB at -0.4 V. The signoff rows run ota_ac without mismatch.
