# Output common mode drifted while the CMFB node was tied

In power-down the OTA parks its CMFB node at VCM, while the node works near the replica's gate
(cmref, up to 0.36 V above VCM). The first fix tied the CMFB node to cmref through two series
transmission gates while TIE was high and PD low, with TIE high for 10 clocks after the
controller's reset. In the startup bench (clocked copy, TIE driven as the controller drives it)
the output common mode then needed 2.90 us after PD release to stay within 5 mV of VCM at tt,
against 1.83 us with no tie. With the CMFB node held, the output common mode has no feedback
at all, so it drifted for the whole tie and the CMFB loop had to bring it back afterwards.

The tie now also holds both outputs on VCM, so the CMFB capacitors charge to their working
voltage (VCM against cmref) while the bias settles, and the loop takes over from the right
charge. The tie length was then set by the same bench.

| Tie | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| none (CMFB node parked at VCM) | 1.83 us | 0.53 us | 1.48 us | not settled (-4.5 mV) |
| CMFB node only, 10 clocks | 2.90 us | not run | not run | not run |
| node and outputs, 10 clocks | 2.20 us | 1.12 us | 2.12 us | not settled (-4.5 mV) |
| node and outputs, 7 clocks | 1.60 us | not run | not run | not run |
| node and outputs, 5 clocks | 1.14 us | 1.13 us | 1.14 us | not settled (-4.5 mV) |

The values are cm_settle_us of the startup bench, or the mean common-mode error over the last
microsecond where the band is never held. The common mode stays within 5 mV about 0.15 us after
TIE falls, so a longer tie only delays it. The controller keeps TIE high for 5 clocks. At
ss_cold the tie costs 0.6 us, because cmref sits near VCM there and the bias needs 1.5 us to
settle. The ff_hot offset is charge injection of the CMFB gates, which the tie does not touch.

From an operating point with PD low, the common mode now starts 3.0 mV from VCM at tt (cm_op_mv)
instead of 548 mV, because the tie is also high for 5 clocks after the controller's reset at
power-up.

The runs were `signoff sim signoff/hybrid_adc.toml startup` at each corner: the row without a tie
on commit 674ade8, the others on the working trees of commits 3c6cb42 and fb31e76, with the TIE
source of the deck moved for the 7- and 5-clock rows.
