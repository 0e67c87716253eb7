# Comparator decisions lost to the time step

With `.option xtrtol=7` the whole-macro transient ran twice as fast, but the comparator decided
against its input in about half the clocks, even with 150 mV on its latch inputs. The
wrong codes looked like a circuit fault.

The strobe edge comes from clkgen, so ngspice has no breakpoint at it. XSPICE devices make
ngspice cut trtol from 7 to 1, and xtrtol=7 put it back. With the looser truncation test a
single 0.85 ns step swallowed the strobe edge and the first half of the regeneration, the
latch nodes rang, and the decision fell out of the integration error. KLU with xtrtol=2 and
Gear with xtrtol=7 lost decisions the same way; trtol 1 with the default solver (and xtrtol=2)
decided every clock of a 3.4 us run correctly, as did reltol 1e-4 with xtrtol=7 at 1.7 times
the cost.

The sign-off configuration keeps ngspice's trtol of 1 and reltol 1e-3, which costs about 49
CPU-seconds a simulated microsecond for the whole macro at tt.

Two later failures were the solver's too. An operating point with PD high and CLK stopped
leaves the capacitor plates without a DC path, and the power-down operating point failed at
ss_cold and tt; `rshunt=1e12` (a 1 Tohm shunt on every node, 1 pA a volt, 0.1 s with a 100 fF
plate) fixed it. Then the first whole CI run lost two of three conversions at tt to "timestep
too small" at a strobe edge (7.84 us in the conversion of -0.49 V, 6.84 us in agreement case
2). `chgtol=1e-15`, the kit's remedy for its MOS models, carried the same conversion to its end
with the ideal code (40) in 21 CPU-minutes on a loaded machine, where the failed runs had taken
about 15; `method=gear` did too in 20, but Gear had lost decisions before, so chgtol was kept.
chgtol was not enough everywhere: the near-full-scale wake-up runs stalled again with it, at
tt at 13.24 us (a strobe edge in clock 36 of the woken conversion) and at ss_cold at 35.26 us,
while both ss_hot cases and the near-zero case at ss_cold finished (ss_hot: woken and settled
codes equal, settled code 1 LSB from ideal). A run that stalls is now run
once more with Gear integration (hybrid_adc/transient.py), which prints that it did so, and a
second stall fails the bench. No whole CI run has been made with the retry yet.

chgtol=1e-15 in turn stalled the kit-cell controller run of the conversion bench at its first
busy clock edge (1.0003 us, node clk), as KLU with the kit cells had before the 500 ohm clock
source. That deck sets the default chgtol of 1e-14 after the header again, and gives the same
currents as before (9.89 uA busy, 6.84 uA idle at tt).
