# Conversion over its CPU budget

One whole-macro conversion at tt is budgeted at 10 CPU-minutes on one thread. The measured cost
is 14.6 CPU-minutes for 17.2 us of simulated time (2.4 us of settling after the operating point,
then clocks 0 to 73), on the 435-MOSFET core with the controller in d_cosim, in a hand run on
f2d9762 on an idle machine; CI run E (9604c48, 1 ns longest step, default chgtol) measured 16.4
and 15.9 CPU-minutes for its two conversions while about 13 ngspice runs shared the 8 cores.
With the new strobe and a 0.5 ns longest step, CI run G (c208d48) measured 14.1 and 13.4
CPU-minutes, and CI run H (1e64655, Gear added) 18.6 and 18.2 CPU-minutes, each while 11 to 13
ngspice runs shared the cores. CI run I (14c5dee, the same circuit with the controller's idle
reference injection) measured 19.8 and 19.2 CPU-minutes while 13 ngspice runs of CI and, for
their first 7 minutes, two hand runs shared the cores, and CI run J (c8e6119, the same circuit)
16.9 CPU-minutes for each while 13 ngspice runs shared the cores.

What was tried, each in hand runs on the same first 2.4 to 3.4 us of a conversion at tt:

| Setting | Cost | Decisions |
|---|---|---|
| trtol 1 (ngspice's XSPICE default), reltol 1e-3 | 49 s a simulated us | all correct |
| xtrtol 7 | 25 s a simulated us | half of them wrong |
| xtrtol 3 | 1.2 times faster than trtol 1 | 6 of 12 wrong |
| xtrtol 2 | 1.1 times faster | all correct, but 4 of 12 wrong with KLU |
| KLU, trtol 1 | 15 % faster | not kept, see above |
| chgtol 1e-15 | 1.3 times slower | not needed once rshunt is set |
| maximum step 5 ns instead of 2 ns | no change | |
| Gear, maximum step 0.5 ns | 1.33 times the CPU time of the trapezoidal rule (CI run H against CI run G, two conversions each) | all agreement and conversion codes equal to the model's |
| KLU, maximum step 0.5 ns | about the wall time of the default solver at 1 ns, run side by side | stopped at the first strobe of agreement case 6, which the default solver passed |

The time goes to the phase edges: about 360 time points a clock with trtol 1.

## Levers on a whole conversion, against a budget of 8 CPU-minutes

With the strobe timed from the sampling phase through four RC-loaded stages, each lever was
measured on one whole conversion of 0.1234 V at tt (the circuit of 211cf66, `signoff sim` of a
scratch configuration, 4 to 7 ngspice runs sharing the 8 cores), with the comparator decisions
read before every clock edge. Every run that ended gave code 2553 and the same 73 decisions.

| Setting | CPU seconds | Result |
|---|---|---|
| Gear, longest step 0.5 ns (the settings of every macro transient) | 949 | ended |
| Gear, KLU, 0.5 ns | 894 | ended |
| Gear, 2 ns | 826 | ended |
| Gear, 5 ns | 827 | ended |
| Gear, KLU, 2 ns | 809 | ended |
| Gear, xtrtol 7, 2 ns, with and without KLU | | stopped at 5.7 us |
| trapezoidal, KLU, 1 ns | 692 | ended |
| trapezoidal, KLU, 5 ns | 627 | ended |
| trapezoidal, KLU, 2 ns | | stopped at 17.0 us |

Gear with KLU and a 2 ns step was then taken into a sweep of DC inputs over the corners, on
43636cf with the OTA's wide-swing cascode bias (`make sweep`, stopped by hand after 11 runs).
Nine runs ended with codes within 1 LSB of floor(2048 + 2048 x), at 777 to 875 CPU seconds, but
2 of the 7 runs at tt stopped on "timestep too small" at a strobe edge, -0.2287 V at 1.417 us
and -0.1633 V at 11.62 us. A saved run of the first stop shows the strobe buffer in clkgen
starting to switch, so both StrongARM latches regenerate within the last step, which had grown
to 0.64 ns. The same deck ended with the 0.5 ns step (with or without KLU), with a 1 ns step
and KLU, and with a 2 ns step without KLU, so the stop depends on the step and the solver's
pivot order rather than on one setting. No lever is kept: macro transients stay on Gear with a
0.5 ns longest step and the default solver, which ran all 18 macro transients of CI runs I and J.

The budget of 8 CPU-minutes a conversion is not met. The levers that ended every run save at
most 15 %, and each of them stopped a run somewhere. Fewer devices in swdrv (122 MOSFETs) and
clkgen (54) would save a few percent at most, because the core holds about 435 MOSFETs and the
drawn OTA adds its fingers.

## More devices since

The switched controller rail added the header, its rail sense and reset hold, clamp gates for
every enable and AND gates that isolate DOUT and DRDY, so swdrv grew from 122 to 265 MOSFETs and
the core from 436 to 593. Magic extracts every finger of the drawn OTA as its own MOSFET (151
where the schematic has 64), so layout/fold.py folds the fingers on the same nets back into one
device each, with their widths and junctions summed, and keeps every extracted capacitor. On
ota_ac the folded netlist gave 79.0 MHz at tt and 62.5 MHz at ss_hot, against 78.3 and 61.7 MHz
unfolded (signoff sim on 44d5f6d and 1860d97). One conversion at tt on the unfolded extracted
OTA took 1484 and 1501 CPU seconds (`signoff sim conversion` on f1e03b5, 3 to 10 ngspice runs
sharing the cores), with codes 40 and 2553 equal to the ideal ones.

In CI run L (119f72a, the folded extracted OTA and the switched rail, 593 MOSFETs) one conversion
at tt took 1635 and 1643 CPU seconds (27.4 CPU-minutes) while up to 13 ngspice runs shared the 8
cores. Folding the OTA's fingers did not bring it back to the unfolded hand run's 1484 to 1501
CPU seconds, which ran with fewer runs beside it, so the extracted OTA's nets and capacitors
cost about as much as its extra fingers.

## Power-down logic as levels

The power-down logic on the always-on supply (header, rail sense, reset hold, clamps and the DOUT
and DRDY isolation) now sits in pdlogic, and the long transients run its level twin beside the
controller in d_cosim, so swdrv fell from 265 to 126 MOSFETs and the core of those runs from 593
to 454. The settled conversions start from TIE held through the operating point, 1.6 us before
clock 0 in place of 2.4 us.

Two short runs of 0.1234 V at tt side by side, to 3.0 us after clock 0, with `rusage all`, on
commit 480eec9 and on 62821c5 (scratch decks from each commit's macro_deck, 8 to 10 ngspice runs
sharing the 8 cores):

| Circuit | Simulated | Accepted / rejected points | Newton iterations | CPU seconds | Load time per iteration |
|---|---|---|---|---|---|
| 62821c5, 593 MOSFETs | 5.4 us | 20,541 / 5,465 | 82,712 | 754 | 7.8 ms |
| 480eec9, 454 MOSFETs | 4.6 us | 17,576 / 4,688 | 73,708 | 521 | 6.0 ms |

The points a simulated microsecond stay at about 3,800, so the saving is the 23 % of load time per
iteration that the removed devices took, and the shorter start. A whole conversion of -0.49 V at
tt on 2106e44 took between 1530 and 1700 CPU seconds in a hand run beside 8 to 10 others, with
the ideal code 40, which is still far over the budget of 8 CPU-minutes.

## xtrtol 7 in the sweep

`make sweep` ran at two settings side by side on commit a6b9916 (the circuit of adeb56e): the
reference settings of every macro transient (Gear, 0.5 ns longest step) and the same with
xtrtol = 7. The xtrtol sweep was stopped by hand after 8 of its 28 runs had ended or stopped,
because two of them stopped on "timestep too small", which already rules the setting out. The
figures below were labelled by reading each run's log.

| Corner | Input (V) | Code, reference | Code, xtrtol 7 | CPU (s), reference | CPU (s), xtrtol 7 |
|---|---|---|---|---|---|
| tt | -0.4900 | 40 | 40 | 1123 | 758 |
| tt | -0.4247 | 308 | 308 | 1114 | 760 |
| tt | -0.3593 | 576 | 576 | 1125 | 765 |
| tt | -0.2940 | 844 | stopped at 1.218 us | 1134 | |
| ss_cold | -0.4900 | 41 | 41 | 1068 | 685 |
| ss_hot | -0.4900 | 41 | 41 | 996 | 652 |
| ff_hot | -0.4900 | 41 | stopped at 8.204 us | 1143 | |

Where both ended, the codes are equal and xtrtol 7 took 0.66 times the CPU time. The stops fall
18 ns after a clock edge, at the strobe, and 4 ns after one, among the phase edges, the same
places where longer steps stopped runs before. A retry at the reference settings after a stop
was considered and not taken: with two stops in eight runs it saves about a quarter of the time
and adds a 30-minute job wherever it happens. The macro transients stay on the reference
settings.
