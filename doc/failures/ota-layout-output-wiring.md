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
