# Kit-cell controller stopped on its switched rail

The synthesized controller was first run on its switched rail (PMOS header, w = 8 um and
l = 1 um, and a rail capacitor) to size the header. Every run stopped with "Timestep too small"
and ngspice named the rail node (vddc) each time.

| Attempt | Options | Where it stopped |
|---|---|---|
| 1 | trapezoidal, reltol = 1e-3, 7 pF rail | 132 ns, the rail rising after the header turned on |
| 2 | Gear, chgtol = 1e-15 | 300 ns, a clock edge |
| 3 | as 2, 7 pF plain capacitor | 600 ns, a clock edge |
| 4 | as 3, 20 ohm in series with the rail capacitor, 0.5 ns longest step | 800 ns, the first busy clock edge |
| 5 | trapezoidal, 15 pF, 2 ns longest step (the options of the supply-current deck) | 144 ns, the rail rising |
| 6 | Gear, chgtol = 1e-15, reltol = 1e-4 | ran to its end |

The same netlist on a fixed supply runs with the default options, so the stiff part is the rail
itself, which carries every cell's clock-edge current through one node. Attempt 6 took about
8 CPU-minutes for 1.4 us at tt. Every deck that runs the kit cells on the switched rail (the
pd_release bench) therefore sets Gear, chgtol = 1e-15 and reltol = 1e-4 in its own options. The
powerdown bench keeps the clock stopped and runs with the default options.

Attempt 6 also sized the rail capacitor. At tt the controller drew 8.36 uA while converting
and the rail sat 15.4 mV below VDDD on average, but with 7 pF it fell 118 mV at clock edges.
The rail now has 15 pF of MIM over the controller.

These were scratch decks run through `signoff sim` at tt on the working tree that became
commit 3c6cb42.

The pd_release bench then failed its operating point at ss_cold ("Transient op failed,
timestep too small"), with PD high and the rail off, where every node of the unpowered cells
is set by leakage alone. It now starts from zero with uic and ramps VDDD and VDDA in the first
100 ns with PD already high, so the controller's rail stays off until the release.
On commit abb654d the bench stopped once more at ss_cold, at 1.65 us, with "Timestep too
small" on an inner node of the controller, where a bench source flipped the comparator
decisions through 1 kohm with a 2 ns edge. No check reads a decision, so the decisions are now
held.
