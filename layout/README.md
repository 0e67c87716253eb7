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
capacitors are the hatched squares at the top.

## Building and checking

You build the cell with `make layout` (part of `make all`), which runs

    $PYTHON_EXE layout/ota.py build/layout/ota.gds

with any Python that has the klayout module. The sign-off of the drawn cell alone is

    signoff run signoff/ota.toml

and `signoff extract signoff/ota.toml ota` writes the extracted netlist to
build/extracted/ota.spice in about a second, for quick iterations.

## Floorplan

| Row | Devices | Pattern |
|---|---|---|
| 0 | NMOS folding sinks and the replica sink | interdigitated, 8 um fingers throughout |
| 1 | NMOS cascodes, boosters, replica cascode and booster | cascodes in ABBA |
| 2 | NMOS switches and power-down devices | |
| 3 | PMOS switches and power-down devices | |
| 4 | PMOS input pair in its own well on the tail, replica pair in a well on its tail | pair in ABBAABBA, common centroid |
| 5 | PMOS tail and replica tail | replica finger in the middle of the tail's |
| 6 | PMOS cascodes, replica cascode in its own well | ABBAABBA |
| 7 | PMOS load sources, replica source and booster loads | ABBAABBA |
| top | four 6.5 um MIM capacitors | |

Every row and well has a substrate or well tap at both ends, and the long PMOS rows have one
more in the middle, so that no PMOS lies farther than 20 um from a tap (LU.a). Dummies at the
row ends are tied to the bulk on all terminals, and LVS drops them as shorted devices.

## Adding a device

Each row of `ROWS` in layout/ota.py lists its wells, and each well a bulk net and a pattern of
instance names of the schematic. A device is split into as many units as its name appears in
the pattern, and each unit takes an equal share of its fingers, so a name must appear a number
of times that divides its `ng`. To add a device, you add it to circuits/ota.spice and write
its instance name into the pattern of a row of its type (for example `xrwide` after `xrsrc`
in row 7). A PMOS with a bulk other than VDD goes into its own well, written as a new
(bulk, pattern) pair in the row. `dummy` copies the unit beside it and `tap` places an extra
tap. The channels, tracks and spines follow from the table. A new port of the schematic gets
its own spine and label, and the script stops if a device of the schematic is missing from
the table or sits in a row or well of the wrong type.

## Results

All figures below are from commit 49cdc5a.

| Check or figure | Result | Run |
|---|---|---|
| DRC, kit deck | no violation | `signoff run signoff/ota.toml` |
| LVS | 52 devices and 16 ports match | same |
| area | 13118 um² (97.3 x 134.8 um) | same |
| extracted wiring | 658 fF | same |
| planted fault ota_top_via | caught by LVS | same |
| whole run | SIGNOFF OPEN, about 22 s of wall time | same |

The layout script takes about 1 s, DRC 8 to 18 s on one thread, LVS 2 s and the
extraction 1.5 s.

DC gain of the extracted OTA with the bias block, `signoff sim signoff/ota.toml ota_dc` at each
corner (the schematic gives the same figures within 0.01 dB):

| Corner | Gain over +/-0.4 V | Gain over +/-0.3 V | OTA supply |
|---|---|---|---|
| tt | 68.48 dB | 71.13 dB | 167.7 uA |
| ss_cold | 56.76 dB | 62.11 dB | 113.0 uA |
| ss_hot | 53.33 dB | 62.25 dB | 168.1 uA |
| ff_hot | 69.85 dB | 71.51 dB | 248.4 uA |

The gain misses the specification's 60 dB at the 1.08 V corners on the schematic too. That is a
circuit limit (PMOS load headroom) and stays on signoff/pending.

The macro's loop bench `signoff sim signoff/hybrid_adc.toml ota_ac --corner tt`, extracted
against `--schematic`:

| Figure | Extracted | Schematic |
|---|---|---|
| gain over +/-0.4 V | 68.45 dB | 68.45 dB |
| unity-gain bandwidth | 71.1 MHz | 79.3 MHz |
| phase margin | 91.2 deg | 92.7 deg |
| CMFB loop phase margin | 85.4 deg | 85.9 deg |
| feedback factor | 0.312 | 0.314 |

The bandwidth falls by about 10% because each output carries 50 to 57 fF of wiring, most of it
in the spines and tracks that reach four rows and the capacitors. At ss_hot the extracted OTA
gives 60.5 MHz against 69.3 MHz on the schematic (ota_ac on commit c568495).

Magic extracts every finger as a device of its own, so the extracted OTA holds 135 MOSFETs
(113 fingers and 22 one-finger dummies) where the schematic has 48 instances. Every bench of the
macro that holds the OTA simulates them all.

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
