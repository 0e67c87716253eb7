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

Hand runs of the cyclic_ratio deck with one word block (word 16, no mismatch), each with a scratch
cell netlist, on the uncommitted bench of this change on top of de90986, one ngspice process a
run, reltol 1e-4 unless named.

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
is not the cause. Reltol 1e-3 read 0.018 % higher than 1e-4 at ss_cold, so the bench keeps 1e-4.

## Fix

The sampling gates follow the outputs from the end of P1 to the start of the next (gates on P1B
and P1), and the PMOS is 12 um. The comparator keeps its P2E sample instant, so its decision and
thresholds are unchanged, and it no longer needs P2 and P2B. The spread of the ratio from tt is
-0.017 % at ss_cold, +0.009 % at ss_hot and +0.006 % at ff_hot. The wider PMOS adds junction and
channel capacitance on the outputs: the OTA's unity-gain bandwidth in ota_ac moved from 79.0 to
77.4 MHz at tt, 62.5 to 61.0 MHz at ss_hot and 78.8 to 77.5 MHz at ff_hot (`signoff sim ...
ota_ac` at each corner). The nominal trim word moved from 16 to 17 (`make trim-word`).
