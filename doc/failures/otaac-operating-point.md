# Operating point of ota_ac with the load blocks

With capnet and both comparators in place of the stand-in capacitors, the ota_ac testbench printed nothing but the supply current at tt. Every operating-point method failed (gmin stepping, source stepping and the transient operating point), and the run took 8 minutes. The bench still carried reltol=1e-6, vntol=1e-10 and abstol=1e-15 from its stand-in version.

With abstol at its default, reltol=1e-6 still failed at ss_cold, and reltol=1e-5 failed at tt in the first point of the DC sweep (vtarget = -0.42 V). The same deck without the comparators converged at tt with reltol=1e-6, so the comparators are involved. Their NOR latches sit at the metastable point in the operating point, but a 100 kohm pull-down on Q did not help, and the cause was not isolated further.

The bench now uses reltol=1e-4 and vntol=1e-10 with abstol at its default, and it converges at all four corners (at ss_hot the first point of the sweep needs source stepping). The looser limit costs no accuracy. Without the comparators at tt, reltol of 1e-6, 1e-4 and 1e-3 gave 68.29, 68.30 and 68.30 dB over +/-0.4 V and 71.08 dB over +/-0.3 V.
