# comparator: offset sigma over 7 mV

The first mismatch run of benches/comparator_dc.sp (tt, 10 samples, seeds 1 to 10) gave a thr_zero_mv sigma of 8.69 mV against the 7 mV budget, with samples from -6.3 to +14.8 mV. The input pair was 4 um by 0.4 um, and the latch devices 1 um by 0.2 um.

The input pair alone accounts for about 4.4 mV at the latch input (3.9 mV um for the lv NMOS, over the square root of 1.6 um2, times the square root of two). The sampling network passes 0.64 of OUT to the latch input, so the pair alone is 6.8 mV at the OTA output, and the cross-coupled devices add to it.

The input pair was made 8 um by 0.5 um, and the cross-coupled NMOS and PMOS 2 um by 0.3 um. The same ten seeds then gave a sigma of 6.38 mV (samples from -6.3 to +12.9 mV, mean +3.5 mV), inside the budget. A third attempt lengthened the precharge PMOS to 0.5 um, and its first four samples matched the second attempt to within one ramp step, so it was dropped. Ten samples give the sigma to about 25%, so a run with more samples should confirm it.

| Attempt | Input pair | Latch devices | Precharge | Sigma of thr_zero_mv (10 samples) |
|---|---|---|---|---|
| 1 | 4 um / 0.4 um | 1 um / 0.2 um | 0.5 um / 0.13 um | 8.69 mV |
| 2 | 8 um / 0.5 um | 2 um / 0.3 um | 0.5 um / 0.13 um | 6.38 mV |
| 3 | 8 um / 0.5 um | 2 um / 0.3 um | 0.5 um / 0.5 um | samples 1 to 4 equal to attempt 2, stopped |
