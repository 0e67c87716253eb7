# ratio-check: the stage bench and the short runs differ at tt and ss_cold

`make ratio-check` on commit 0cf6426 compared the doubling ratio of the stage bench with that of
the cyclic_ratio short runs, both with trim word 16 on the nominal header (doc/ratio_check.md).
They differ by 0.051 % at tt (1.997951 against 1.998979) and by 0.227 % at ss_cold (2.003230
against 1.998678), against a limit of 0.02 %.

At ss_cold the stage bench's transfers do not settle (doc/failures/stage-settling-ss-cold.md),
so its ratio there shows the circuit's settling, not a difference of method. At tt the step
settles to 34 ppm, so the difference comes from how the two benches double. The stage bench
fits s' = G s - E d over the over-range clock and two doublings with d = -1 at residues of 0.17
and 0.08 V, with Cf crossed, the real comparators on the outputs and clkgen's phases. The short
runs double a 0.1 V residue with d = 0 in the straight configuration of Cf, with MIM stand-ins
for the comparators and phases from PWL sources. Read again from the same logs, the two
doublings alone give G = 1.996057 and E = 0.997984 at tt, while the over-range clock gives
E = 0.999247, so the reference gain of a doubling with d not zero is not the over-range cycle's,
and the ratio seen through doublings with d not zero lies further from the short runs, not
nearer. Which of the differences (d, the swing, Cf crossed, the phases or the comparator load)
moves the ratio was not separated.

Until it is, cyclic_ratio still measures its own way, and the cross-check stands as a miss. The
next step is to give cyclic_ratio's own deck doublings with d not zero at the stage bench's
residues, Cf crossed, with its reference lines driven per clock, and to rerun the check.

## After the OTA's load-current change

`make ratio-check` on 680cf06, which holds the OTA whose sinks are drawn as half the tail plus the
load current, gave the record now in doc/ratio_check.md: 0.044 % at tt (1.998380 against
1.999267) and 0.336 % at ss_cold (2.005469 against 1.998731). The two benches still differ at
both corners, and ss_cold is dominated by the unsettled transfers of that circuit.

## One difference at a time at tt

To find what moves the ratio, the short-run deck was brought towards the stage bench one change at a
time, and every deck was run once at tt with trim word 16 on commit a6b9916. Each deck is a scratch
copy of cyclic_ratio's deck, kept under build/ and run with `ngspice -b` on the tt header and cell
netlist that `signoff sim` writes for the stage bench's six cells, one ngspice process at a time.
As in the short runs, a block integrates a residue from reset, doubles it once and reads it in the
next sampling phase, and the mirrored block with every input negated follows. A deck holds a 0.1 V
block with d = 0 and two blocks at the stage bench's residues (0.166 and 0.082 V). With d not zero
the ratio is the slope between those two blocks, and the reference gain follows from it. The stage
bench's two decks were run one after the other on the same header, because the bench runs them side
by side.

| Deck | Change from the deck above | Ratio, d = 0 at 0.1 V | Slope, d = -1 | Reference gain, d = -1 |
|---|---|---|---|---|
| short | cyclic_ratio's own session, word 16 set by alter | 1.998979 | | |
| s0 | the short-run deck with word 16 from DC sources | 1.998970 | | |
| s1 | the stage bench's residues, d = 0 | 1.998970 (1.999155 at 0.166 V, 1.998929 at 0.082 V) | | |
| s2 | d = -1, the reference lines switched in each clock as swdrv switches them | 1.998969 | 1.998978 | 0.999260 |
| s3 | Cf crossed | 1.998969 | 1.998978 | 0.999260 |
| s3b | switch-line windows that also fit clkgen's late P2 edge | 1.998969 | 1.998969 | 0.999255 |
| s4b | clkgen's phases from a CLK source | 1.998735 | 1.998664 | 0.999156 |
| s10 | both real comparators in place of the MIM stand-ins, strobe and JRF held low | 1.997425 | 1.996599 | 0.998225 |
| s5b | the comparators strobed by clkgen, JRF in P1 of the doubling and read clocks | 1.997421 | 1.996592 | 0.998221 |
| stage | the stage bench, fit over the over-range clock and both doublings | 1.997951 | 1.996057 (doublings alone) | 0.997984 (0.999247 in the over-range clock) |

The decks below branch from s3 and keep the bench's PWL phases, each through 200 ohm.

| Deck | Change | Ratio, d = 0 at 0.1 V | Slope, d = -1 | Reference gain, d = -1 |
|---|---|---|---|---|
| s6 | s3 with the real comparators, P2E and STB at clkgen's offsets | 1.999897 | 1.999904 | 0.999738 |
| s7 | s6 with strobe and JRF held low | 1.999903 | 1.999878 | 0.999728 |
| s9 | s3b with every PWL edge moved to clkgen's tt edge | 1.998982 | 1.998967 | 0.999250 |
| s8 | s9 with the real comparators | 1.999875 | 1.999866 | 0.999716 |
| s11 | s8 with the comparators on a clkgen of their own, capnet and the OTA still on the PWL phases | 1.999026 | 1.999008 | 0.999289 |

Two decks missed. The first clkgen decks (s4 and s5) closed the window of the Cx top-plate line at
the clock edge, 2.5 ns before clkgen's P2 falls, so they cut the doubling short. They gave 1.998980
and 1.998270 at d = 0 and are not counted, and s3b, s4b and s5b repeat them with wider windows. With
the PWL phases P2 ends before either window closes, and s3 and s3b agree within 0.0005 %, so s6 and
s7 kept the first windows.

The residue swing, d not zero with its reference lines switched per clock, and Cf crossed each move
the ratio by less than 0.01 %, and clkgen's phases with the stand-ins by 0.012 % (0.015 % in the
slope). The real comparators lower it by 0.066 % (0.10 % in the slope, s4b to s10) when they hang on
the phase lines that clkgen also drives into capnet and the OTA, strobed or not. On the bench's PWL
phase lines the same comparators raise it by 0.045 % (s6, s8), and with phase lines of their own
they leave it within 0.002 % (s11).
The ratio therefore moves through the comparators' load on the phase lines that they share with
capnet and the OTA, and the sign and size of the shift depend on what drives those lines. The MIM
stand-ins on the outputs do not show it, and no single difference of the list explains the
0.051 %.

With clkgen and both comparators in place (s5b), the short-run ratio is 1.997421, 0.027 % below
the stage bench's 1.997951. Its slope and reference gain with d = -1 lie within 0.027 % and
0.024 % of the stage bench's doublings alone. The rest is the stage bench's fit, which gives the
over-range clock (0.999247) and the doublings (0.997984) one reference gain and so raises G from
1.996057 to 1.997951.

cyclic_ratio was not changed. Its deck with clkgen and both comparators took 223 s of wall time
against 35 s for the same clocks with the stand-ins on this shared machine, about six times the
cost of a bench that already took 119.3 CPU-minutes in CI run N, and it would still leave the check
0.027 % apart at tt. Before cyclic_ratio takes clkgen and the comparators, you must decide whether
the check compares the stage bench's fitted ratio or its doublings alone with the short runs.
`make ratio-check` was not run, because nothing it measures changed and each corner runs three
ngspice processes at once.

## The cause at ss_cold

The difference at ss_cold did not come from unsettled transfers. It came from the comparators'
sampling of the OTA outputs, which the stage bench had and the short runs had not, and it grew
with a slower clock: hand runs of the present cyclic_ratio deck with the comparators as drawn
then, word 16 without mismatch, read 2.002050 at 5 MHz and 2.003732 at 2.5 MHz in the first
block at ss_cold (doc/failures/comparator-output-sampling.md).
