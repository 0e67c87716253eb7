# comparator: output sampling moved the doubling ratio across corners

The cyclic_ratio row was met on short runs of the integrator alone, with MIM stand-ins for the
comparators and the phases from PWL sources. Run through the analog core as the macro builds
it (clkgen, swdrv and both comparators sampling the OTA outputs), the doubling ratio at word 16
without mismatch rose by 0.25 % from tt to ss_cold, more than the row's whole band, so no word
picked at typical could meet the row there.

## Cause

Each comparator sampled OUTP and OUTN on its 100 fF capacitors through transmission gates on P2.
Those gates opened on the same P2 edge as capnet's top-plate switches, which part Cin, Cr and Cx
from the summing nodes. Their channel charge depends on the output voltage, and it kicked the
outputs, and through Cf the summing nodes, at the instant that the transferred charge was
frozen. The part left on Cf scales with the signal, so it reads as a gain error of the doubling.
At 0.6 V and 1.08 V both devices of the 4 um PMOS and 2 um NMOS gate sit near threshold at
ss_cold, which made the charge and its timing corner-dependent.

## Runs

Hand runs of the cyclic_ratio deck of this change, each of one block at word 16 without
mismatch, read in the first block after TIE, with a scratch cell netlist for each variant, one
ngspice process a run, reltol 1e-4 unless named. These runs had an idle clock after TIE and a
crossing clock of its own before the doubling. With the crossing merged into the sampling clock
the kept gates read within 0.0005 % of them at tt, ss_hot and ff_hot, and 0.012 % lower at
ss_cold, where the first block has not settled (below), and the gates as drawn before read
1.997384 at tt and 2.002210 at ss_cold.

| Comparator sampling gates | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| on P2, 2 um NMOS and 4 um PMOS (as drawn before) | 1.997408 | 2.002376 | | |
| on P2, all four times as wide (reltol 1e-3) | 1.995441 | 2.010175 | | |
| fixed 100 fF on the outputs, gates held open (reltol 1e-3) | 1.998689 | 1.997156 | | |
| open at the next P1 rise (P1B and P1), as drawn before | 1.998672 | 1.999987 | 1.998850 | 1.998757 |
| closed at P2 rise and open at P1 rise by a set-reset latch | 1.998667 | 1.999982 | 1.998847 | 1.998745 |
| P1B and P1, PMOS 8 um, NMOS 4 um (reltol 1e-3) | 1.998716 | 1.999225 | | |
| P1B and P1, PMOS 16 um, NMOS 8 um | 1.998721 | 1.998416 | | |
| P1B and P1, PMOS 12 um, NMOS 2 um (kept) | 1.998509 | 1.998169 | 1.998681 | 1.998626 |

Wider gates on P2 made the shift worse, which points at their channel charge. Holding the gates
closed until P1 rises, after the top plates have parted, took most of the shift away at every
corner, and the latch that also delays their closing to P2 gave the same ratios, so the closing
edge does not matter. What was left at ss_cold scaled with the conduction of the gate at
mid-rail, where the PMOS carries the current at 1.08 V. At 2.5 MHz the ratio at ss_cold still
rose (2.002199 with the 4 um PMOS, 2.000777 with the 16 um one, reltol 1e-3), so slow settling
is not the cause. Reltol 1e-3 read 0.018 % higher than 1e-4 at ss_cold, and 3e-4 within 0.003 %.

The first block is not the settled ratio at ss_cold. VCMI climbs from 0.296 V at the start to
0.344 V after 4 us there, and five blocks in a row at word 16 with the kept gates (crossing merged) read 1.997923,
1.998811, 1.999101, 1.999190 and 1.999207, while tt, ss_hot and ff_hot held within 0.0004 %
from their first block (1.998515, 1.998686 and 1.998626). Settled, the ratio at ss_cold lies
0.035 % above tt.

## Fix

The sampling gates follow the outputs from the end of P1 to the start of the next (gates on P1B
and P1), and the PMOS is 12 um. The comparator keeps its P2E sample instant, so its decision and
thresholds are unchanged, and it no longer needs P2 and P2B. The wider PMOS adds junction and
channel capacitance on the outputs: the OTA's unity-gain bandwidth in ota_ac moved from 79.0 to
77.4 MHz at tt, 62.5 to 61.0 MHz at ss_hot and 78.8 to 77.5 MHz at ff_hot (`signoff sim ...
ota_ac` at each corner). The nominal trim word moved from 16 to 17 (`make trim-word`).
