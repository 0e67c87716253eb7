# comparator: false offset from integration error

The first runs of benches/comparator_dc.sp at tt, with no mismatch, gave thr_zero_mv = -4.4 with a NAND output latch and -10.1 after inverters were added in front of a NOR latch. The reference threshold came out 7 to 11 mV low as well. A symmetric circuit should show well under a millivolt.

The latch inputs were probed clock by clock. The sampled difference on inp and inn followed OUT with the expected attenuation (0.64) and 13 uV of residue, yet the StrongARM resolved against a +9 mV input. The result moved with the time step (-13 mV at a 0.5 ns maximum step), and at reltol = 1e-5 or 1e-6 the latch resolved a 0.55 mV input correctly. At the default reltol of 1e-3 the integration error during regeneration is comparable with the millivolt input, so the decision was set by the solver.

The bench now sets reltol = 1e-5. thr_zero_mv is then 0.43 at tt, and a hand run at reltol = 1e-6 flipped within 1 mV of the same point. The run takes about 2.3 minutes for 30 us instead of 1.
