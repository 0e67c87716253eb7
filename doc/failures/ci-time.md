# CI over its time

CI must end within 60 minutes on 8 cores and its ngspice runs should head for 240 CPU-minutes.
The table lists what was tried, each with the whole CI run that measured it where there was one.

| Attempt | Kept | Result |
|---|---|---|
| Power-down logic as its level twin in the long transients, one conversion in the conversion bench, one wake-up case a corner, settled conversions from TIE held through the operating point | yes | CI run N (adeb56e): 6510 s, 717.8 CPU-minutes |
| cyclic_ratio settling for fewer reset clocks from TIE, and four clocks a word | no | moved the ratio at ss_cold by up to 0.024 % (doc/failures/ratio-tie-settle.md, ratio-four-clock-word.md) |
| xtrtol = 7 in the long transients | no | stopped two of the first eight sweep runs (doc/failures/sim-conversion-cpu-time.md) |
| cyclic_ratio's word search at typical run once a sample for all four corners | yes | CI run O (20cb650): about 4400 s, 490.3 CPU-minutes, the same words and ratios |
| The agreement bench's eight cases share one set of the model's block runs at tt, run beside the first case's conversion | yes | CI run P (81d30c1): about 3870 s, sign-off 3615 s, 355.3 CPU-minutes, with the model, logic and flow benches and two more planted faults added |
| cyclic_ratio through the analog core with clkgen, swdrv and both comparators; a corner's runs go on with their blocks while the first of them counts the settling blocks, in place of waiting on its lock | yes | CI run R (e19dbe9): 4468 s, sign-off 4238 s, 456.9 CPU-minutes, cyclic_ratio 183.1 of them |
| Reltol 1e-3 for the settling blocks, set by `option` while the run pauses | no | the setting did not reach the paused run (hand runs at tt: the measured block read as at 1e-3 throughout) |
| trtol = 20 in cyclic_ratio | no | 28 % less CPU a block at tt, but the ratio moved by 0.010 % at ss_cold after four blocks (hand runs without mismatch) |

In CI run O the long transients (wake-up, agreement and conversion) took 365 of the 490
CPU-minutes, 19 to 25 CPU-minutes a conversion. The sign-off starts its jobs in the order of its
rows, and the project's own rows come after the specification's, so pd_release began 47 minutes
into the run and its two runs of about 31 minutes each set its end. Neither the order nor the
cost of a conversion could be changed without a lever that the sweep accepts or fewer devices
and time points a conversion, so ci_time stays open with the figures of CI run O.

CI run P added the model bench at every corner (21.7 CPU-minutes), its planted Cx fault
(21.2), the agreement cases' block runs (once for all eight) and the controller's flow and
Icarus benches, and still took less than CI run O: 355.3 CPU-minutes and a sign-off of 3615 s.
A conversion at tt took 12.8 CPU-minutes there against 21.3 in CI run O, with the same circuit
and settings, which points to the number of runs that shared the cores while the long
transients ran. pd_release began about 32 minutes in. The wall time is thus near the
60-minute aim, and the CPU time one and a half times the 240 CPU-minutes, so ci_time stays open
with the figures of CI run P.

CI run Q (4ed9bc0, the same benches) ended in 3328 s with a sign-off of 3083 s, inside the
60-minute aim, and took 302.8 CPU-minutes of ngspice and 316.6 in all, one conversion at tt
10.5 CPU-minutes. The CPU time is still over 240, so ci_time stays open.

CI run R (e19dbe9) ran cyclic_ratio through the analog core, 4 to 6 blocks of 1.2 us for each
sample and corner after a typical pick of two or three words, and its 124 ngspice runs took
183.1 CPU-minutes against 29.6 in CI run P. The whole run took 4468 s and 456.9 CPU-minutes,
inside the 120 minutes that a landing allows but over the 60-minute and 240-CPU-minute aims,
so ci_time stays open with the figures of CI run R.
