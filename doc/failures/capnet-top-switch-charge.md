# capnet: doubling ratio lowered by top-plate switch charge

In benches/capnet_tr.sp at tt, run by hand with a behavioural stand-in amplifier of gain 1e5 (the transistor OTA was not yet there), the doubling ratio at trim code 16 was 1.9968 with 6 um top-plate switches, 0.16% below the 2.000 that the capacitor values give. Removing the trim network or quadrupling the output-side Cf gates left it unchanged.

A charge count over one doubling clock showed that Cx released exactly Cx times the sampled OUT, but Cf received 0.12% less. The rest was channel charge of the top-plate switches at the edge of P1E, which splits between the top plate and VCMI in a ratio that depends on the impedance behind the bottom plate, and so differs between the two sides while OUT is not zero.

The P1E switches were cut to 2 um and the P2 and Cx transfer switches to 3 um. The ratio rose to 1.9977 with the first change and to 1.9988 with both, and g_in moved from 0.49975 to 0.50002. The remaining 0.06% is within the trim range. It does not hold over the corners: the same stand-in run at ss_cold gives 2.0005, so the network alone moves the doubling by +0.08% from tt, more than the 0.05% that the trim plan leaves for the OTA gain.
