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
codes equal, settled code 1 LSB from ideal). A run that stalled was then run
once more with Gear integration, and the next whole CI run failed anyway: ngspice's "Timestep
too small" in a command's output voids the run for the sign-off, retry or not, and the wake-up
bench at tt did not finish within its 90 minutes.

Two stalls were rerun by hand to see them. Agreement case 5 (12.64 us in CI, with chgtol),
with every node saved: 2 ns steps on the quiet part of the strobe ramp, then a 0.77 ns step
accepted with the ramp inverter part-way through its switch, and the next step, in which the
strobe NOR, the strobe buffers and both comparators would switch, never converges. A wake-up run
with Gear and the default chgtol, which stopped at 1.04 us inside the first comparator decision
after the release, with `set ngdebug`: it reports every node of the solution as NaN. ngspice's
OSDI loader evaluates the kit's MOS models (compiled Verilog-A) at the last Newton iterate, and
the transient loop, as read in ngspice's source, starts each shorter retry from there, so once
an iterate is NaN every step down to 2.5e-21 s fails ("cause unrecorded"). chgtol only moved
where this happens.

What was done: no retry, the default chgtol again (chgtol=1e-15 had cost 37 % more Newton
iterations and only moved the stalls), and a longest step of 1 ns in every macro transient
(hybrid_adc/transient.py; 3 % more iterations than 2 ns). The iteration counts are from hand
runs of the first 3 us of the +0.1234 V conversion at tt on 9604c48's decks. By hand, agreement case 2 (stalled at
6.84 us with 2 ns) and agreement case 5 (stalled at 12.64 us with chgtol and 2 ns) then ran to
their ends with the model's codes 672 and 2336.

That did not fix it. The whole CI run on 9604c48 (CI run E) stopped the same way in 7 of its 18
macro transients: agreement cases 4, 5 and 6 (at 10.04, 6.04 and 13.64 us), both wake-up cases
at ss_hot, and the near-zero wake-up case at ss_cold and at ff_hot. Case 5 at 6.04 us was rerun
by hand with every node saved: 1 ns steps along the strobe ramp, the ramp inverter half-way
through its switch at the last accepted point, and the failing step is the one in which the NOR,
the strobe buffers and both comparators would switch; the comparator inputs were 68 mV apart, so
this one was not a metastable decision. All seven stop times fall at the strobe of their corner:
42 ns into the clock at tt, 33 ns at ff_hot, 56 to 58 ns at ss_hot and ss_cold. Every other edge
of the clock follows a source breakpoint, after which ngspice restarts with short steps, and no
stall was seen at those; the strobe is the one edge that grows out of a slow RC ramp, where the
step has grown to its longest.

## Fix

The strobe now follows P1 through four inverters, each driving a MIM through an rppd (about
2.4 ns a stage), a sharpening inverter and the driver, and it falls after P1
(doc/failures/clkgen-strobe-spread.md). Every switching net of clkgen, swdrv and the comparator
latch carries an estimated wire load, and the switch lines between swdrv and capnet carry their
routes.

That alone was not enough. With 2 fF on the latch nodes and a 1 ns longest step, hand runs of
the circuit that became commit 5cd2109 (which has 5 fF there) still stopped in agreement cases 4
and 6 (5.018 and 5.018 us, tt) and in the near-zero wake-up case at ff_hot (1.817 us), each just
as the new strobe rose, while agreement case 5 gave the model's code and the wake-up runs at
ss_hot and ss_cold ran to their ends (woken code equal to the settled one, settled code 1 LSB
from ideal). Saved waveforms of case 4 show steps of 0.88 and 0.30 ns on the sharpening
inverter's edge, after which the step that holds the strobe driver and both latches never
converges. Each stop was then rerun to just past its time with one change at a time:

| Change | Agreement case 4 | Agreement case 6 | Wake-up near zero, ff_hot |
|---|---|---|---|
| none | stops at 5.018 us | stops at 5.018 us | stops at 1.817 us |
| itl4 = 30 | stops at 5.018 us | | |
| longest step 0.5 ns | passes | passes | passes |
| longest step 0.5 ns with KLU | passes | stops at 19 ns, the first strobe | passes |
| Gear | passes | | passes |
| strobe driver at half width | passes | | passes |
| 10 fF on the latch and drain nodes | passes | | passes |
| 5 fF on the latch and drain nodes | passes | passes | passes |

Each of these runs went only a few tens of nanoseconds past the stop, so a pass shows that this
point moved and no more. The circuit keeps 5 fF on the four latch and drain nodes of each
comparator, an estimate of their wiring, and the macro transients take at most 0.5 ns a step
(hybrid_adc/transient.py), both together for margin. KLU stays out, because it stopped a run
that the default solver finished.

That was not enough either. CI run G, a whole `.ci/run` on a clean clone of c208d48 (the circuit
above, trapezoidal integration, 0.5 ns), ran 17 of its 18 macro transients to their ends, with
every agreement code equal to the model's and both conversion codes ideal, and stopped the
near-zero wake-up case at ff_hot at 15.81 us, again as the strobe rose. That run was repeated to
15.83 us with one change at a time:

| Change | Wake-up near zero, ff_hot, 15.81 us |
|---|---|
| none | stops at 15.81 us |
| itl4 = 5 | stops at 15.81 us |
| longest step 0.25 ns | passes, 24 % more wall time |
| 10 fF on the latch and drain nodes | passes |
| strobe driver at half width | passes |
| Gear, longest step 1 ns | passes, 7 % more wall time |
| Gear, longest step 0.5 ns | passes, 19 % more wall time |

The wall times are of runs side by side on the same machine. The strobe driver had been sized
for the 200 fF stand-in load of benches/clkgen_tr.sp, while its real load, two comparator tails
and their line, is about 35 fF. It is now half as wide, and with 35 fF in the bench the strobe
rises in 0.3 to 0.5 ns over the four corners. The macro transients use Gear integration with the
0.5 ns step. In CI run H below, Gear took 1113 and 1089 CPU-seconds for the two conversions at
tt, against 848 and 806 with the trapezoidal rule in CI run G, about a third more.

It is still not fixed. CI run H, a whole `.ci/run` on a clean clone of 1e64655 (Gear, 0.5 ns,
the smaller strobe driver), ran 17 of its 18 macro transients to their ends and stopped the
near-full-scale wake-up case at ss_cold at 3.03 us, at the strobe of the tenth clock after PD
release. That run was repeated to 3.04 us with its waveforms saved. It stops again as it did,
and it passes with a longest step of 0.25 ns or with 10 fF on the latch and drain nodes. The
saved waveforms show the cause of this stop: the macro idles with Cf in reset until START, so
both OTA outputs sit at 0.599 V, both comparators see exactly the same voltage on both inputs,
and both latches hang at their balanced point (0.488 V on both sides) for about a nanosecond
before numerical noise tips them. A schematic comparator without mismatch is exactly symmetric,
so only numerical error decides there, and the run stopped at the step in which the latches
tipped out of that point. The ff_hot stop at 1.817 us above fell in the same idle stretch after
the release.

The fix keeps the comparators out of that balanced point rather than shrinking the step
further. The controller holds RF high while it idles and in clock 0, whose decision is not used
either, so that at every strobe outside a conversion the two comparators decide on -Vrc/4 and
+Vrc/4 (swdrv gates RF with P1 as in the cyclic clocks). Clock 72 still decides at zero
threshold. The controller bench checks that RF is high and Cf in reset in an idle clock.
CI run I, a whole `.ci/run` on a clean clone of 14c5dee, ran all 18 macro transients to their
ends: the near-full-scale wake-up case at ss_cold gave the woken and the settled code 4054 (ideal
4055), and the other cases are in the README's table of results.

Stops inside a conversion are a separate case: agreement cases 4 and 6 above had 26 and 75 mV
between the comparator inputs, and the stop of CI run G fell in clock 49 of the woken
conversion. None of those recurred in CI runs H and I, which shows no more than that those
points moved.
