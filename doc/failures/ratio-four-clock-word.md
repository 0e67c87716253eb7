# cyclic_ratio: four clocks a word moved the ratio at ss_cold

A word of the cyclic_ratio bench takes six clocks: for each input sign, an integration, a
doubling, and a read clock in whose transfer half Cf is reset. A try with four clocks read the
doubled output 45 ns into the next sampling phase, reset Cf from 50 to 97 ns, and integrated the
other sign in the transfer half of the same clock.

It was run with `--samples 2` at ss_cold, as an uncommitted change on top of c2536a7 together
with the start from TIE and 10 settling clocks of ratio-tie-settle.md, and compared with the
same start at six clocks a word.

| Try | Sample 1 at ss_cold, word 16 | Sample 2 at ss_cold, word 16 |
|---|---|---|
| six clocks a word (TIE, 10 clocks) | 1.998137 | 1.999025 |
| four clocks a word (TIE, 10 clocks) | 1.997921 (-0.011 %) | 1.999080 (+0.003 %) |

Sample 1 then missed the 0.1 % row (0.104 %). The ratios at typical moved by less than 0.002 %.
The read time is not the cause: a run of the committed six-clock deck of sample 1 at ss_cold read
the ratio at 45, 60, 75 and 90 ns into the sampling phase, and it moved by 0.0014 % only. The
short reset, which ends 3 ns before the transfer phase, is what is left, and it was not followed
further. The bench keeps six clocks a word.
