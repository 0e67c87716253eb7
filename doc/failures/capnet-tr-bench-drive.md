# capnet_tr stopped at two crossed corners

The capacitor network's transfer bench (capnet_tr) stopped with "Timestep too small" and
"trouble with node vdd" at two crossings of `make crossed` on commit 6a6f1d5: ff_cold at
7.6 us and ff_hot_wcs at 13.6 us. Both stops fall on a clock in which the bench switches six
controller lines at once (INT, DBL, REF, TERN, FF and RF at 7601 ns and at 13601 ns).

## Cause

The bench drove every logic line of the switch driver from an ideal PWL or pulse source with a
1 ns edge through a plain resistor (1 kohm for the controller and decision lines, 200 ohm for
the phases), and fed the driver and the network from one node behind an ideal 1 ohm resistor
with no capacitance on it. On 6a6f1d5 each controller line entered a power-down clamp gate
inside swdrv. Saved waveforms of the stop at ff_cold show the six lines half-way up their
ramps, and the six clamp gates and their output inverters switching at 1.4 to 2.3 V/ns in the
last accepted step, each gate output with 1 fF of wire load. The step after it never
converges. The stop at ff_hot_wcs looks the same, with the clamp gates at 3.8 to 5.4 V/ns.

The node named in the message says little. Node vdd is the first unknown of the deck after
the source nodes, so it is the first node that ngspice's convergence test reaches. With `set
ngdebug` the same deck printed "node vdd is nan" during its operating point, where ngspice
names the first NaN node it finds. Whether the failing step itself went NaN was not seen.
ngspice prints at most ten of these warnings, the operating point used them all, and that run
was ended before 7.6 us. A NaN iterate would explain the stop as in "Comparator decisions lost to the time step", where
every shorter step failed once an iterate of the kit's compiled MOS models was NaN. The single
supply node behind 1 ohm also joins every switching gate in one unknown, as the controller's
rail did in "Kit-cell controller stopped on its switched rail".

Each half of the bench alone carried the old circuit past the stop. With the 1 ohm resistor
removed the run passed 7.6 us, and so did the run that kept the resistor and gave the logic
lines real gates as drivers. Both went only to 7.8 us, so they show that the point moved and
no more. The mended bench below, with the old circuit in it, ran to its end at both crossings.

Commit 2106e44 moved the power-down logic out of swdrv into its own block, so the clamp gates
are no longer in this bench, and the unchanged bench on that commit runs to its end at both
crossings. The bench still differed from the analog core in every way listed above, so it was
mended anyway.

## Fix

The circuit blocks are unchanged. The bench now matches the analog core:

| Item | Before | After |
|---|---|---|
| supplies | swdrv and capnet on one node behind 1 ohm, OTA and bias on VDDA | capnet, OTA and bias on VDDA, swdrv on VDDD, both ideal as in the macro testbench |
| phases | eight pulse sources with 1 ns edges through 200 ohm | four pulse sources, each through an inverter pair into a 2/4 um complement driver and a 2/4 um phase driver, as clkgen ends |
| controller, decision and trim lines | PWL with 1 ns edges through 1 kohm | PWL through an inverter pair whose second stage is 0.5/1 um, the size of the pdlogic and comparator output stages |
| route loads | none | the analog core's estimates on every line between blocks, 15 fF on the decision complements and 10 fF on the trim lines |

The bench's line drivers have a supply of their own (vddl), so supply_ua is now the current
of swdrv alone from VDDD. Before, it was swdrv and capnet's well leakage together. The chgtol
option of the bench stays.

## Runs

All runs are single-thread ngspice 45 runs with the corner headers that `signoff sim` writes
for benches/crossed/corners.toml. The runs with the circuit of 6a6f1d5 are scratch decks
built from that commit's swdrv, capnet, OTA and bias schematics. Runs 9 and 10 use the bench of
d533925 with the old swdrv's extra pins tied as the bench of 6a6f1d5 tied them. Commit 34e0a2c
adds comments to the bench of d533925 and nothing else. You can rerun one crossing with
`signoff sim benches/crossed/corners.toml capnet_tr --corner ff_cold --out build/try/NAME`.

| Run | Circuit | Bench | Crossing | Result |
|---|---|---|---|---|
| 1 | 6a6f1d5 | 6a6f1d5 | ff_cold | stops at 7.60154 us, node vdd |
| 2 | 6a6f1d5 | 6a6f1d5 | ff_hot_wcs | stops at 13.6016 us, node vdd |
| 3 | 6a6f1d5 | 6a6f1d5 without the 1 ohm resistor | ff_cold | passes 7.6 us, run to 7.8 us |
| 4 | 6a6f1d5 | 6a6f1d5 with the logic lines through inverter pairs | ff_cold | passes 7.6 us, run to 7.8 us |
| 5 | 2106e44 | 2106e44 | ff_cold | runs to its end |
| 6 | 2106e44 | 2106e44 | ff_hot_wcs | runs to its end |
| 7 | d533925 | d533925 | ff_cold | runs to its end |
| 8 | d533925 | d533925 | ff_hot_wcs | runs to its end |
| 9 | 6a6f1d5 | d533925 | ff_cold | runs to its end |
| 10 | 6a6f1d5 | d533925 | ff_hot_wcs | runs to its end |
| 11 | 34e0a2c | 34e0a2c | ff_hot_low | runs to its end |
| 12 | 34e0a2c | 34e0a2c | ss_cold_bcs | runs to its end |
| 13 | 34e0a2c | 34e0a2c | ss_hot_bcs | runs to its end |

Figures of the runs that ended. The trim range of dbl_ratio is 1.968 to 2.032.

| Run | Crossing | dbl_ratio | dbl_step_pct | g_in | g_ref | inv_ratio | supply_ua | code 0 | code 8 | code 15 |
|---|---|---|---|---|---|---|---|---|---|---|
| 5 | ff_cold | 1.99948 | 0.0964 | 0.49977 | 0.49991 | -0.99900 | 2.052 | 1.96749 | 1.98352 | 1.99756 |
| 6 | ff_hot_wcs | 1.99902 | 0.1040 | 0.49981 | 0.49985 | -0.99897 | 2.473 | 1.96710 | 1.98305 | 1.99694 |
| 7 | ff_cold | 1.99949 | 0.0997 | 0.49980 | 0.49989 | -0.99892 | 2.325 | 1.96741 | 1.98344 | 1.99750 |
| 8 | ff_hot_wcs | 1.99904 | 0.1041 | 0.49987 | 0.49983 | -0.99907 | 2.741 | 1.96697 | 1.98248 | 1.99696 |
| 9 | ff_cold | 1.99941 | 0.0965 | 0.49980 | 0.49989 | -0.99886 | 2.383 | 1.96739 | 1.98344 | 1.99749 |
| 10 | ff_hot_wcs | 1.99764 | 0.0342 | 0.49993 | 0.49983 | -0.99886 | 3.027 | 1.96700 | 1.98283 | 1.99696 |
| 11 | ff_hot_low | 1.99792 | 0.0594 | 0.49985 | 0.49984 | -0.99874 | 2.079 | 1.96515 | 1.98264 | 1.99674 |
| 12 | ss_cold_bcs | 2.00107 | 0.0955 | 0.49976 | 0.49980 | -1.00066 | 1.714 | 1.96913 | 1.98509 | 1.99916 |
| 13 | ss_hot_bcs | 1.99885 | 0.0987 | 0.49980 | 0.49984 | -0.99921 | 1.723 | 1.96683 | 1.98281 | 1.99688 |

The code columns are the doubling ratios at trim codes 0, 8 and 15 (dbl_ratio is code 16).
supply_ua is the current of swdrv alone in runs 7, 8 and 11 to 13, of the old swdrv with its
power-down logic in runs 9 and 10, and of swdrv and capnet together in runs 5 and 6. With the
mend the doubling ratio at code 16 moved by 0.001% or less (runs 5 to 8).

## Open

At 105 C the step from code 15 to code 16 came out smaller than elsewhere, 0.059% in run 11 and
0.034% in run 10, against 0.096% to 0.104% in the other runs. It was not looked into.
The record "Crossed corners of the block benches" still holds the runs of 6a6f1d5 until `make crossed`
is run again.
