# cyclic_ratio: fewer settling clocks moved the ratio at ss_cold

To cut the CPU time of the cyclic_ratio bench, two tries started the integrator from an
operating point with TIE high, which puts the OTA's CMFB node on the replica's gate and the
outputs on VCM, in place of the OTA's power-down clamps for the first clock, and settled for
fewer than the 15 reset clocks. Both were uncommitted changes on top of 47fe0d6 and c2536a7,
run with `--samples 2` at ss_cold and compared with the committed bench on the same samples.

| Try | Sample 1 at ss_cold, word 16 | Sample 2 at ss_cold, word 16 |
|---|---|---|
| committed bench, 15 clocks from power-down | 1.998236 | 1.999499 |
| TIE, 2 clocks | stopped: common mode 0.431 V | 1.996529 (-0.15 %) |
| TIE, 10 clocks | 1.998137 (-0.005 %) | 1.999025 (-0.024 %) |

With 2 clocks the common mode had not settled. A longer run printed it clock by clock: in this
bench the CMFB node works 20 mV (tt) and 14 mV (ss_cold) below the replica's gate, so the common
mode drops when TIE falls and then takes about 1 us at tt and 2 us at ss_cold to come within
2 mV of its working point (0.571 V at tt and 0.581 V at ss_cold, not VCM), as slowly as from the
power-down start.

With 10 clocks the common mode was within 2 mV of where the committed bench has it, and the
ratios at typical stayed within 0.001 % of the committed bench's, but the ratio at ss_cold still
moved by up to 0.024 %, a quarter of the row. So something other than the common mode remembers
how long the integrator has run at ss_cold. The floating top plates of the trim capacitors that
are off, held only by 0.3 um keepers, are a suspect, and were not checked. The bench keeps its
start and its 15 clocks, and saves its time in the trim search instead.
