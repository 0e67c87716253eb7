# cyclic_ratio: doubling ratio drifts more than the trim plan allows

The cyclic_ratio row (error at most 0.1%) was run through signoff with 3 mismatch samples at each corner. It is met at tt and missed on one sample each at ff_hot and ss_hot. ss_cold can't be measured (see ratio-ss-cold-cmfb.md).

| Corner | Sample 1 | Sample 2 | Sample 3 |
|---|---|---|---|
| word picked at typical | 18 | 17 | 17 |
| ratio at typical | 2.000556 | 1.999237 | 1.999818 |
| error at tt | 0.028% | 0.038% | 0.009% |
| error at ff_hot | 0.120% | 0.005% | 0.041% |
| error at ss_hot | 0.030% | 0.104% | 0.069% |

The trim leaves up to half a step (0.05%) at typical, so the plan allows the ratio to move by at most 0.05% from typical to any corner. The measured moves are +0.043% to +0.093% at ff_hot and -0.058% to -0.066% at ss_hot. A sample misses where its trim residue and the corner's move have the same sign (sample 1 at ff_hot, sample 2 at ss_hot).

No change to the circuit was tried from this bench, because the OTA and capnet cells are outside it, so there are no attempts to record yet. The move has two known parts: the OTA gain, which falls to about 61 dB over +/-0.3 V at ss_hot, and the charge of the capnet top-plate switches, which moved the ratio by +0.08% from tt to ss_cold in the capnet bench. Either the spread must be cut to within 0.05%, or the trim step halved, before this row can pass.
