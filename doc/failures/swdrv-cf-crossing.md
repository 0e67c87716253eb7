# swdrv: residue inversion error from the Cf crossing

The first driver crossed Cf with two lines, a straight pair and a crossed pair, made break-before-make by two cross-coupled NOR gates. In benches/capnet_tr.sp at tt (stand-in amplifier, run by hand) the inversion ratio was -1.0040, a 0.8 mV error on a 0.2 V residue.

The output-side gates switched together with the summing-side NMOS. Their charge moved the floating Cf plates, and the summing nodes, which float while the OTA loop is open, moved by different amounts on the two sides. The summing-side switches then turned off and on at unequal voltages, so their channel charge no longer cancelled between the sides.

The crossing now takes four steps, each gate waiting for the line before it: the summing-side switches of the old configuration open, the output side is swapped, and the summing-side switches of the new configuration close. The turn-off happens while both summing nodes are still at rest, so its charge is common mode. The inversion ratio became -0.9990. The driver grew by 12 MOSFETs.
