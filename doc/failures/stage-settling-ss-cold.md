# stage: the full-scale transfer does not settle at ss_cold

The stage bench on e48c28f's code (run at ss_cold on c2536a7, its logs read again with the
leakage check of e48c28f) gives a settling error of 1596 ppm of the 0.495 V step (0.79 mV) at the
end of the transfer phase, against the project's own limit of 120 ppm. The other corners met it:
34 ppm at tt, 7 ppm at ss_hot and 11 ppm at ff_hot.

A run of the positive deck at ss_cold that printed the output every 10 ns shows why. When the
transfer phase starts, the output first kicks 74 mV the wrong way, then slews at about 12 V/us
and overshoots its final value by 45 mV (18 %), 60 ns into the phase. The output common mode
swings 60 mV below and then 61 mV above its working point on the way. From 70 ns on, the error
falls by a factor of about 4.5 every 10 ns (a time constant of 6.6 ns), which leaves 0.60 mV at
the end of the phase, 0.15 mV 10 ns later and 40 uV 20 ns later. So slewing and the overshoot
take about 70 of the 96 ns, and only four to five time constants of linear settling are left,
where the plan counts on 9.

Every transfer at ss_cold carries part of this error, so the stage parameters there are off
too (alpha +8.2e-4, delta +1.8e-3, and a doubling ratio of 2.00323 with word 16 against about
1.998 at tt). The fix belongs in the OTA (the load current and the common-mode loop during
slewing, finding 22 of the review), not in the bench. The row stands as a miss until then.

## The redrawn OTA

On the redrawn OTA the step at ss_cold settles on the schematic but not on the extracted
netlist. The stage bench at ss_cold gives 119.68 ppm with the schematic OTA (`signoff sim
signoff/hybrid_adc.toml stage --corner ss_cold --schematic`, commit 624c739) and 38854 ppm
(19.2 mV) with the extracted one (commit 68019d3). Scratch copies of the bench's two decks, cut
off after the stretched phase and printed every 1 ns, gave the same errors (111 and 120 ppm on
the schematic, 38850 ppm extracted), and they show the cause.

In the slewing part of the step the input pair sends the whole tail (48.6 uA) into one folding
node, whose sink takes only half the tail plus the load (about 39 uA). That node rises to
0.62 V, and its booster pulls the NMOS cascode gate to ground. The gate must then climb back
0.7 V with the current of the booster's load alone, a 1.8/0.5 um PMOS that carries about
0.6 uA at ss_cold by its ratio to the tail, into the cascode's gate and about 50 fF of extracted wiring on that node. In
the extracted positive run it rose from 0.04 V at 542 ns to 0.62 V at 600 ns, about 10 V/us.
While the cascode is off the sink pulls the folding node to 20 mV and the PMOS load keeps
charging the output, so OUTP reaches 0.918 V, the output common mode 0.753 V, and the
differential output overshoots by 80 mV at 570 ns and is still 15 mV off when the phase ends
at 600 ns. The schematic has the same sequence, but its gate node is lighter and its folding
node comes back about 30 ns earlier.

The CMFB divider is not the cause. During the overshoot the CMFB node moved 36 mV for about 140 mV of
output common mode, a quarter and not a twelfth, because the switched pair sits across the
fixed pair in the transfer phase, and the 36 mV nearly cut off the load sources. The load
sources keep their 153.6 um, and no run with smaller sources was made.

## Attempts on the booster

Each attempt scales the booster's load and the booster by the same factor, so the folding node
keeps its voltage, and scales the replica's booster and load with them. The settling error is
the larger of the two runs at ss_cold with the extracted OTA. Scratch means the cut-off copies
of the bench's decks, and bench means `signoff sim signoff/hybrid_adc.toml stage`.

| Attempt | Booster load, booster | ss_cold error | Source |
|---|---|---|---|
| redrawn OTA | 1.8/0.5, 4/2 um | 38854 ppm | bench, 68019d3 |
| four times | 7.2/0.5, 16/2 um | 139.41 ppm | bench, a903d50 |
| five times | 9/0.5, 20/2 um | 28 ppm | scratch, over a903d50 |
| six times | 10.8/0.5, 24/2 um | 100.21 ppm | bench, 541aaf8 |
| eight times | 14.4/0.5, 32/2 um | 291 ppm in the positive run, ringing | scratch only |

Four times (commit a903d50) is the one kept. On the bench with the extracted OTA its error is
34.15 ppm at tt and 7.48 ppm at ss_hot. On the schematic at ss_cold it gives 244.72 ppm with an
offset of -0.69 mV, where the redrawn OTA gave 119.68 ppm, because the schematic's booster node
carries none of the extracted wiring and the same booster is too fast there. Its ota_ac figures
are below, and the gains on the
schematic agree with the extracted ones to 0.01 dB.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| gain over +/-0.4 V (dB) | 77.84 | 76.78 | 65.58 | 72.13 |
| gain over +/-0.3 V (dB) | 78.56 | 78.30 | 71.65 | 72.63 |
| change of 1/A from tt | | 0.0004% | 0.0144% | 0.0116% |
| UGBW, extracted (MHz) | 135.2 | 162.0 | 114.8 | 139.6 |
| phase margin, extracted (deg) | 93.2 | 100.0 | 95.5 | 84.6 |
| CMFB phase margin, extracted (deg) | 84.5 | 83.7 | 84.7 | 84.7 |

`signoff run signoff/ota.toml` passed on a903d50 (DRC, LVS, extraction, ota_dc at 65.67 dB, the
layout fault).

Six times (commit 541aaf8, reverted in 03e7293) meets the settling row but spoils the stage
parameters and fails ota_dc. In the same bench run the state read after inc3, which is read while swdrv crosses the
plates of Cf, was -0.457 Vrc against -0.336 Vrc on four times, so alpha came out at 3.8e-2 and
beta at -2.5e-2. ota_dc at ss_cold on the extracted OTA printed no gain, because the first point
of its DC sweep converged only through the transient operating point, with both outputs at
52 mV. On the schematic ota_dc gave 76.77 dB at ss_cold.

A faster booster also shows a second fault, in the cross clock. There swdrv crosses the plates
of Cf in the sampling phase, Cf alone closes the loop, and the output steps by 0.17 V. The read
after inc3 falls 90 ns into that phase, and the read of the next clock shows the settled value.
The two differ by the following (negative run, extracted OTA, ss_cold):

| Booster | Read after inc3 | Next read | Difference |
|---|---|---|---|
| four times, bench | -86.14 mV | -85.63 mV | 0.5 mV |
| five times, scratch | -91.47 mV | -85.81 mV | 5.7 mV |
| six times, bench | -118.16 mV | -84.42 mV | 33.7 mV |

The five-times waveform rings there with a period of about 25 ns and 25 mV of amplitude 30 ns
into the phase, so the booster loop is too fast against the main loop at this feedback factor.
At four times the difference is 0.04 mV at tt and 0.01 mV at ss_hot. ota_ac measures only the
cyclic transfer, where the phase margin stays above 84 deg, so it does not see this ringing.

## Open

The row stays a miss at ss_cold, at 139.41 ppm on commit a903d50. A booster faster than four
times settles the step but rings in the cross clock, so sizes alone leave no margin between the
two. The booster still rails in the slew, and the fix that remains is to keep the cascode gate
off ground, either with a sink that carries the whole tail or with a clamp on the booster's
output, or to compensate the booster loop. These change more than sizes and were not tried.
