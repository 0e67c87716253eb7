# clkgen: internal nodes merged with the phase ports

In the first run of benches/clkgen_tr.sp at tt, P1 stayed near 1.09 V through the low half of CLK and P2 never rose, so every timing measure found nothing.

The NAND that stretches each phase past its early copy had its output named p1 (and p2 on the other side). ngspice reads names without regard to case, so that node was the P1 port itself, and the NAND output was shorted to the output of the P1 driver.

The NAND outputs were renamed hold1 and hold2. Internal nodes of the block must not reuse a port name in any case.
