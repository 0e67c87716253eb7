* clkgen phase timing testbench

.param vhalf={vdd/2} v10={0.1*vdd} v90={0.9*vdd}

* Feed the supplies
vdd vdd 0 {vdd}
vss vss 0 0

* Drive the clock, power-down and bias inputs
vclk clks 0 PULSE(0 {vdd} 10n 1n 1n 99n 200n)
rclk clks clk 200
vpd pds 0 PULSE(0 {vdd} 1210n 1n 1n 1u 2u)
rpd pds pd 1k
* VBN stands in for the bias line, a diode-connected sink of a few kilohms. The cell does not use it.
vvbn vbns 0 0.5
rvbn vbns vbn 5k

x1 clk pd vbn p1 p1b p1e p1eb p2 p2b p2e p2eb stb vdd vss clkgen

* Load every output with 200 fF, a stand-in for the switch gates
xl1 p1 vss cap_cmim w=11.5u l=11.5u
xl2 p1b vss cap_cmim w=11.5u l=11.5u
xl3 p1e vss cap_cmim w=11.5u l=11.5u
xl4 p1eb vss cap_cmim w=11.5u l=11.5u
xl5 p2 vss cap_cmim w=11.5u l=11.5u
xl6 p2b vss cap_cmim w=11.5u l=11.5u
xl7 p2e vss cap_cmim w=11.5u l=11.5u
xl8 p2eb vss cap_cmim w=11.5u l=11.5u
* The strobe drives the two comparator tails and their precharge gates, about 15 fF, and 20 fF of line
xl9 stb vss cap_cmim w=4.8u l=4.8u

.option chgtol=1e-15
.tran 0.1n 1.6u

* Time the edges of the fourth clock
.meas tran tclk WHEN v(clk)=vhalf RISE=1 TD=600n
.meas tran tp1r WHEN v(p1)=vhalf RISE=1 TD=610n
.meas tran tp1f WHEN v(p1)=vhalf FALL=1 TD=610n
.meas tran tp2r WHEN v(p2)=vhalf RISE=1 TD=610n
.meas tran tp2f WHEN v(p2)=vhalf FALL=1 TD=605n
.meas tran tp1er WHEN v(p1e)=vhalf RISE=1 TD=610n
.meas tran tp1ef WHEN v(p1e)=vhalf FALL=1 TD=610n
.meas tran tp2er WHEN v(p2e)=vhalf RISE=1 TD=610n
.meas tran tp2ef WHEN v(p2e)=vhalf FALL=1 TD=610n
.meas tran tstbr WHEN v(stb)=vhalf RISE=1 TD=610n
.meas tran tstbf WHEN v(stb)=vhalf FALL=1 TD=610n

* Measure the output edges from 10 to 90 percent
.meas tran p1_rise TRIG v(p1) VAL=v10 RISE=1 TD=610n TARG v(p1) VAL=v90 RISE=1 TD=610n
.meas tran p1_fall TRIG v(p1) VAL=v90 FALL=1 TD=610n TARG v(p1) VAL=v10 FALL=1 TD=610n
.meas tran p2_rise TRIG v(p2) VAL=v10 RISE=1 TD=610n TARG v(p2) VAL=v90 RISE=1 TD=610n
.meas tran p2_fall TRIG v(p2) VAL=v90 FALL=1 TD=610n TARG v(p2) VAL=v10 FALL=1 TD=610n
.meas tran p1b_rise TRIG v(p1b) VAL=v10 RISE=1 TD=610n TARG v(p1b) VAL=v90 RISE=1 TD=610n
.meas tran p2b_rise TRIG v(p2b) VAL=v10 RISE=1 TD=610n TARG v(p2b) VAL=v90 RISE=1 TD=610n
.meas tran stb_rise TRIG v(stb) VAL=v10 RISE=1 TD=610n TARG v(stb) VAL=v90 RISE=1 TD=610n
.meas tran stb_fall TRIG v(stb) VAL=v90 FALL=1 TD=610n TARG v(stb) VAL=v10 FALL=1 TD=610n

* Report the timing figures
.meas tran nonoverlap_ns PARAM='min(tp1r-tp2f, tp2r-tp1f)*1e9'
.meas tran nonoverlap_max_ns PARAM='max(tp1r-tp2f, tp2r-tp1f)*1e9'
.meas tran early_ns PARAM='min(tp1f-tp1ef, tp2f-tp2ef)*1e9'
.meas tran early_rise_skew_ns PARAM='max(abs(tp1r-tp1er), abs(tp2r-tp2er))*1e9'
.meas tran p1_after_clk_ns PARAM='(tp1r-tclk)*1e9'
.meas tran stb_after_p1e_ns PARAM='(tstbr-tp1er)*1e9'
.meas tran stb_before_p1_end_ns PARAM='(tp1f-tstbr)*1e9'
.meas tran stb_fall_after_p1_ns PARAM='(tstbf-tp1f)*1e9'
.meas tran stb_fall_before_p1e_ns PARAM='(tp1er+200n-tstbf)*1e9'
.meas tran edge_max_ns PARAM='max(max(max(p1_rise, p1_fall), max(p2_rise, p2_fall)), max(max(p1b_rise, p2b_rise), max(stb_rise, stb_fall)))*1e9'

* Average the supply current over two whole clocks
.meas tran iavg AVG i(vdd) FROM=610n TO=1010n
.meas tran supply_ua PARAM='-iavg*1e6'

* Check the outputs and the current in power-down
.meas tran pd_p1 FIND v(p1) AT=1.55u
.meas tran pd_p2 FIND v(p2) AT=1.55u
.meas tran pd_p1e FIND v(p1e) AT=1.55u
.meas tran pd_p2e FIND v(p2e) AT=1.55u
.meas tran pd_stb FIND v(stb) AT=1.55u
.meas tran pd_p1b FIND v(p1b) AT=1.55u
.meas tran pd_p2b FIND v(p2b) AT=1.55u
.meas tran pd_p1eb FIND v(p1eb) AT=1.55u
.meas tran pd_p2eb FIND v(p2eb) AT=1.55u
.meas tran pd_worst_mv PARAM='1000*max(max(max(pd_p1, pd_p2), max(pd_p1e, pd_p2e)), max(pd_stb, max(max(vdd-pd_p1b, vdd-pd_p2b), max(vdd-pd_p1eb, vdd-pd_p2eb))))'
.meas tran iavg_pd AVG i(vdd) FROM=1.45u TO=1.6u
.meas tran pd_supply_na PARAM='-iavg_pd*1e9'

.end
