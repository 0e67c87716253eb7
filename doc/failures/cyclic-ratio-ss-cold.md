# cyclic_ratio: the doubling ratio still rises from tt to ss_cold after the comparator change

With the comparators' sampling gates open only from P1 (doc/failures/comparator-output-sampling.md)
the cyclic_ratio bench, through the analog core with both comparators, missed the row at
ss_cold on one sample. A whole `.ci/run` on a clean clone of ee21a6f, stopped by hand after
the tt and ss_cold samples because the row had failed and sample 1 had stopped at ss_hot
(below), read at ss_cold:

| Sample | Word | Ratio at typical | Ratio at ss_cold | Error |
|---|---|---|---|---|
| 28 | 17 | 2.0009404 | 2.0022634 | 0.113 % |
| 23 | 17 | 2.0010297 | 2.0019622 | 0.098 % |
| 14 | 17 | 2.0008602 | 2.0018234 | 0.091 % |

Every other sample at ss_cold met the row, from 0.012 to 0.085 %. At ss_hot, sample 1 read the
common mode at 0.542 V in its first block and stopped, which the bench now passes over
(doc/failures/ratio-settling-block-common-mode.md).

A second whole run, on c3e70be, stopped by hand in its long transients after the cyclic_ratio
row had ended, read the same ss_cold figures and at ss_hot a worst of 0.066 % (sample 23). At
ff_hot three samples read no ratio, because their output common mode stays outside the
bench's 50 mV from VCM: sample 1 at about 0.542 V in every block, sample 2 at 0.652 to 0.666 V
in its first block, after which ngspice stopped in block 2 on a too-small time step at VREFP,
and sample 24 at 0.654 to 0.670 V in every block.
The other 27 samples at ff_hot met the row, worst 0.058 % (sample 23). The offset of the
common-mode loop on those samples was not looked into. CI run R, the whole run on e19dbe9,
read the same figure for every sample at every corner and the same three samples without a
ratio.

## Cause

A trim step of 0.1 % leaves up to 0.05 % at typical, and the ratio of every sample rises from
typical to ss_cold with its word held: by 0.034 % on average over the 30 samples, from -0.017
to +0.066 % (sample 28). Where both have the same sign, the row's 0.1 % is exceeded. The rise
is not settling: in hand runs of the bench's deck without mismatch at ss_cold, word 17, with
VCMI held by an ideal source in place of its decoupling capacitor, the ratio moves by less than
0.005 % from the first block to the second, which reads 2.001368 at 0.296 V and 2.001024 at
0.344 V (the level where VCMI settles), against 2.000529 at tt. The level of VCMI moves the ratio by -0.017 % over those 48 mV, and the rest
of the rise stays with VCMI fixed. Which device carries it was not found.

## Attempts

| Attempt | Sample 28 at ss_cold, word 17 | Kept |
|---|---|---|
| Comparator sampling gates open from P1, PMOS 12 um, NMOS 2 um | 2.0022634 (0.113 %) | yes |
| Same gates with PMOS 16 um and NMOS 8 um | not run on samples; without mismatch, first block, 0.015 % below tt against 0.017 % for the kept gates | no |
| Off trim capacitors' top plates held at VCMI by 200 kohm in place of the 0.3 um PMOS keepers, whose gate drive at ss_cold is only VCMI | 2.002132 after six blocks against 2.002276 with the keepers (-0.007 %); without mismatch 2.001240 against 2.001270 | no |

The hand runs used the cell netlist of ee21a6f with the folded extracted OTA, reltol 3e-4, one
ngspice process a run, each block read at word 17 (build/exp, not kept). The row stays in
signoff/pending as missed at ss_cold with its best figure. Raising VCMI at ss_cold would
lower the ratio there, but it also sets the OTA's input headroom and so its gain and
bandwidth rows, and it was not tried.
