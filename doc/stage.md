# Integrator stage bench

The stage bench (`python3 -m hybrid_adc.stage`, bench `stage` in signoff/hybrid_adc.toml) runs
the integrator of circuits/adc_core.spice with its real neighbours: capnet, the extracted OTA,
the bias, both comparators, swdrv, and clkgen driven from the CLK pin. The ten enables that the
controller's power-down logic passes to swdrv come from bench sources, each through 1 kohm and
5 fF with 1 ns edges that begin 0.5 ns after the CLK edge, so swdrv latches them as it latches
the controller's. The comparators decide every digit, and swdrv applies it. The trim pins hold
the committed nominal word (circuits/trim_word.spice), which every macro bench and the model use at every
corner. The transient uses the macro's settings (Gear, 0.5 ns longest step) with reltol 1e-4.

You run it at one corner with

    signoff sim signoff/hybrid_adc.toml stage --corner tt --out build/try/stage_tt

## Clock sequence

Two runs go side by side, one with the inputs below and one with every input negated. The
operating point is taken with Cf in reset and TIE high, so the CMFB node starts on its
replica's gate and no settling clocks are needed. Every state is read in the sampling phase of
the next clock, 90 ns into it, and every decision just before the next CLK edge.

| Clock | Enables | Input x | Ideal digit | Ideal state after (Vrc) |
|---|---|---|---|---|
| tie | RSTF, RF, TIE | 0 | | 0 |
| load | INT | -0.98 | reference off | -0.98 |
| step | INT, REF, transfer phase 200 ns longer | +0.98 | -1 (zero comparator, no feed-forward) | +1.0 |
| hold | none | 0 | | +1.0 |
| inc1 | INT, REF, FF | -0.5 | +1 | -0.5 |
| inc2 | INT, REF, FF | +0.98 | +1 | -0.52 |
| inc3 | INT, REF, FF | -0.815 | -1 | -0.335 |
| cross | XCF | 0 | | +0.335 |
| over | XCF, REF, TERN, RF | 0 | +1 | -0.665 |
| double1 | XCF, DBL, REF, TERN, RF | 0 | -1 | -0.33 |
| double2 | XCF, DBL, REF, TERN, RF | 0 | -1 | +0.34 |
| final | XCF | 0 | | read only |

Every comparator input keeps at least 0.08 Vrc (20 mV) from its threshold in the ideal stage.
The bench fails when a run decides otherwise than the ideal stage, when the two runs do not
mirror, or when the output common mode is more than 50 mV from VCM at any read.

Note that swdrv crosses the plates of Cf in the sampling phase of the cross clock, so the value
read there is the inverted state, and the bench turns its sign back
(doc/failures/stage-cross-read.md).

## Parameters

Half the difference of the two runs is free of offsets, and the model's equations are fitted
to it clock by clock. Half their sum gives the offset.

| Figure | Unit | Method |
|---|---|---|
| leak | a clock | one minus the ratio of the state after the hold clock to the state before it, at +1.0 Vrc |
| alpha, beta | relative | least squares over inc1 to inc3 of s' - (1 - leak) s = (1 + alpha) x - (1 + beta) d |
| gamma, delta | relative | least squares over the over-range clock, s' - (1 - leak) s = -(1 + delta) d0, and both doublings, s' = (1 - leak) 2 (1 + gamma) s - (1 + delta) d, each with d not zero, at 0.17 and 0.08 V |
| ratio | | (1 - leak) 2 (1 + gamma), the doubling ratio as cyclic_ratio reads it |
| offset, offset_mv | Vrc, mV | mean over the incremental, hold, over-range and doubling clocks of the offset added to the mean of the two runs |
| settling_error_ppm, settling_error_uv | ppm of the step, uV | output at the instant the step's transfer phase would end (200 ns into its clock) against the settled output, the larger of the two runs. The settled output is extrapolated back to that instant along the line through the middle and the end of the stretched phase, so that a slow drift such as junction leakage at 105 C is not counted. |

The step clock moves the differential output from -0.245 V to +0.25 V, the largest transfer of
the incremental mode (a 0.49 V input against a reference of the opposite sign). The row
stage_settling of signoff/hybrid_adc.toml holds its settling error to 120 ppm of the step, with
the derivation beside it.

## Results

Each corner was run once with `signoff sim signoff/hybrid_adc.toml stage --corner CORNER`, on
the schematic blocks with the extracted OTA, without mismatch and with trim word 16. Parameters
are relative errors, leak a clock, offset in Vrc (and mV), as the model's Stage takes them. A
negative leak means that the held state grows over a clock.

On commit 68019d3, which holds the OTA whose sinks are drawn as half the tail plus the load
current (that OTA was later taken out again, doc/failures/ota-load-by-ratio-reverted.md):

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| alpha | -7.23e-4 | +8.163e-3 | -4.71e-4 | -6.33e-4 |
| beta | -4.08e-4 | +7.281e-3 | -3.93e-4 | -1.94e-4 |
| gamma | -4.81e-4 | +2.669e-3 | -1.33e-4 | -8.19e-5 |
| delta | -7.82e-4 | +2.962e-3 | -4.11e-4 | -3.05e-4 |
| leak | 3.29e-4 | -6.5e-5 | 1.44e-4 | 9.30e-5 |
| offset (Vrc) | -1.44e-5 | +1.45e-5 | -5.9e-6 | -3.03e-5 |
| doubling ratio | 1.998380 | 2.005469 | 1.999446 | 1.999650 |
| settling error (ppm of the step) | 68.7 | 38854 (missed) | 64.1 | 13.1 |
| settling error (uV) | 34.0 | 19228 | 31.7 | 6.5 |
| CPU seconds, both runs | 483 | 441 | 438 | 389 |

On commit 0cf6426, with the present OTA:

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| alpha | -1.021e-3 | +8.15e-4 | -1.83e-4 | -5.48e-4 |
| beta | -4.98e-4 | +4.13e-4 | -1.21e-4 | -3.5e-5 |
| gamma | -4.98e-4 | +1.514e-3 | +7.95e-5 | -1.75e-5 |
| delta | -9.65e-4 | +1.823e-3 | -4.02e-5 | -1.62e-4 |
| leak | 5.27e-4 | -1.01e-4 | 3.58e-5 | 8.32e-5 |
| offset (Vrc) | -2.27e-5 | -4.6e-6 | -5.5e-6 | -5.95e-5 |
| doubling ratio | 1.997951 | 2.003230 | 2.000087 | 1.999799 |
| settling error (ppm of the step) | 34.0 | 1596 (missed) | 8.9 | 11.3 |
| settling error (uV) | 16.8 | 790 | 4.4 | 5.6 |
| CPU seconds, both runs | 416 | 308 | 300 | 481 |

At ss_cold the step does not settle within the transfer phase on either commit
(doc/failures/stage-settling-ss-cold.md), so every parameter there carries part of that error.
