# cyclic_ratio: ratio moved with the OTA's starting common mode

The first cut of the cyclic_ratio bench restarted the transient from the operating point for every trim word. To save clocks it set `.ic` on the OTA's CMFB node (at V(VBP)) and on both outputs (at VCM), then gave the common mode only 4 to 14 reset clocks. Run by hand at tt with mismatch seed 1 and word 16, the ratio was 1.996595 with reltol 1e-3 and 1.997239 with reltol 1e-4, a difference of 3.2e-4 (a third of a trim step).

The tolerance was not the cause. The CMFB node holds only charge, so the operating point leaves it wherever leakage puts it (about 1.0 V at tt). The `.ic` values were held in some runs and dropped in others (every run with reltol 1e-4, and a later one at ss_cold with either tolerance), and where they were dropped the outputs started near 0.15 V and their common mode was still near 0.50 V at the reads. The doubling ratio falls by about 3e-3 per volt of output common mode, because the OTA gain depends on it. Without `.ic`, 20 reset clocks bring the common mode within 5 mV of its final 0.61 V at tt, and the ratio then agrees within 1.4e-5 between the two tolerances.

The bench no longer uses `.ic`. It holds the OTA in power-down for the first clock, so that its clamps park the CMFB node and the outputs at VCM, and then keeps Cf in reset for 15 clocks. The common mode is settled once per header, and every word of the search is measured in the same transient: ngspice is paused in the reset half-clock before each block, the trim sources are changed with `alter`, and the run resumes. reltol 1e-4 is set after the header, because the remaining difference of 1.4e-5 is larger than the 1e-5 that the search needs.
