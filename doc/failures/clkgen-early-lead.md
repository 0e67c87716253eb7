# clkgen: early-phase lead over 3 ns at ss

The first stretch RC (rppd of 36 kOhm with 60 fF) gave early_ns = 3.70 at ss_cold and 3.37 at ss_hot in benches/clkgen_tr.sp, against a window of 1 to 3 ns. At ff_hot it was 1.83 ns and the non-overlap gap 2.45 ns.

The lead is the RC delay plus the NAND and driver delays, and the gates slow down with the process far more than the rppd and MIM corners move. The spread from ff_hot to ss_cold was a factor of two.

The stretch resistor was cut to 24 kOhm, which gives 1.31 ns at ff_hot and 2.74 ns at ss_cold. The gap resistor was raised from 30 to 36 kOhm at the same time to move the ff_hot gap away from 2 ns (2.83 ns after the change, 6.96 ns at most at ss_cold).
