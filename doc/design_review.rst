Design review of the plan
=========================

Two reviews of the plan found the cases below by working them through the plan, before any
circuit was simulated. This table keeps every finding, what was done about it and which test
or run covers it now. A run named as pending is on the list that CI prints (signoff/pending)
until it exists. The rows R2.1 to R2.3 come from the second review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - 1
     - The zero-threshold comparator saw the state alone, so near full scale the final state
       reached 2.09 Vrc with 20 mV of offset, the doublings grew to 0.65 V and the code was
       off by 3 to 7 LSB.
     - serious
     - Input feed-forward to the zero-threshold comparator through its injection capacitors
       (comparator and swdrv), which keeps the state within +/-(Vrc + offset).
     - conversion bench at -0.49 V (tt) and wakeup bench at +0.49 V (every corner). The model
       test at x = +/-0.99 with +/-30 mV of comparator offset is pending with the model bench.
   * - 2
     - Where the count N steps by 2, d0 steps by 2 and the doublings see the same residue on
       both sides, so a trim search there found no gradient and returned a 1.8 % error.
     - serious
     - The production trim procedure reads codes around a transition of the over-range digit.
     - Pending: the production trim procedure and its tests with injected doubling errors of
       +/-0.5 % and +/-1.2 %. The cyclic_ratio bench picks the word by a direct search over
       the trim bits until then.
   * - 3
     - A trim word picked at tt and held at a 60 dB corner leaves 0.15 % of doubling error.
     - serious
     - The cyclic_ratio row binds at four corners with 30 samples each, and the OTA gain over
       +/-0.3 V is printed at every corner.
     - cyclic_ratio bench (four corners, 30 samples) and ota_ac (gain_03_db at every corner).
   * - 4
     - A trim search on transistor codes needs about 28 conversions a sample, thousands of
       CPU-minutes for 30 samples.
     - serious
     - The doubling ratio comes from short runs of the integrator alone.
     - cyclic_ratio bench, with its measured run time in the README. The transient
       charge-transfer cross-check is pending.
   * - 5
     - DOUT was loaded in the next conversion, so a single START raised DRDY on stale
       contents and a conversion stopped by PD still reported.
     - serious
     - DOUT and DRDY at clock 73 of the conversion that made the code; PD and RST_N clear the
       sequence, so a stopped conversion never raises DRDY.
     - Controller test against the ideal stage in Icarus (tests/test_controller.py) and the
       wakeup bench, which reads the DRDY of the woken and of the settled conversion. The logic
       bench with PD and RST_N in mid-conversion and the reset test are pending.
   * - 6
     - A 1,000-device core with a 2,800-transistor controller would cost 1.5 to 5.3
       CPU-hours a conversion.
     - serious
     - The controller runs in d_cosim in every transient; its current comes from a short
       kit-cell run. The core is held near 500 MOSFETs.
     - The measured CPU time of one conversion and the CI wall time are in the README.
   * - 7
     - kT/C noise booked for one phase only gave 56 to 58 uV against 60 uV.
     - minor
     - 0.6 pF unit with g = 1/2.
     - Pending: the noise row of the model bench.
   * - 8
     - The RSD threshold tolerance was used up by systematic error and offset.
     - minor
     - g = 1/2 gives +/-62.5 mV of tolerance.
     - Pending: the model test with the thresholds moved by 55 mV.
   * - 9
     - A 300-cell controller leaks 1.4 to 1.7 uA at ff_hot, about 4.5 uA in all against 5 uA.
     - minor
     - The controller is kept small.
     - powerdown bench at ff_hot with the controller as kit-cell transistors.
   * - 10
     - Integrator leakage cost 3.15 LSB near full scale at 60 dB, and the cyclic offset adds
       0.3 LSB a millivolt.
     - minor
     - Feed-forward shrinks the state; 4 LSB are budgeted for gain error, offset and the code
       error near full scale.
     - conversion (tt) and wakeup (every corner) benches.
   * - R2.1
     - A trim step moves an averaged code by 0.005 LSB at a code centre and 0.1 LSB at a code
       edge, so an average of conversions at one DC input depends on where the input sits
       more than on the ratio, and a noiseless model can pick a word that silicon would not.
     - serious
     - The production trim procedure must average over an input sweep of whole LSBs in
       sub-LSB steps on each side of the over-range transition until 0.02 LSB is resolved,
       and CI must run it on rounded codes with noise.
     - Pending with the production trim procedure.
   * - R2.2
     - With CLK stopped in power-down, a user who restarts CLK at the conversion leaves the
       switched-capacitor CMFB unclocked during the wake-up, and START held high through
       power-down starts a conversion at release.
     - serious
     - The ports table requires CLK running and START low for 5 us after PD release. The
       wakeup bench keeps CLK stopped until release.
     - wakeup bench (every corner).
   * - R2.3
     - The only wake-up input, +0.49 V, makes the transfers nearly cancel, which hides
       settling errors that near 0 V would cost 3.8 LSB.
     - serious
     - A second wake-up case near 0 V (1.1 mV) at every corner; both rows report the larger
       error of the two cases.
     - wakeup bench (every corner).

Review of the first circuit
===========================

A later review read the first circuit that landed, its benches and its recorded figures, and
reran some of them. Its findings are kept here in the same form.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - 11
     - The comparator strobe grew from a 58 ns RC ramp into a weak inverter, and ngspice
       stopped with every node NaN at that edge in 7 of the 18 macro transients of a whole CI
       run, so the wake-up, settled-conversion and agreement rows had no figure.
     - serious
     - Fixed as far as CI run I shows. The strobe follows P1 through four RC-loaded gate
       stages (10.3 to 19.3 ns after the early sampling edge over the four corners), rises in 0.3 to 0.5 ns at
       its real load and falls after P1. Every switching net of clkgen, swdrv and the
       comparator latch carries an estimated wire load, 5 fF on the latch and drain
       nodes, and the macro transients use Gear integration with at most 0.5 ns a step
       (doc/failures/sim-strobe-stepped-over.md). comparator_dc strobes where clkgen
       does at tt. While the controller idles and in clock 0 it injects the RSD
       reference, so the comparators never strobe on an exactly balanced input.
     - All 18 macro transients of CI run I ran to their ends; CI run H, before the idle
       injection, stopped the near-full-scale wake-up case at ss_cold at a strobe while
       the macro idled with both comparators on exactly balanced inputs. The controller
       bench checks the idle injection. The recorded sweep of DC inputs over the corners
       is not built yet.
   * - 12
     - The resistor-lifted PMOS cascode bias gives 56.8 dB at ss_cold and 53.3 dB at ss_hot
       over +/-0.4 V, and the doubling ratio drifts -0.075 % from tt to ss_cold.
     - serious
     - Not fixed yet. A wide-swing cascode bias from a replica of the load source is the fix.
     - ota_ac at every corner and cyclic_ratio at four corners; both rows are in
       signoff/pending.
   * - 13
     - Power-down current is 5.41 uA at ff_hot, 4.2 uA of it from the kit-cell controller.
     - serious
     - Not fixed yet. A long-channel header switches the controller's supply off in
       power-down, with clamps on swdrv's side.
     - powerdown bench at ff_hot; the row is in signoff/pending.
   * - 14
     - The CMFB node is parked at VCM in power-down and takes 1.8 us to return at tt.
     - moderate
     - Not fixed yet. The node will be tied to the replica's gate for a fixed time after
       release.
     - wakeup bench at every corner.
   * - 15
     - comparator_dc strobed at a fixed 50 ns, cyclic_ratio drives its phases from PWL
       sources, the start-up window opens before the ramp ends, and the power-down bench
       leaves out the pin currents.
     - moderate
     - comparator_dc now strobes 13 ns after P1 and falls 13 ns after it, as clkgen does at
       tt. The other benches are not changed yet.
     - comparator_dc (run by hand); startup, powerdown and cyclic_ratio as they stand.
   * - 16
     - One conversion cost 16 CPU-minutes at tt against a budget of 10 (16.9 in CI run J).
     - serious
     - Not met yet. Gear and the 0.5 ns longest step of finding 11 cost time, and fewer
       devices in swdrv and clkgen are the next lever.
     - The README records the CPU time of one conversion and the CI wall time of CI runs I and J.
