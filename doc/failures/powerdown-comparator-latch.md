# powerdown: the comparators' held decisions at their balanced point

A whole `.ci/run` on a clean clone of e19dbe9 failed the power-down row: 63.5 uA at ff_hot
against 5 uA, 62.4 uA of it from VDDA, where CI run P had read 1.86 uA. The same bench with the
comparators' sampling gates back on P2 (a scratch netlist) read 1.86 uA again.

Cause: the bench starts from the operating point with PD high, where no strobe has come, so
each comparator's NOR latch holds no decision. Its two halves are alike, and the operating
point has a solution at the balanced point, Q and QB both at 0.661 V, where the latch, its
buffers and the gates on CMPH and CMPL conduct. With the sampling gates on P2 the solver had
happened to land on a resolved state (both decisions 1); with the gates open in power-down,
both plates sit on the OTA outputs at 0.600 V and the solver lands on the balanced point. A
simulation without noise stays there; a real latch leaves it at once.

Fix: the bench sets both decisions by `.ic` for the operating point and releases them for the
transient. It reads 1.864 uA at ff_hot with both decisions at 1 (analog 0.779 uA) and 1.865 uA
with both at 0 (`signoff sim signoff/hybrid_adc.toml powerdown --corner ff_hot` and a hand run
of its deck).
