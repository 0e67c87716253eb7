# cyclic_ratio: a settling block stopped a sample at ss_cold

`signoff sim signoff/hybrid_adc.toml cyclic_ratio --corner ss_cold --samples 3`, run on the
bench of 6ecb742 with its corner runs changed to go on while the settling count is made, ended
without a figure for sample 1. Its first block at ss_cold read the output common mode at
0.544 V at the first read (0.6 us after the start), 56 mV from VCM against the bench's 50 mV,
and 0.578 V by the end of the block. That block is the first of the three settling blocks that
the count without mismatch puts before the block whose ratio is the figure.

Cause: the check of the common mode guards the figure against an amplifier that has not
settled, and the bench applied it to every block, the settling blocks too, which are there
because the core has not settled yet. The committed bench of 6ecb742 ran the same check in its
settling blocks.

Fix: a settling block that reads no ratio is logged with its reason and counts as unsettled in
the count without mismatch. The same command on the fixed bench gave sample 1 no ratio in
block 1, 2.000318 and 2.000353 in blocks 2 and 3, and the figure 2.000356 at word 17 in block 4
(0.018 %).

The whole CI run on ee21a6f then stopped sample 1 at ss_hot, where the count without mismatch
is 0 and the block that gave the figure read the common mode at 0.542 V. A hand run of that
sample read no ratio in block 1 and 2.000408 in block 2. The figure is now the first block from
the count on that reads a ratio, up to one block more than the longest count, and a run with
none fails. At ff_hot the same sample reads no ratio in blocks 1 to 3 of a hand run: its
output common mode holds at about 0.543 V, 57 mV below VCM, so it is not settling but an
offset of the common-mode loop on that sample, and the bench keeps refusing it
(doc/failures/cyclic-ratio-ss-cold.md).
