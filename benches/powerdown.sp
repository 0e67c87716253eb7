* Power-down current with the clock stopped
.include circuits/adc_core.spice
.include circuits/adc_macro.spice
.include build/flow/adc_ctrl.spice
.include benches/include/macro.spice
.include benches/include/ctrl_cells.spice

* PD high and CLK low for the whole run, the controller's rail off
.param vin=0.2 pd0=1 tpd=1 tclk=1 trst=0.1u tstart=1 tstop=2
.include circuits/trim_word.spice

* Each comparator holds its last decision in a NOR latch, which the operating point can leave
* at its balanced point, both outputs near mid-rail, where the buffers and gates on them conduct
* (62 uA at ff_hot); noise takes a real latch off that point at once. The operating point starts
* both decisions at 1; with both at 0 a hand run read the same 1.86 uA at ff_hot.
.ic v(cmph)=1 v(xmacro.xcore.qhb)=0 v(cmpl)=1 v(xmacro.xcore.qlb)=0

.control
save vdda#branch vddd#branch vrefp#branch vrefn#branch vcm#branch vinp#branch vinn#branch vddc

* Take the current from a transient, because a failed operating point falls back to one silently
tran 5n 3u
meas tran i_vdda avg i(vdda) from=2u to=3u
meas tran i_vddd avg i(vddd) from=2u to=3u
meas tran i_refp avg i(vrefp) from=2u to=3u
meas tran i_refn avg i(vrefn) from=2u to=3u
meas tran i_cm avg i(vcm) from=2u to=3u
meas tran i_inp avg i(vinp) from=2u to=3u
meas tran i_inn avg i(vinn) from=2u to=3u
meas tran v_rail avg v(vddc) from=2u to=3u

* Sum the magnitudes, so that no pin current cancels another
let analog_ua = abs(i_vdda) * 1e6
let logic_ua = abs(i_vddd) * 1e6
let pins_ua = (abs(i_refp) + abs(i_refn) + abs(i_cm) + abs(i_inp) + abs(i_inn)) * 1e6
let current_ua = analog_ua + logic_ua + pins_ua
let rail_mv = v_rail * 1e3
echo "current_ua = $&current_ua"
echo "analog_ua = $&analog_ua"
echo "logic_ua = $&logic_ua"
echo "pins_ua = $&pins_ua"
echo "rail_mv = $&rail_mv"
.endc
.end
