# startup: no figure where the bias settled inside the supply ramp

`make crossed` on the present circuit stopped the startup bench at ff_hot_low (ff, 1.08 V,
105 C): "the measure t_ramp found nothing, and other figures rest on it". The bench took the
settling time from the last crossing of the 1 % band after the ramp window opens at 1 us. At
that corner the bias had already settled before the supply ramp ended, so the error never
crossed the band inside the window, the measure failed, and a failed measure voids the run.
The same measure would also have read a bias that never settled as 5 us, because the window
closes at 6 us and the error falls to zero there.

The bench now takes the last time point outside the band in each window, counts a window that
starts inside its band as settled when it opens, and prints no figure where the error is still
outside the band at the window's end, or where the bias never left its zero-current state or
settled elsewhere after release than after the ramp. tests/test_startup.py runs these lines on
PWL currents with known answers. With the change, startup gave 0.735 us at tt (`signoff sim
signoff/hybrid_adc.toml startup --corner tt` on e76147c) and 0.116 us at ff_hot_low with the
extracted OTA (doc/crossed.md), and the planted start-up fault still fails the row at all four
corners (`signoff sim` of a patched copy of e76147c).
