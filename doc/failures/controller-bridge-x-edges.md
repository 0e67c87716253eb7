# Controller counted two clock edges for one

The first transistor-level conversion at tt raised DRDY after 36 clocks instead of 73, and the
code was 25 LSB off. The controller alone in d_cosim, driven by a pulse source, showed the same
short count.

The input bridge of the d_cosim controller had in_low = 0.4 vdd and in_high = 0.6 vdd. Between
the two it drives X, so every rising CLK edge reached Icarus as 0 to X and then X to 1, and
Verilog takes both as posedges. The sequencer stepped twice each clock.

The bridge now has one threshold at vdd/2 (benches/include/ctrl_cosim.spice), and the same
controller-only run gives DRDY at clock 73 (15.40 us with clock 0 at 0.8 us).
