# Hybrid incremental-cyclic ADC macro

The macro is a 12-bit analog-to-digital converter for a multi-channel sensor interface on IHP
SG13G2. It converts a 1.0 Vppd differential input to an offset-binary code in 80 clocks of a
5 MHz clock (62.5 kS/s) from 1.2 V. One fully differential switched-capacitor integrator first
converts incrementally over 64 steps and then resolves its own residue as an RSD cyclic
converter, so one OTA, one capacitor network and two comparators do all the analog work. A
5-bit trim on the cyclic doubling ratio is set once at test, and a power-down pin turns off
the analog core and the controller's supply.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VINP, VINN | analog in | input, 1.0 Vppd differential full scale around VCM |
| VREFP, VREFN, VCM | analog in | reference, 0.85 V, 0.35 V and 0.6 V, from a low-impedance source |
| CLK | in | 5 MHz conversion clock |
| RST_N | in | asynchronous reset, active low |
| PD | in | power-down, active high |
| START | in | a conversion begins at the first rising CLK edge with START high |
| TRIM[4:0] | in | cyclic doubling-ratio trim, 0.1 % a step |
| DOUT[11:0] | out | offset-binary code |
| DRDY | out | high for one clock when DOUT holds a new code |
| VDDA, VDDD, VSS | supply | 1.2 V analog, 1.2 V logic, ground |

## Conversion

A conversion starts at the first rising CLK edge with START high, and conversions follow back
to back while START stays high. Every controller output changes at the rising CLK edge.

| Clock | Action |
|---|---|
| 0 | Cf leaves reset, Cin acquires the input |
| 1 to 32 | integrate +Vin, reference sign from the zero-threshold comparator, which sees the state plus the input sample |
| 33 | invert the residue by crossing the Cf plates |
| 34 to 65 | integrate -Vin, the input swapped at Cin and at the feed-forward |
| 66 | over-range cycle: subtract d0 Vrc, no doubling |
| 67 to 71 | double the residue through Cx and subtract d Vrc |
| 72 | final sign of the residue |
| 73 | DOUT loaded, DRDY high for one clock |
| 73 to 79 | Cf held in reset, as while idle |

With N the up/down count of clocks 1 to 65 and d0 to d5 the RSD digits,

    DOUT = clamp(2048 + 32 N - 32 d0 - 16 d1 - 8 d2 - 4 d3 - 2 d4 - d5 - [r6 > 0], 0, 4095)

which equals floor(2048 + 2048 Vin / Vref) for an ideal stage, with Vref = VREFP - VREFN. The
inversion at clock 33 cancels the OTA offset in the first stage. While idle and in clock 0,
whose decisions are not used, the comparators decide on the RSD thresholds.

```
CLK     _/~\_/~\_/~\_/~\_ ... _/~\_/~\_/~\_ ... _/~\_/~\_/~\_/~\_
START   _/~~~~~\_________ ... ________________________________________
clock    idle | 0 | 1 | 2  ...  71 | 72 | 73 | 74 ... 79 | idle
Cf reset ~~~~~~~\_______________________________/~~~~~~~~~~~~~~~~~~~~
DRDY    ________________________________________/~~~~\________________
DOUT    ==== previous code ====================X==== new code ========
```

A START held high at clock 79 begins the next conversion at the following edge. A conversion
stopped by PD or RST_N never raises DRDY. A reset clears DOUT, and DOUT and DRDY are held low in
power-down.

## Power-down and wake-up

PD high turns off the bias, the OTA, the clock phases and, through a PMOS header, the
controller's supply. The controller's outputs are clamped to their idle levels while it is
off, DOUT and DRDY are held low, and its reset is held until its rail is back. Power-down
resets the controller, so nothing is lost.

```
PD      ~~~~~~~~\___________________________________________________
CLK     ________/~\_/~\_/~\_/~\_/~\_/~\_ ... _/~\_/~\_/~\_/~\_/~\_/~\_
TIE     ________/~~~~~~~~~~~~~~~~~~~\______________________________
START   __________________________________ ... ______/~~~~~\_______
                |<--- 5 clocks ---->|                  |
                |<------------- at least 5 us -------->| first conversion
```

After PD is released, CLK must run and START must stay low for 5 us, so that the bias, the
OTA and its switched-capacitor common-mode feedback settle before the first conversion. For 5
clocks after every reset, PD release included, the controller raises TIE, which holds the
OTA's common-mode feedback node on its replica's gate and its outputs on VCM. A START in that
time waits for TIE to fall. The clamps on the controller's outputs open at the second CLK
edge after the release.

## Trim

TRIM[4:0] adds 2.4 fF to 38.4 fF to Cx in binary steps, so that one step moves the doubling
ratio 1 + Cx/Cf by 0.1 % and the range is +/-1.6 % around word 16. The word is picked once,
at typical, by the production trim procedure below and held at every supply and temperature.
The nominal design's word is 17 (circuits/trim_word.spice, written by `make trim-word`).

The procedure (hybrid_adc/trim.py) converts inputs around a transition of the over-range digit
d0 (Vin = 33/256 Vref, where d0 steps at N = 8). A doubling error gamma moves the codes on the
two sides of that transition apart, and with the converter's own noise as dither the averaged
step is about 2^5 gamma LSB, 0.032 LSB a trim step. You sweep the input over two whole LSBs on
each side in steps of 1/128 LSB and average the codes, 56,320 conversions a word, which
resolves a tenth of a trim step at 60 uV rms of noise. The procedure predicts the word from
the step at word 16, then from the slope measured between two words, and keeps the nearer of
the two neighbouring words where the step changes sign. On the model it nulls injected
doubling errors of +/-0.5 % and +/-1.2 % to within 0.001 % (tests/test_trim.py). The
cyclic_ratio bench runs the same procedure for each mismatch sample at typical, on the
conversion equations with the doubling ratio that the sample's analog core (clkgen, swdrv and
both comparators on the OTA outputs) gives at each word that the procedure visits, and holds
the word at the row's corner.

## Controller

The controller (rtl/adc_ctrl.sv) sequences the 80 clocks, counts N up and down, combines the
RSD digits into DOUT and handles START, PD and RST_N. It is placed and routed by the kit's stock
OpenROAD flow (`make flow`, flow/config.mk), which repairs and times the slow (1.08 V, 125 C)
and fast (1.32 V, -40 C) corners with a 5 % early and late derate, and the benches simulate
its routed netlist (build/flow/adc_ctrl.spice) on transistors. Timing counts from the macro's
CLK pin at 200 ns.

| Ports | Budget in flow/constraint.sdc |
|---|---|
| START, PD, RST_N | arrive 0 to 60 ns after CLK |
| CMPH, CMPL | arrive 10 to 40 ns after CLK |
| INTEG, DBL, FF, RF | settled 1.5 ns after CLK, because swdrv gates them with the sampling phase directly |
| RSTF, SWAP, XCF, REF_EN, TERN, TIE, AWAKE | settled within 50 ns |
| DOUT, DRDY | settled within 100 ns |

The clock tree uses clusters of at most 8 sinks, because of the Liberty's fanout limit, and the
rows are filled without decaps, because the benches would not see a decap's leakage on the
switched rail. The kit's DRC deck also reports 15 whole-chip density and fill-tile items in CI
run P (M1 to M5 density, fill and TopMetal coverage over 800 um tiles), which a block of 166 um
a side (the flow's die on commit 09908bf) cannot meet alone and the top level's fill must. The
flow bench prints them as density_items and does not count them among the violations.

The `logic` bench drives the RTL in Icarus with the comparator decisions that the conversion
equations make for 150 inputs, through a stage with a few mV of offset, shifted RSD thresholds
and gain errors of a few tenths of a percent, and checks DOUT, DRDY, the Cf reset, TIE and AWAKE
every clock. Its sequences are single conversions, back-to-back conversions with START held,
PD and RST_N in mid-conversion (clocks 0 to 72) with START held through the power-down, and
the conversion after release. The `logic_reset` bench checks every output bit of the
controller and of its power-down clamps for X or Z after reset and in power-down, from
registers that start unknown.

## Performance model

SNDR and noise come from the conversion equations (hybrid_adc/model.py), which take their
parameters from block runs at the row's corner (the `model` bench, hybrid_adc/model_bench.py):

| Parameter | Block run |
|---|---|
| alpha, beta, gamma, delta, leakage, stage offset | stage bench: the integrator with capnet, the extracted OTA, the bias, both comparators, swdrv and clkgen, trim word held from typical |
| OTA DC gain and offset, OTA noise | the extracted OTA loaded by capnet in its incremental transfer state and both comparators, DC sweep and .noise |
| Cin and Cr | the kit's cap_cmim of the drawn size at the corner |
| comparator offset, RSD thresholds, feed-forward gain | comparator threshold deck with the strobe timed as clkgen gives it at tt |

The low RSD threshold is taken as the mirror of the high one about the zero-mode threshold,
because the two comparators are the same circuit with the references swapped.

The noise is an estimate, because ngspice has no periodic noise analysis. Each of the 64
incremental samples carries the kT/C noise of Cin and Cr on both sides in both phases, and
the OTA's thermal noise at the summing nodes from .noise in the transfer state, which leaves
(Cin + Cr) v of charge on Cf when the transfer ends. Flicker noise is left out, because the
inversion at clock 33 cancels it as it cancels the offset, as far as it stays constant over a
conversion. The double integration weighs each sample by
1/64, so the converter's input-referred noise is the sample noise over 8. The cyclic cycles add
under 1 % of the variance and are left out. SNDR is taken from 4096 conversions of a coherent
sine of 67 periods (1022 Hz) at -0.5 dBFS with that noise added from a fixed seed.

In the noiseless conversion equations a doubling error gamma shows where the over-range digit
changes, as a code step of gamma 3 2^(n-2) LSB with n = 6 (Table I of Rossi, Tanner and Farine,
"Performance Analysis of a Hybrid Incremental and Cyclic A/D Conversion Principle", Section III,
the cyclic conversion's major transition, because the over-range cycle comes first), and
averaged over noise as the trim procedure sees it, about 2^5 gamma LSB. At the first stage's
residue transitions beta and delta enter through the same reference capacitor and cancel to
first order, and gamma does not enter, because the over-range cycle does not double.

## Electrical characteristics

Every figure below comes from CI run R, a whole `.ci/run` on a clean clone of commit e19dbe9
(the README describes the run), except the power-down current, which comes from `signoff sim
signoff/hybrid_adc.toml powerdown --corner ff_hot` on 0ee9432, after the bench's fix for the
comparators' held decisions. The corners are tt (1.20 V, 27 C), ss_cold (1.08 V, -40 C), ss_hot
(1.08 V, 105 C) and ff_hot (1.32 V, 105 C), with the worst-case passives at the slow corners and
the best-case ones at the fast corner. A dash marks a corner that the row does not bind. Model
figures come from the conversion equations with parameters from block runs at the same corner on
the extracted OTA and the schematic blocks.

| Parameter | Limit | tt | ss_cold | ss_hot | ff_hot | Source |
|---|---|---|---|---|---|---|
| SNDR at 1 kHz, -0.5 dBFS, after trim | >= 68 dB | 72.12 | 72.30 | 72.11 | 72.04 | model |
| input-referred noise (estimate) | <= 60 uV rms | 40.00 | 38.83 | 42.99 | 44.01 | model, kT/C and .noise |
| code error, DC input of -0.49 V | <= 4 LSB | 0 | - | - | - | transistors, extracted OTA |
| code error of a settled conversion, 0.2504 V | <= 4 LSB | 0 | 1 | 0 | 0 | transistors, extracted OTA |
| conversion 5 us after PD release against settled | <= 2 LSB | 0 | 0 | 0 | 0 | transistors, extracted OTA |
| model against transistors, 8 DC inputs at residue transitions | <= 2 LSB | 1 | - | - | - | transistors and model |
| supply current while converting | <= 500 uA | 196.6 | - | - | - | transistors, routed controller |
| power-down current, clock stopped | <= 5 uA | - | - | - | 1.86 | transistors, routed controller |
| bias start-up, zero state and PD release | <= 5 us | 0.73 | 1.69 | 0.62 | 0.33 | transistors, extracted OTA |
| first START after release, error of its edges | <= 5 ns | - | 2.46 | - | 1.10 | transistors, routed controller |
| controller outputs undefined through PD release | 0 | - | 0 | - | 0 | transistors, routed controller |
| OTA DC gain over 0.8 Vppd | >= 60 dB | 75.6 | 67.1 | 70.0 | 74.1 | extracted |
| OTA unity-gain bandwidth | >= 70 MHz | 77.3 | 138.4 | 61.0 (missed) | 77.5 | extracted |
| OTA phase margin | >= 60 deg | 87.9 | 107.8 | 86.7 | 74.9 | extracted |
| CMFB loop phase margin | >= 60 deg | 88.2 | 87.3 | 90.0 | 91.1 | extracted |
| cyclic doubling-ratio error after trim, worst of 30 samples | <= 0.1 % | 0.051 | 0.113 (missed) | 0.066 | 0.058 (27 samples) | cyclic_ratio bench: analog core with both comparators, extracted OTA |
| integrator settling after a 0.495 V step | <= 120 ppm | 31.7 | 2019 (missed) | 11.1 | 16.0 | transistors, extracted OTA |
| controller setup and hold slack, 5 % derate | >= 0 ns | 0.583 and 0.114 | - | - | - | stock OpenROAD flow, slow and fast Liberty |
| controller routing and DRC violations | 0 | 0 | - | - | - | stock OpenROAD flow |
| controller testbench failures, unknown outputs after reset | 0 | 0 and 0 | - | - | - | RTL in Icarus |

The settling row and the start-up and power-down release rows are the project's own. The rows
that miss (OTA bandwidth at ss_hot, settling at ss_cold and the cyclic-ratio error at ss_cold,
where one sample of 30 exceeds 0.1 %) stay open in signoff/pending with their recorded attempts.
At ff_hot three of the 30 samples read no cyclic ratio, because their output common mode sits 54
to 66 mV from VCM, outside the 50 mV that the bench accepts. The model's noise splits at tt into 29.4 uV of kT/C and 27.1 uV from
the OTA, and at ff_hot into 34.8 and 27.0 uV.

## Typical performance curves

The curves are drawn by `make plots` (the `datasheet` bench at tt, hybrid_adc/datasheet.py)
and each names its run in its footer. Those below come from commit fae4290, before the
comparators' sampling gates changed and when the nominal trim word was 16, and they have not
been drawn again since.

![Output spectrum of the model at tt](plots/spectrum_tt.png)

The output spectrum of the conversion equations, with the stage parameters, comparator
thresholds and noise that the block runs measure at tt, for a coherent 1022.3 Hz sine at
-0.5 dBFS over 4096 conversions without a window. SNDR is 72.2 dB, the figure of the model
bench, and SFDR is 94.9 dB.

![SNDR of the model against input amplitude at tt](plots/sndr_amplitude_tt.png)

SNDR of the same model and sine from -60 to 0 dBFS in 3 dB steps, beside ideal 12-bit
quantization. It stays within about 3 dB of the ideal line and reaches 72.5 dB at 0 dBFS.

![INL and DNL of the model at tt](plots/inl_dnl_tt.png)

DNL and endpoint INL of the model with the tt block parameters and the noise off, from the code
transitions of an input sweep in 1/16-LSB steps refined by halving. The largest errors sit at
mid-scale, INL +0.52 LSB at code 2047 and DNL -0.70 LSB at code 2048, and come from the
integrator's leakage (finite OTA gain, 5.27e-4 a clock). The same model with the leakage set to
zero, swept in 1/4-LSB steps by hand with linearity.transitions on the parameters of CI run P,
gave a worst DNL of 0.031 LSB and a worst INL of 0.021 LSB. Elsewhere the DNL stays within about
0.2 LSB.

![Loop gain of the extracted OTA at tt](plots/ota_loop_gain_tt.png)

The loop gain of the extracted OTA at tt in the cyclic transfer state, with capnet as feedback
and both comparators as load, from the ota_ac testbench, which combines a voltage and a current
injection. The loop crosses 0 dB at 26.5 MHz with 88.1 degrees of phase margin, and the loaded
open-loop gain reaches unity at 79.0 MHz, the figure of the OTA unity-gain bandwidth row on
that commit.

![Integrator output through one conversion at tt](plots/conversion_tt.png)

The integrator output through one transistor-level conversion of 0.1234 V at tt, with the
controller in d_cosim, which gave code 2553 against an ideal 2553. The state stays within about
+/-1 Vrc during the incremental part because of the input feed-forward, flips sign at clock 33,
and each doubling of the cyclic part keeps it within +/-1 Vrc.

![Layout of the OTA](plots/ota_layout.png)

The OTA with its common-mode feedback, drawn by layout/ota.py from the kit's PCells
(`make layout-plot`).
