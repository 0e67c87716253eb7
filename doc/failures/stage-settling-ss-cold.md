# stage: the full-scale transfer does not settle at ss_cold

The stage bench on e48c28f's code (run at ss_cold on c2536a7, its logs read again with the
leakage check of e48c28f) gives a settling error of 1596 ppm of the 0.495 V step (0.79 mV) at the
end of the transfer phase, against the project's own limit of 120 ppm. The other corners met it:
34 ppm at tt, 7 ppm at ss_hot and 11 ppm at ff_hot.

A run of the positive deck at ss_cold that printed the output every 10 ns shows why. When the
transfer phase starts, the output first kicks 74 mV the wrong way, then slews at about 12 V/us
and overshoots its final value by 45 mV (18 %), 60 ns into the phase. The output common mode
swings 60 mV below and then 61 mV above its working point on the way. From 70 ns on, the error
falls by a factor of about 4.5 every 10 ns (a time constant of 6.6 ns), which leaves 0.60 mV at
the end of the phase, 0.15 mV 10 ns later and 40 uV 20 ns later. So slewing and the overshoot
take about 70 of the 96 ns, and only four to five time constants of linear settling are left,
where the plan counts on 9.

Every transfer at ss_cold carries part of this error, so the stage parameters there are off
too (alpha +8.2e-4, delta +1.8e-3, and a doubling ratio of 2.00323 with word 16 against about
1.998 at tt). The fix belongs in the OTA (the load current and the common-mode loop during
slewing, finding 22 of the review), not in the bench. The row stands as a miss until then.

## After the OTA's load-current change

The same bench on 68019d3, which merges the OTA whose sinks are drawn as half the tail plus the
load current and its redrawn layout, gave a settling error at ss_cold of 38854 ppm of the step
(19.2 mV): the output still stood 16.7 mV above its settled value at the end of the phase in the
positive run, and the transfers of every clock moved with it (alpha +8.2e-3, beta +7.3e-3). The
waveform of that run was not printed, so whether the overshoot grew or the slewing slowed was
not separated. The row stays a miss at ss_cold, now by a factor of 320.
