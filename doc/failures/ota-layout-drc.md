# OTA layout: first DRC run

The first GDS of layout/ota.py matched its schematic but failed the kit's DRC deck in three rules
(`signoff run signoff/ota.toml --only drc,lvs` on a draft of the script before commit 3cb6a69).

| Rule | Count | Cause | Fix |
|---|---|---|---|
| pSD.b | 56 | each PMOS PCell brings its own pSD, and 0.6 um between units left 0.24 um notches | one pSD rectangle over each run of PMOS units between taps |
| M1.d | 95 | the 0.29 um Metal1 pads under Via1 had 0.084 um² against 0.09 um² | pads of 0.31 um |
| LU.a | 2 | the PMOS cascode and source rows were 40 um long with taps only at their ends | a tap in the middle of each, and the replica devices in a well of their own |

The same command on commit 3cb6a69 passed DRC and LVS.
