* comparator threshold testbench

.param tclk=200n tseg=10u span=24m vdiff=0.2
.param center_zero=0 center_ref=62.5m center_ff={-vdiff/2}
.param vhalf={vdd/2}

* Feed the supplies
vdd vdd 0 {vdd}
vss vss 0 0

* Drive the common mode and the references through a buffer impedance
vvcm vcms 0 0.6
rvcm vcms vcm 200
vrefp refps 0 0.85
rrefp refps refp 200
vrefn refns 0 0.35
rrefn refns refn 200

* Hold the input stand-in at a fixed difference for the feed-forward segment
vvip vips 0 {0.6+vdiff/2}
rvip vips vip 1k
vvin vins 0 {0.6-vdiff/2}
rvin vins vin 1k

* Ramp the OTA output stand-in slowly, once a segment (zero, reference, feed-forward)
* Every jump to the next ramp falls inside P1, while the sampling capacitors sit on VCM.
voutp outps 0 PWL(0 {0.6+(center_zero-span)/2} 10n {0.6+(center_zero-span)/2}
+ {tseg} {0.6+(center_zero+span)/2} {tseg+10n} {0.6+(center_ref-span)/2}
+ {2*tseg} {0.6+(center_ref+span)/2} {2*tseg+10n} {0.6+(center_ff-span)/2}
+ {3*tseg} {0.6+(center_ff+span)/2})
routp outps outp 1k
voutn outns 0 PWL(0 {0.6-(center_zero-span)/2} 10n {0.6-(center_zero-span)/2}
+ {tseg} {0.6-(center_zero+span)/2} {tseg+10n} {0.6-(center_ref-span)/2}
+ {2*tseg} {0.6-(center_ref+span)/2} {2*tseg+10n} {0.6-(center_ff-span)/2}
+ {3*tseg} {0.6-(center_ff+span)/2})
routn outns outn 1k

* Drive the clkgen phases with 1 ns edges through 100 ohm
vp1 p1s 0 PULSE(0 {vdd} 4n 1n 1n 91n {tclk})
rp1 p1s p1 100
vp1b p1bs 0 PULSE({vdd} 0 4n 1n 1n 91n {tclk})
rp1b p1bs p1b 100
vp2e p2es 0 PULSE(0 {vdd} 104n 1n 1n 89n {tclk})
rp2e p2es p2e 100
vp2eb p2ebs 0 PULSE({vdd} 0 104n 1n 1n 89n {tclk})
rp2eb p2ebs p2eb 100
* The strobe rises 13 ns after P1 rises and falls 13 ns after P1 falls, as clkgen gives it at tt
vstb stbs 0 PULSE(0 {vdd} 17n 0.5n 0.5n 92n {tclk})
rstb stbs stb 100

* Drive the swdrv mode levels, high inside P1 of their own segment
* JRF is the sum of two trains, so it stops when the second, inverted train starts.
vjrf1 jrfs1 0 PULSE(0 {vdd} {tseg+6n} 1n 1n 88n {tclk})
vjrf2 jrfs jrfs1 PULSE(0 {-vdd} {2*tseg+6n} 1n 1n 88n {tclk})
rjrf jrfs jrf 100
vjff jffs 0 PULSE(0 {vdd} {2*tseg+6n} 1n 1n 88n {tclk})
rjff jffs jff 100

x1 outp outn vip vin refp refn vcm p1 p1b p2e p2eb stb jff jrf q qb vdd vss comparator

* Load Q and QB with 20 fF, a stand-in for the swdrv gates and the bridge
xlq q vss cap_cmim w=3.63u l=3.63u
xlqb qb vss cap_cmim w=3.63u l=3.63u

* Hold reltol at 1e-5, because at the default the integration error of the
* regeneration reads as several millivolts of false offset.
.option chgtol=1e-15 reltol=1e-5
.tran 2n {3*tseg}

* Find the first rising decision of each segment, after its first decision on its own ramp
.meas tran flip_zero WHEN v(q)=vhalf RISE=1 TD=260n
.meas tran flip_ref WHEN v(q)=vhalf RISE=1 TD={tseg+260n}
.meas tran flip_ff WHEN v(q)=vhalf RISE=1 TD={2*tseg+260n}

* Take each threshold from the ramp at the P2E edge that set the flip, less half a step
.meas tran thr_zero_mv PARAM='1000*((center_zero-span)+2*span*((floor(flip_zero/tclk)*tclk-6n)-10n)/(tseg-10n)-span*tclk/(tseg-10n))'
.meas tran thr_ref_mv PARAM='1000*((center_ref-span)+2*span*((floor(flip_ref/tclk)*tclk-6n)-tseg-10n)/(tseg-10n)-span*tclk/(tseg-10n))'
.meas tran thr_ff_mv PARAM='1000*((center_ff-span)+2*span*((floor(flip_ff/tclk)*tclk-6n)-2*tseg-10n)/(tseg-10n)-span*tclk/(tseg-10n))'
.meas tran ff_gain PARAM='(thr_zero_mv-thr_ff_mv)/(1000*vdiff)'

* Time the decision at the first strobe of the reference segment, where Q falls
.meas tran tstb_rise WHEN v(stb)=vhalf RISE=1 TD={tseg+10n}
.meas tran tq_fall WHEN v(q)=vhalf FALL=1 TD={tseg+10n}
.meas tran q_delay_ns PARAM='(tq_fall-tstb_rise)*1e9'

* Average the supply current over the whole run
.meas tran iavg AVG i(vdd) FROM=200n TO={3*tseg}
.meas tran supply_ua PARAM='-iavg*1e6'

.end
