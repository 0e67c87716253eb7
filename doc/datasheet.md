# Hybrid incremental-cyclic ADC macro: datasheet

The macro converts a 1.0 Vppd differential input to a 12-bit offset-binary code in 80 clocks of
a 5 MHz clock (62.5 kS/s) from 1.2 V. The pins and their rules of use are in the README.

## Conversion

A conversion starts at the first rising CLK edge with START high. The integrator leaves reset
in clock 0 and integrates +Vin for 32 clocks with the reference sign chosen by the
zero-threshold comparator, which sees the state plus the present input sample. In clock 33 the
residue is inverted by crossing the two Cf plates, and clocks 34 to 65 integrate -Vin with the
input swapped at Cin and at the feed-forward, so that the OTA offset cancels. Clock 66
subtracts d0 Vrc without doubling, clocks 67 to 71 double the residue through Cx and subtract
d Vrc, and clock 72 takes the final sign. With N the up/down count of the first stage,

    DOUT = clamp(2048 + 32 N - 32 d0 - 16 d1 - 8 d2 - 4 d3 - 2 d4 - d5 - [r6 > 0], 0, 4095)

which equals floor(2048 + 2048 Vin/Vref) for an ideal stage. DOUT and DRDY change at clock 73,
and Cf is held in reset through clock 79 and while idle. While idle and in clock 0, whose
decisions are not used, the comparators decide on the RSD thresholds, so they never strobe on an
exactly balanced input.

![Integrator output through one conversion at tt](plots/conversion_tt.png)

The plot is drawn by `make plots` (hybrid_adc/datasheet.py) from a transistor-level run at tt
with the controller in d_cosim. The state stays within about +/-1 Vrc during the incremental
part because of the input feed-forward, flips sign at clock 33, and each doubling of the cyclic
part keeps it within +/-1 Vrc.

## Electrical characteristics

| Parameter | Value |
|---|---|
| Resolution | 12 bits, offset binary |
| Conversion rate | 62.5 kS/s with a 5 MHz clock, 80 clocks a conversion |
| Full scale | 1.0 Vppd differential around VCM = 0.6 V, from VREFP = 0.85 V and VREFN = 0.35 V |
| Supplies | VDDA and VDDD, 1.08 to 1.32 V |
| Temperature | -40 to 105 C |
| Comparator strobe | 10.3 to 19.3 ns after the early sampling phase rises, over the four corners (hand runs of benches/clkgen_tr.sp at commit 1e64655) |
| Capacitor unit | 0.6 pF (Cin = Cr = 1 unit, Cf = Cx = 2 units a side) |
| Analog core | 454 MOSFETs: OTA 64 (the extraction's 151 fingers folded), comparators 2 x 55, capnet 80, swdrv 126, clkgen 54, bias 20 |
| Power-down logic | 159 MOSFETs on the always-on supply: the controller's header, rail sense, reset hold, output clamps and DOUT and DRDY isolation |
| Controller | 345 kit cells after Yosys mapping (make synth on commit abb654d), on a rail that an 8/1 um PMOS header in the power-down logic switches off in power-down |

The measured rows of the specification, each with the run that made it, are in the results
table of the README, and the rows still open are in signoff/pending.

## Trim

TRIM[4:0] adds 2.4 fF to 38.4 fF to Cx in binary steps, so that one step moves the doubling
ratio 1 + Cx/Cf by 0.1 % and the range is +/-1.6 % around code 16. The word is picked once at
typical and held at every corner. Until the production trim procedure exists, the cyclic_ratio
bench picks it by a successive-approximation search over the trim bits on the transistor
doubling ratio at typical.
