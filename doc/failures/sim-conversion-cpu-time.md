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

The time goes to the phase edges: about 360 time points a clock with trtol 1. The next steps
are fewer devices in swdrv (122 MOSFETs) and clkgen (53), and a strobe edge that the solver
can follow with fewer points.
