# OTA layout: output wiring cuts the bandwidth

With the layout of commit 8e59638 extracted, `signoff sim signoff/hybrid_adc.toml ota_ac --corner tt` gave a
unity-gain bandwidth of 69.4 MHz against 79.3 MHz on the schematic. Each output carried about 60
to 70 fF of wiring, and the two outputs coupled 23 fF to each other, because their Metal4 spines
ran side by side over 100 um at 0.3 um spacing. A capacitance between the outputs counts twice
in the differential half circuit.

The spines now sit 1.2 um apart, the supply spines lie between the output spines, and tracks
and spines are 0.2 um wide. The coupling between the outputs fell to 7.6 fF and the bandwidth
at tt rose to 71.0 MHz (ota_ac at tt on commit c568495). At ss_hot the same bench gives
60.5 MHz against 69.3 MHz on the schematic, so the row stays open. Shorter output routes need
rows that share channels, or the output devices gathered next to the spine column.

After the wide-swing bias, the CMFB tie and the new sizes were drawn (commit 51a8d2d), ota_ac
at ss_hot gave 60.1 MHz on the extracted OTA against 77.0 MHz on the schematic, with 51.5 fF
of wiring on OUTP and 55.1 fF on OUTN. The output rows then spread over the whole height of the
cell, from the NMOS cascodes in row 1 to the capacitors on top.

The rows that touch an output are now stacked around the capacitors, the folding rows sit
below them, the output devices of the switch rows come first, and each output track has a free
track on either side. The wiring fell to 44.5 and 41.1 fF and the bandwidth at ss_hot rose to
61.7 MHz (ota_ac at ss_hot on commit 1860d97), which is still short of 70 MHz. What is left
couples mostly to the substrate, to VCM in the switch rows and to the cascode sources inside the
PMOS cascodes.
