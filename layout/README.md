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
capacitors are the hatched squares between the PMOS switch row and the PMOS cascodes.

## Building and checking

You build the cell with `make layout` (part of `make all`), which runs

    $PYTHON_EXE layout/ota.py build/layout/ota.gds

with any Python that has the klayout module. The sign-off of the drawn cell alone is

    signoff run signoff/ota.toml

and `signoff extract signoff/ota.toml ota` writes the extracted netlist to
build/extracted/ota.spice in about a second, for quick iterations.

## Floorplan

The rows that touch an output (NMOS cascodes, both switch rows, the capacitors and the PMOS
cascodes) are stacked next to each other, and the rows of the folding nodes (input pair, sinks
and NMOS cascodes) sit right below them, so that both kinds of net span as few rows as possible.
In the switch rows the devices on the outputs come first, next to the spine column. Every
output track has a free track on each side.

| Row | Devices | Pattern |
|---|---|---|
| 0 | PMOS tail and replica tail | five tail units around the replica finger |
| 1 | PMOS input pair in its own well on the tail, replica pair in a well on its tail | pair in ABBAABBA, common centroid |
| 2 | NMOS folding sinks, replica sink, wide-swing diode and sink | interdigitated |
| 3 | NMOS cascodes, boosters, replica cascode and booster | cascodes in ABBA |
| 4 | NMOS switches, power-down and tie devices | output devices first |
| 5 | PMOS switches, power-down and tie devices, wide-swing switch | output devices first |
| 6 | four 6.5 um MIM capacitors | fixed pair first |
| 7 | PMOS cascodes, replica and wide-swing cascodes in their own well | ABBAABBA |
| 8 | PMOS load sources, replica and wide-swing sources, mirror, booster loads | sources in ABBA |

Every row and well has a substrate or well tap at both ends, and the long PMOS rows have one
more in the middle, so that no PMOS lies farther than 20 um from a tap (LU.a). Dummies at the
row ends are tied to the bulk on all terminals, and LVS drops them as shorted devices.

## Adding a device

Each row of `ROWS` in layout/ota.py lists its wells, and each well a bulk net and a pattern of
instance names of the schematic. A device is split into as many units as its name appears in
the pattern, and each unit takes an equal share of its fingers, so a name must appear a number
of times that divides its `ng`. To add a device, you add it to circuits/ota.spice and write
its instance name into the pattern of a row of its type (for example `xrwide` after `xrsrc`
in row 8). A PMOS with a bulk other than VDD goes into its own well, written as a new
(bulk, pattern) pair in the row. `dummy` copies the unit beside it and `tap` places an extra
tap. The channels, tracks and spines follow from the table. A new port of the schematic gets
its own spine and label, and the script stops if a device of the schematic is missing from
the table or sits in a row or well of the wrong type.

## Results

The figures below are from commit 1860d97, with `signoff run signoff/ota.toml` for the cell
and `signoff sim signoff/hybrid_adc.toml ota_ac --corner C` for the loop bench.

| Check or figure | Result |
|---|---|
| DRC, kit deck | no violation |
| LVS | 68 devices and 17 ports match |
| area | 14404 um² (93.7 x 153.7 um) |
| extracted wiring | 844 fF, of which 44.5 fF on OUTP and 41.1 fF on OUTN |
| planted fault ota_top_via | caught by LVS |
| whole run | SIGNOFF PASS |

The layout script takes about 1 s, DRC 11 to 13 s on one thread, LVS 2 s and the extraction
2 s.

DC gain of the extracted OTA with the bias block (ota_dc, the ota_gain row):

| Corner | Gain over +/-0.4 V | Gain over +/-0.3 V | OTA supply |
|---|---|---|---|
| tt | 75.65 dB | 76.70 dB | 153.1 uA |
| ss_cold | 67.08 dB | 73.47 dB | 103.2 uA |
| ss_hot | 70.20 dB | 73.00 dB | 153.0 uA |
| ff_hot | 74.69 dB | 74.94 dB | 226.5 uA |

The macro's loop bench ota_ac on the extracted OTA:

| Corner | Gain | Unity-gain bandwidth | Phase margin | CMFB phase margin |
|---|---|---|---|---|
| tt | 75.6 dB | 78.3 MHz | 87.6 deg | 87.9 deg |
| ss_cold | 67.1 dB | 153.5 MHz | 109.3 deg | 87.4 deg |
| ss_hot | 70.0 dB | 61.7 MHz | 86.5 deg | 89.7 deg |
| ff_hot | 74.1 dB | 77.5 MHz | 73.7 deg | 90.8 deg |

The bandwidth at ss_hot misses 70 MHz (77.0 MHz on the schematic), so ota_ugbw stays on
signoff/pending. The first drawing of this schematic (commit 51a8d2d) gave 60.1 MHz there, with
51.5 fF of wiring on OUTP and 55.1 fF on OUTN. Of the 44.5 fF left on OUTP, about 9 fF goes to
the substrate and VSS, 9 fF to VCM in the switch rows and 7 fF to the cascode sources (topp)
beside the drain strips of the PMOS cascodes.

Magic extracts every finger as a device of its own, so the extracted OTA holds 151 MOSFETs where
the schematic has 64 instances. `make extracted` (part of `make all`) runs `signoff extract` and
then layout/fold.py, which folds the fingers on the same nets, model and length back into one
device with their widths and junction areas summed, drops the dummies and keeps every extracted
capacitor. The macro's benches simulate this folded netlist (64 MOSFETs), and signoff/ota.toml
keeps Magic's own. On ota_ac the folded netlist gave 79.0 MHz at tt and 62.5 MHz at ss_hot
(signoff sim on commit 44d5f6d), within 1.3% of the unfolded figures above.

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
