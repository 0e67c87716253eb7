# OTA with its load current by drawn ratios, taken out again

An OTA whose folding sinks are drawn as half the tail plus a load current of whole units was
built, drawn and merged at commit 09a09d8 (tail 36 units of 4/0.5 um, sinks 30 units of 3/2 um,
the VBN reference fed from 8 tail units cascoded to the tail's source-drain voltage, a 216 um
input pair, 153.6/0.6 um load sources, and the comparator's sampling and injection capacitors
halved). On its extraction it met every OTA row at every corner (ota_ac unity-gain bandwidth
95.0 / 140.3 / 80.4 / 100.0 MHz at tt / ss_cold / ss_hot / ff_hot, gain over +/-0.4 V at least
65.5 dB, 1/A drift 0.0144 % at ss_hot, signoff/ota.toml SIGNOFF PASS on 6084fe6), and its load
current was 14.8 to 36.7 uA a side with sigma/mean 4.9 % at ss_hot and 9.2 % at ss_cold over 30
mismatch samples (doc/failures/ota-load-current.md).

The whole macro at ss_cold did not hold with it:

| OTA | Run | Result |
|---|---|---|
| load by ratios, booster as drawn (1.8/0.5 um load, 4/2 um booster) | stage bench at ss_cold on 68019d3 | 0.495 V step settles to 38854 ppm (19.2 mV) |
| the same | `signoff sim wakeup --corner ss_cold` on 20f6e0c | settled code 6 LSB from ideal at 0.2504 V, against the conversion_corners row's 4 LSB (wake error 0 LSB) |
| booster loads and boosters at four times the current | stage bench at ss_cold on a903d50 | 139.41 ppm |
| the same | cyclic_ratio in a whole `.ci/run` on a clean clone of cb5de2d, stopped by hand once its 120 samples had ended | worst error 0.051 / 0.205 / 0.077 / 0.171 %, with 17 of 30 samples at ss_cold and 6 of 30 at ff_hot over 0.1 % |

With the booster as drawn, the cascode gates of the redrawn OTA recover from a full-scale step
only on the booster load's 0.6 uA at ss_cold, through about 50 fF of extracted wiring on the
booster node, so the cascode turns off and the step overshoots (doc/failures/stage-settling-ss-cold.md).
A booster at four times the current recovers, but the doubling ratio then moves by up to 0.2 %
between mismatch samples at ss_cold and ff_hot, and five and six times ring in the clock where
Cf alone closes the loop. Both conversion_corners and cyclic_ratio had been met with the
previous OTA, so the merges of the redrawn OTA and of the faster booster were reverted (commits
caabafc and fc9d1f0), and ota_ugbw at ss_hot is open again.

The next attempt keeps the drawn ratios and the output wiring of the redrawn cell, and moves the
boosters' outputs next to their cascodes, so that the booster node loses its wiring, before the
booster current is raised. It has to show cyclic_ratio with 30 samples at every corner and the
wake-up bench at ss_cold before it is merged.
