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
     - conversion bench at -0.49 V (tt) and wakeup bench at +0.49 V (every corner), and
       tests/test_model.py (x = +/-0.99 and a sweep of the range with +/-30 mV of comparator
       offset in each combination of signs, no error above 1 LSB).
   * - 2
     - Where the count N steps by 2, d0 steps by 2 and the doublings see the same residue on
       both sides, so a trim search there found no gradient and returned a 1.8 % error.
     - serious
     - The production trim procedure reads codes around a transition of the over-range digit.
     - hybrid_adc/trim.py reads codes around the over-range transition at Vin = 33/256 Vref.
       tests/test_trim.py nulls injected doubling errors of +/-0.5 % and +/-1.2 %, and the
       cyclic_ratio bench holds the word that the procedure picks at typical on each sample.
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
     - The doubling ratio comes from short runs of the analog core, blocks of six clocks a
       word after the settling blocks that a run without mismatch counts at each corner, and
       the procedure visits two or three words at typical.
     - cyclic_ratio bench, with its measured run time in the README, and ``make ratio-check``
       against the stage bench.
   * - 5
     - DOUT was loaded in the next conversion, so a single START raised DRDY on stale
       contents and a conversion stopped by PD still reported.
     - serious
     - DOUT and DRDY at clock 73 of the conversion that made the code; PD and RST_N clear the
       sequence, so a stopped conversion never raises DRDY.
     - The logic bench (row logic_bench) drives the controller with the decisions of a
       non-ideal model stage through single and back-to-back conversions, PD and RST_N in
       mid-conversion, START held through power-down and the conversion after release, and
       checks DOUT and DRDY every clock; the reset test (row logic_reset) checks every output
       for X or Z. The planted fault ctrl_count_direction is caught by the logic bench. The
       wakeup bench reads the DRDY of the woken and of the settled conversion.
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
     - noise row of the model bench at every corner (kT/C of both phases and the OTA's .noise,
       weighed by the double integration).
   * - 8
     - The RSD threshold tolerance was used up by systematic error and offset.
     - minor
     - g = 1/2 gives +/-62.5 mV of tolerance.
     - tests/test_model.py (both thresholds moved by 55 mV in each combination of signs, no
       error above 1 LSB).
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
     - hybrid_adc/trim.py averages rounded codes with 60 uV of noise over two LSBs on each
       side of the transition in 1/128-LSB steps, 56,320 conversions a word, which resolves
       0.0032 LSB, a tenth of a trim step at the 2^5 gamma sensitivity that the noise-averaged
       step shows (tests/test_trim.py). CI runs it in every cyclic_ratio sample.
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
     - The strobe follows P1 through four RC-loaded gate stages, 10.1 to 19.3 ns after the
       early sampling edge over the four corners and the crossings, rises and falls in 0.2 to
       0.5 ns at its real load and falls 9.8 to 18.6 ns after P1. The phases switch in under
       0.8 ns. This fix came with the first landing and meets the later rules as it stands.
       Every switching net of clkgen, swdrv and the comparator latch carries an estimated wire
       load, the macro transients use Gear with at most 0.5 ns a step, and while the
       controller idles and in clock 0 it injects the RSD reference, so the comparators never
       strobe on an exactly balanced input. comparator_dc strobes where clkgen does at tt.
     - All 18 macro transients of CI runs I and J ran to their ends, and so did every one of CI
       run L that had ended by the end of the session. ``make sweep`` records
       16 DC inputs at tt and 4 at each other corner in doc/sweep.md; it has not run on the
       present circuit yet. A trial of it with a 2 ns step and KLU stopped 2 of 7 conversions
       at tt at a strobe edge (doc/failures/sim-conversion-cpu-time.md).
   * - 12
     - The resistor-lifted PMOS cascode bias gives 56.8 dB at ss_cold and 53.3 dB at ss_hot
       over +/-0.4 V, and the doubling ratio drifts -0.075 % from tt to ss_cold.
     - serious
     - Fixed. VBPC comes from a wide-swing bias on the OTA's common-mode replica, the load
       current is cut to 5 to 11 uA so that the PMOS sources and cascodes run in weak
       inversion, and the tail is widened for bandwidth (doc/failures/ota-headroom-gain.md).
       The gain over +/-0.4 V is 75.6 / 67.0 / 70.0 / 74.1 dB on the extracted OTA.
     - ota_ac at every corner on the extracted OTA (CI run K) and ota_dc in signoff/ota.toml;
       cyclic_ratio at four corners (missed at ss_cold, finding 29).
   * - 13
     - Power-down current is 5.41 uA at ff_hot, 4.2 uA of it from the kit-cell controller.
     - serious
     - Fixed. An 8/1 um PMOS header switches the controller's rail off in power-down, with
       15 pF of MIM on the rail for the clock edges. Gates on VDDD hold every controller output
       at its idle level and isolate DOUT and DRDY until the controller's AWAKE output rises,
       and the controller's reset is held until its rail is up. All of it now sits in the
       power-down logic block (pdlogic).
     - powerdown row at ff_hot with the pin currents (1.88 uA), and the pd_release rows of the
       project's own at ss_cold and ff_hot (CI run L), met at tt and ss_hot in hand runs.
   * - 14
     - The CMFB node is parked at VCM in power-down and takes 1.8 us to return at tt.
     - moderate
     - Fixed. For 5 clocks after every reset the controller raises TIE, which ties the CMFB
       node to the replica's gate and the outputs to VCM; START waits for it
       (doc/failures/ota-tie-common-mode.md). The clocked common mode settles 1.3 us after
       release at tt and ss_cold; at ss_hot and ff_hot its mean stays 4.5 and 8.2 mV from VCM,
       outside the 5 mV band, on the extracted OTA (CI run K).
     - startup bench's clocked common-mode settling, and the wakeup row at every corner
       (CI run L).
   * - 15
     - comparator_dc strobed at a fixed 50 ns, cyclic_ratio drives its phases from PWL
       sources, the start-up window opens before the ramp ends, and the power-down bench
       leaves out the pin currents.
     - moderate
     - comparator_dc strobes 13 ns after P1 and falls 13 ns after it, as clkgen does at tt.
       The power-down bench sums the magnitudes of the reference, VCM and input pin currents.
       The start-up window opens at the end of the supply ramp. The stage bench measures the
       doubling ratio with clkgen, swdrv and both comparators in place, as cyclic_ratio now
       does, and ``make ratio-check`` compares the two at tt and ss_cold.
     - comparator_dc, powerdown and startup; doc/ratio_check.md (met at tt, missed at ss_cold,
       see finding 26).
   * - 16
     - One conversion cost 16 CPU-minutes at tt against a budget of 10 (16.9 in CI run J).
     - serious
     - Not met: 9.9 CPU-minutes in CI run R, 12.8 in CI run P and 21.3 in CI run O with the
       power-down logic as levels (finding 24). No solver lever survived the sweep trial
       (doc/failures/sim-conversion-cpu-time.md). The drawn OTA's fingers are folded back into
       one device each before the macro benches simulate it.
     - The README records the CPU time of one conversion and the CI wall time.

Review of the changed plan
==========================

A further review read the plan as changed by findings 11 to 16. Its findings are kept here in
the same form.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - 17
     - The trim budget spent all of 0.1 % on the trim step and the drift from tt, and a
       procedure that resolves 0.02 LSB adds 0.4 of a step.
     - serious
     - The budget is split into 0.05 % of trim step, 0.01 % of pick and 0.03 % of drift. The
       OTA's 1/A over +/-0.3 V moves by at most 8.3e-5 from tt (0.017 % of doubling ratio),
       with 76.7 dB at tt and 72.8 to 74.4 dB at the other corners on the extracted OTA.
     - ota_ac prints the gain over +/-0.3 V at every corner; cyclic_ratio at four corners
       holds the word that the production trim procedure picks on the model of each sample.
   * - 18
     - Dropping every wire load of a drawn block would drop the routes between blocks in
       adc_core and capnet, and could turn ota_ugbw green on its own.
     - serious
     - Only the OTA's own wiring gives way to its extraction (it had no estimated loads). The
       routes in adc_core and capnet stay, and ota_ugbw stays open at ss_hot on the extracted
       OTA (62.5 MHz, CI run K).
     - ota_ac on the extracted OTA (CI run K); the netlists were read at this landing.
   * - 19
     - The listed CPU levers could not reach 8 CPU-minutes a conversion.
     - serious
     - Each lever was measured on one conversion at tt and the best one taken into a sweep
       trial, where it stopped 2 of 7 conversions, so none is kept. The budget stays open in
       signoff/pending.
     - doc/failures/sim-conversion-cpu-time.md; the README's CPU and wall times of CI run L.
   * - 20
     - The common-mode replica is off in power-down, so its gate cannot park the CMFB node.
     - moderate
     - The node stays at VCM in power-down and TIE ties it to the replica's gate for 5 clocks
       after release.
     - startup bench and the wakeup row (CI run L).
   * - 21
     - The strobe rules contradicted each other.
     - moderate
     - The phases and the strobe switch in under 1 ns at their loads, four RC-loaded stages
       make the delay, and the non-overlap delays of 2.8 to 5.8 ns stay.
     - clkgen_tr at the four corners (hand runs) and at the five crossings (doc/crossed.md).

Review of the drawn OTA and the corners
=======================================

A review of the drawn OTA, the corners and the cost of the whole-macro transients read the
netlists, benches and recorded figures on commit 62821c5, ran short block benches, and measured
the CPU time of a conversion with several solver settings. Its findings are kept here in the
same form.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - 22
     - The OTA's load current existed only through drain-voltage and finger effects (4.7 to
       11.4 uA over corners, sigma 37 % over mismatch at ss_hot), so the rising output slewed
       at about 8 V/us after a full-scale transfer step at ss_hot.
     - serious
     - Not fixed. An OTA with each sink drawn as half the tail plus 12 load units (tail 36
       units of 4/0.5 um, sinks 30 units of 3/2 um, the VBN reference fed from 8 tail units)
       gave 14.8 to 36.7 uA a side over corners and sigma/mean 4.9 % at ss_hot and 9.2 % at
       ss_cold over 30 samples, but its cascodes turned off after a full-scale step at ss_cold
       and the settled conversion there missed by 2 LSB. With a faster booster cyclic_ratio
       missed at ss_cold and ff_hot, so both were taken out again
       (doc/failures/ota-load-by-ratio-reverted.md, doc/failures/ota-load-current.md).
     - the stage bench's settling row at every corner (1596 ppm at ss_cold on the present OTA,
       signoff/pending); ota_load_current_by_ratio in signoff/pending.
   * - 23
     - ota_ugbw missed at ss_hot on the extracted OTA (62.5 MHz), because of the comparators'
       200 fF on each output, the passive corner and 41 to 45 fF of output wiring.
     - serious
     - Not fixed. The redrawn OTA of finding 22, with the comparator's capacitors halved and
       35.0 and 32.6 fF of wiring on its outputs, gave 80.4 MHz at ss_hot, and went out with
       it. ota_ugbw is open at 62.5 MHz.
     - ota_ac rows at every corner on the extracted OTA; hybrid_adc:spec:ota_ugbw in
       signoff/pending.
   * - 24
     - One CI run took 118 of CI's 120 minutes, about 900 CPU-minutes, and one conversion
       27.4 CPU-minutes, with the model, logic and flow benches still to come.
     - serious
     - The power-down logic is a block of its own (pdlogic), simulated on transistors in the
       powerdown and pd_release benches and as its level twin beside the controller in the
       long transients, so swdrv fell from 265 to 126 MOSFETs and the core of those runs from
       593 to 454. The conversion bench converts one input, the wake-up bench one input a
       corner (0.2504 V, whose transfers and reference count the conversion equations show
       covering both former cases), each as a woken and a settled job, and settled conversions
       start 1.6 us after the operating point with TIE held through it. cyclic_ratio predicts
       the trim word from the nominal step and walks to the nearer neighbour, two to four words
       in place of five or six, with the same words and ratios, and a sample's typical search
       runs once for all four corners, because the typical header of a sample is the same at
       each of them. Fewer settling clocks or clocks a word in cyclic_ratio moved its figure at
       ss_cold (doc/failures/ratio-tie-settle.md). No solver setting is changed: ``make sweep``
       with xtrtol = 7 took 0.66 times the CPU time where it ended, with equal codes, but
       stopped two of its first eight conversions (doc/failures/sim-conversion-cpu-time.md).
     - The README's CPU table and wall time of the CI run named there; conversion_cpu_time and
       ci_time in signoff/pending; ``make sweep`` at the reference settings in
       doc/sweep-reference.md.
   * - 25
     - No block bench printed the model's parameters, and the eight agreement inputs all sat at
       first-stage transitions, where the cyclic stage changes no code.
     - serious
     - A stage bench (doc/stage.md) runs the integrator with capnet, the extracted OTA, the bias,
       both comparators, swdrv and clkgen from the CLK pin, and prints alpha, beta, gamma and
       delta with d not zero, the leakage, the offset and the settling error of a 0.495 V
       transfer step at every corner, with a settling row of the project's own (120 ppm).
       Four of the eight agreement cases sit at transitions of the over-range digit, where a
       gamma of 1.2 % moves their codes in the model. The model bench feeds the stage bench's
       parameters, the comparator thresholds and the OTA's gain, offset and .noise into the
       conversion equations, and the agreement bench compares the transistors with that model.
     - stage bench at every corner (stage_settling met at tt, ss_hot and ff_hot, missed at
       ss_cold, signoff/pending); model bench at every corner; agreement bench at tt against
       the model with the tt block parameters.
   * - 26
     - cyclic_ratio drove its phases from sources, doubled with d = 0 from one residue, and had
       never been compared with the macro.
     - moderate
     - The stage bench measures the doubling ratio with d not zero at the converter's swings,
       with clkgen, swdrv and both comparators, and ``make ratio-check`` compares it with
       cyclic_ratio's short runs of the time. They differed by 0.044 % at tt and 0.336 % at
       ss_cold, where the comparators' sampling of the OTA outputs, which the short runs left
       out, moved the ratio. At tt the short-run deck was moved towards the stage bench one
       difference at a time: only clkgen's phases with the real comparators on them moved the
       ratio far, to 0.027 % from the stage bench's fit. cyclic_ratio now runs through the
       analog core (finding 29, doc/failures/ratio-check-stage.md).
     - doc/ratio_check.md (``make ratio-check`` on 47cea8c, met at tt, missed at ss_cold).
   * - 27
     - The folded cascode's noise factor is 2.15 to 2.78 over corners, so the OTA takes about
       35 uV of the 60 uV noise row.
     - moderate
     - Not fixed. The redrawn OTA read 2.43 to 2.62 from its operating point's
       transconductances (1 + (gm of a sink + gm of a load source) / gm of an input device)
       before it was taken out again.
     - noise row of the model bench, which prints the OTA's share (ota_uv) beside the kT/C
       share (ktc_uv) at every corner.
   * - 28
     - After power-down release the output common mode stayed 4.5 mV (ss_hot) and 8.2 mV
       (ff_hot) from VCM, the pd_release figures of the last CI run were never read, and on the
       routed controller PD and RST_N drive an unpowered block.
     - moderate
     - The pd_release figures are read from their logs and given in the README. The common
       mode after release is printed by the startup bench on the present OTA and given in the
       README. The redrawn OTA ended 2.05 to 3.59 mV from VCM at every corner, and a first
       drawing of it with a clock spine beside a CMFB bottom plate showed how far such
       coupling moves it (15.7 mV at tt, doc/failures/ota-layout-clock-coupling.md). The
       powerdown and pd_release benches simulate the stock OpenROAD flow's routed netlist of the
       controller, clock tree included: 1.86 uA at ff_hot, and at release 0 undefined outputs,
       start errors of 2.46 and 1.10 ns and header drops of 14.8 and 32.6 mV at ss_cold and
       ff_hot (CI run P).
     - startup bench at every corner; pd_release rows at ss_cold and ff_hot in CI.
   * - 29
     - Comparator sampling gates opened on P2 with capnet's top plates, moving the doubling
       ratio 0.25 % from tt to ss_cold.
     - serious
     - Gates open at P1 rise, PMOS 12 um; ss_cold still misses on one sample.
     - cyclic_ratio, CI run R.
