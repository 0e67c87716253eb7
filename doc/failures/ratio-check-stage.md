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
