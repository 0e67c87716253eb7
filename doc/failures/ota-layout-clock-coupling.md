# Output common mode moved by a clock spine

After the redraw of commit eebc021, the startup bench on the extracted OTA at tt (commit 21c9ab7)
gave cm_offset_mv = 15.7 and cm_end_mv = 17.2, so the clocked common mode never entered its 5 mV
band. At ss_cold and ss_hot the run gave no figure, because the measure of the start from an
operating point (t_cm2) found no crossing and the figures after it rest on it. The same clocked
OTA on the schematic ended 1.6 mV from VCM (hand run of the clocked copy of benches/startup.sp,
4 us from an operating point at tt), and the drawing of commit 62821c5 3.0 mV.

The extraction showed 2.0 fF from P2B to sambn against 0.06 fF to sambp. Their Metal4 spines
stood next to each other over about 40 um. P2B falls as the sampled capacitor meets the CMFB
node, so every clock put the same charge on one bottom plate, and the loop held the outputs
away from VCM to balance it.

The spines of the CMFB's charge nodes (sampp, sampn, sambp, sambn, cmfb, cmref) now keep two
free columns on each side, and the clock and control spines are placed after all the others.
The coupling fell to 0.64 fF with the spacing alone and the offset of the same hand run to
5.2 mV. With the clocks placed last it was 2.2 mV. On commit 6084fe6 the startup bench gave
cm_offset_mv of 2.05 (tt), 3.59 (ss_cold), 2.76 (ss_hot) and -0.43 (ff_hot), and the common
mode stays in its band at every corner.
