* Power-down current with the clock stopped
.include circuits/adc_core.spice
.include build/synth/adc_ctrl.spice
.include benches/include/macro.spice
.include benches/include/ctrl_cells.spice

* PD high and CLK low for the whole run
.param vin=0.2 pd0=1 tpd=1 tclk=1 trst=0.1u tstart=1 tstop=2
.param trim4=1 trim3=0 trim2=0 trim1=0 trim0=0

.control
save vdda#branch vddd#branch

* Take the current from a transient, because a failed operating point falls back to one silently
tran 5n 3u
meas tran i_vdda avg i(vdda) from=2u to=3u
meas tran i_vddd avg i(vddd) from=2u to=3u
let current_ua = -(i_vdda + i_vddd) * 1e6
let analog_ua = -i_vdda * 1e6
let logic_ua = -i_vddd * 1e6
echo "current_ua = $&current_ua"
echo "analog_ua = $&analog_ua"
echo "logic_ua = $&logic_ua"
.endc
.end
