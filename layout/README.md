# OTA layout

The folded-cascode OTA of circuits/ota.spice, with its switched-capacitor common-mode feedback,
is drawn by layout/ota.py from the kit's PCells (library SG13_dev). The script reads the
schematic for every device's nets and sizes, places the devices in rows as its table says,
and wires each terminal to a horizontal Metal3 track in a channel beside its row. Tracks of a
net that appears in more than one channel meet on a vertical Metal4 spine in a column at the
left of the cell, where every port is labelled. The GDS is built from source under build/ and
is never committed.

![OTA layout](../doc/plots/ota_layout.png)

The picture shows Metal4 and below, from `make layout-plot` (layout/plot.py). The four CMFB
capacitors are the hatched squares between the NMOS and the PMOS cascodes.

## Building and checking

You build the cell with `make layout` (part of `make all`), which runs

    $PYTHON_EXE layout/ota.py build/layout/ota.gds

with any Python that has the klayout module. The sign-off of the drawn cell alone is

    signoff run signoff/ota.toml

and `signoff extract signoff/ota.toml ota` writes the extracted netlist to
build/extracted/ota.spice in about a second, for quick iterations.

## Floorplan

The outputs touch only three neighbouring rows: the NMOS cascodes with the NMOS output switches,
the capacitors, and the PMOS cascodes with the PMOS output switches. In both cascode rows the
drains and the sources leave on opposite sides. The NMOS drains are strapped up into the row's
gate channel, next to the capacitors, while the folding nodes go down towards the sinks. The
PMOS sources are strapped up towards the load sources, while the drains go down towards the
capacitors. The CMFB switches that do not touch an output sit in the two top rows.

Each output track and spine has two free neighbours. The spines of the CMFB's charge nodes
(sampp, sampn, sambp, sambn, cmfb and cmref) are spaced the same way, and the clock and control
spines are placed last, away from them, because a clock beside a bottom plate injects charge on
every edge.

| Row | Devices | Pattern |
|---|---|---|
| 0 | PMOS tail and replica tail | four tail units around the replica, taps between |
| 1 | PMOS input pair in its own well on the tail, replica pair in a well on its tail | pair in ABBAABBA, common centroid |
| 2 | NMOS folding sinks, replica sink, wide-swing diode and sink | interdigitated in ABBA, a tap every two units |
| 3 | NMOS output switches, NMOS cascodes, boosters, replica cascode and booster | cascodes in ABBA, drains up |
| 4 | four 6.5 um MIM capacitors | fixed pair first |
| 5 | PMOS output switches, PMOS cascodes, replica and wide-swing cascodes in their own well | ABBAABBA, sources up |
| 6 | PMOS load sources, replica and wide-swing sources, mirror, booster loads | sources in ABBA |
| 7 | PMOS switches, power-down and tie devices, wide-swing switch | |
| 8 | NMOS switches, power-down and tie devices | |

Every row and well has a substrate or well tap at both ends, and the long rows have more in
between, so that no device lies farther than 20 um from a tap (LU.a and LU.b). Dummies at the
row ends are tied to the bulk on all terminals, and LVS drops them as shorted devices.

## Adding a device

Each row of `ROWS` in layout/ota.py lists its wells, and each well a bulk net and a pattern of
instance names of the schematic. A device is split into as many units as its name appears in
the pattern, and each unit takes an equal share of its fingers, so a name must appear a number
of times that divides its `ng`. To add a device, you add it to circuits/ota.spice and write
its instance name into the pattern of a row of its type (for example `xrwide` after `xrsrc`
in row 6). A PMOS with a bulk other than VDD goes into its own well, written as a new
(bulk, pattern) pair in the row. `dummy` copies the unit beside it and `tap` places an extra
tap. An optional set after the wells names the nets strapped up into the gate channel. A strip
goes up only where it lies at least 0.49 um from its unit's gate contact, so the minimum-length
switches keep their straps below. The channels, tracks and spines follow from the table. A new
port of the schematic gets its own spine and label, and the script stops if a device of the schematic is missing from
the table or sits in a row or well of the wrong type.

## Results

The figures below are from commit 6084fe6, with `signoff run signoff/ota.toml -j 2` for the
cell and `signoff sim signoff/hybrid_adc.toml ota_ac --corner C` for the loop bench. The
boosters and their loads were later drawn at four times the current, so that the cascode gates
recover from a full-scale step at ss_cold. The figures of that cell are in the failure note on
the stage settling at ss_cold and in the README's results.

| Check or figure | Result |
|---|---|
| DRC, kit deck | no violation |
| LVS | 85 devices and 17 ports match |
| area | 47305 um² (261.0 x 181.3 um) |
| extracted wiring | 1577 fF, of which 35.0 fF on OUTP and 32.6 fF on OUTN |
| planted fault ota_top_via | caught by LVS |
| whole run | SIGNOFF PASS |

DRC takes about 40 s on one thread, LVS 4 s and the extraction 3 s. The cell is 3.3 times the
area of the first drawing, mostly the 2 um sinks (row 2 is 260 um long) and the 216 um input pair.

DC gain of the extracted OTA with the bias block (ota_dc, the ota_gain row):

| Corner | Gain over +/-0.4 V | Gain over +/-0.3 V | OTA supply |
|---|---|---|---|
| tt | 77.82 dB | 78.57 dB | 148.5 uA |
| ss_cold | 76.70 dB | 78.28 dB | 91.5 uA |
| ss_hot | 65.59 dB | 71.79 dB | 155.1 uA |
| ff_hot | 73.15 dB | 73.69 dB | 234.2 uA |

The macro's loop bench ota_ac on the extracted OTA:

| Corner | Gain | Gain over +/-0.3 V | Unity-gain bandwidth | Phase margin | CMFB phase margin |
|---|---|---|---|---|---|
| tt | 77.76 dB | 78.52 dB | 95.0 MHz | 87.6 deg | 84.1 deg |
| ss_cold | 76.69 dB | 78.27 dB | 140.3 MHz | 99.6 deg | 83.2 deg |
| ss_hot | 65.50 dB | 71.62 dB | 80.4 MHz | 89.5 deg | 84.3 deg |
| ff_hot | 72.75 dB | 73.30 dB | 100.0 MHz | 78.2 deg | 84.2 deg |

The bandwidth at ss_hot has 15% margin over 70 MHz. Of the 35.0 fF on OUTP, 8.6 fF goes to the
substrate and VSS, 5.6 fF to VCM, mostly at the output switches, and 5.3 fF to the cascode
sources inside the PMOS cascodes. The previous drawing (commit 1860d97) carried 44.5 and 41.1 fF,
with every output net strapped into the same channels as the cascode sources and folding nodes.

Operating point of the extracted OTA with the bias block (bench ota_op, commit 082a992) and the
clocked common mode after power-down release (bench startup, commit 6084fe6, same OTA and bias):

| Corner | Load current a side | Tail | Noise factor | Common mode 9 to 10 us after release | Back within 5 mV after release |
|---|---|---|---|---|---|
| tt | 23.9 uA | 79.0 uA | 2.57 | +2.05 mV | 1.51 us |
| ss_cold | 14.8 uA | 48.6 uA | 2.62 | +3.59 mV | 2.30 us |
| ss_hot | 24.8 uA | 83.5 uA | 2.52 | +2.76 mV | 1.71 us |
| ff_hot | 36.7 uA | 126.6 uA | 2.43 | -0.43 mV | 1.11 us |

The noise factor is 1 + (gm of a sink + gm of a load source) / gm of an input device, from the
transconductances at the operating point. The sinks' gm is still about that of the input pair,
so the sinks add nearly as much noise as the pair. The load current over 30 mismatch samples is
recorded in "OTA load current with mismatch".

Magic extracts every finger as a device of its own, so the extracted OTA holds 290 MOSFETs where
the schematic has 64 instances. `make extracted` (part of `make all`) runs `signoff extract` and
then layout/fold.py, which folds the fingers on the same nets, model and length back into one
device with their widths and junction areas summed, drops the dummies and keeps every extracted
capacitor. Given the schematic, it names each folded device after the schematic instance on the
same nets, model and length, so a testbench reads a device's operating point by its schematic
name (bench ota_op reads the cascodes' currents so). The macro's benches simulate this folded
netlist (64 MOSFETs), and signoff/ota.toml keeps Magic's own. On the first drawing, ota_ac on
the folded netlist gave 79.0 MHz at tt and 62.5 MHz at ss_hot (signoff sim on commit 44d5f6d),
within 1.3% of the unfolded netlist.

## MIM capacitor parasitics

The kit reports that Magic counts a MIM top plate's capacitance to the substrate although the
larger bottom plate (Metal5) shields it. A single cmim PCell of 6.5 x 6.5 um, the size of every
CMFB capacitor, with labelled plates and a substrate tap, was extracted with `signoff extract`
in a scratch cell outside the project:

| Extracted element | Value | Share of the drawn 63.4 fF |
|---|---|---|
| top plate to substrate | 0.90 fF | 1.4% |
| bottom plate to substrate | 1.27 fF | 2.0% |
| top plate to bottom plate, beside the cap_cmim device | 0.48 fF | 0.8% |

The drawn capacitance is the area term alone (42.25 um² at 1.5 fF/um²). The bottom plate
extends 0.6 um beyond the top plate on every side, so the 0.90 fF from the top plate to the
substrate is the double count, and the 0.48 fF in parallel with the device repeats part of its
fringe. Both stay in the extracted netlist. They add under 1 fF to each output against 50 to
57 fF of wiring, and shift the CMFB ratio by under 1%.
