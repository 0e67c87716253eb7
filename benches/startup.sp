* Bias start-up and power-down release
.options chgtol=1e-15

* ramp both supplies from zero
vddb vddb 0 pwl(0 0 1u {vdd})
vdda vdda 0 pwl(0 0 1u {vdd})

* drive power-down through a source impedance
* PD is low through the ramp, high from 6 us to 16 us and released at 16 us.
vpd pdsrc 0 pwl(0 0 6u 0 6.002u {vdd} 16u {vdd} 16.002u 0)
rpd pdsrc pd 1k

* hold the OTA in its transfer phase
vcmsrc vcmsrc 0 0.6
rvcm vcmsrc vcm 50
vp1 p1 0 0
vp1b p1bsrc 0 pwl(0 0 1u {vdd})
rp1b p1bsrc p1b 1k
vp2 p2src 0 pwl(0 0 1u {vdd})
rp2 p2src p2 1k
vp2b p2b 0 0

* bias with the OTA as its load
xbias pd vbp vbpc vbn vbnc vcmi vddb 0 bias
xota inp inn outp outn vcm vbp vbpc vbn vbnc p1 p1b p2 p2b pd 0 vdda 0 ota
rinp vcmi inp 1k
rinn vcmi inn 1k
xcfp inp outn cap_cmim w=28.28u l=28.28u
xcfn inn outp cap_cmim w=28.28u l=28.28u
xcop outp vcm cap_cmim w=14.14u l=14.14u
xcon outn vcm cap_cmim w=14.14u l=14.14u

* clock a second bias and OTA on steady supplies
* This copy gets its own PD, VCM and supply, so the bias figures above see
* exactly the first copy. Its phases are those of the macro (1 ns edges, 5 ns
* and 7 ns of non-overlap), held low while PD is high as clkgen does.
vddc vddc 0 {vdd}
vpdc pdcsrc 0 pwl(0 0 6u 0 6.002u {vdd} 16u {vdd} 16.002u 0)
rpdc pdcsrc pd_clk 1k
vcmcsrc vcmcsrc 0 0.6
rvcmc vcmcsrc vcm_clk 50
vclk1 clk1 0 pulse(0 1 3n 1n 1n 92n 200n)
vclk2 clk2 0 pulse(0 1 103n 1n 1n 92n 200n)
vrun run 0 pwl(0 1 6u 1 6.001u 0 16u 0 16.001u 1)
ep1 p1csrc 0 vol='{vdd} * v(clk1) * v(run)'
ep1b p1bcsrc 0 vol='{vdd} * (1 - v(clk1) * v(run))'
ep2 p2csrc 0 vol='{vdd} * v(clk2) * v(run)'
ep2b p2bcsrc 0 vol='{vdd} * (1 - v(clk2) * v(run))'
rp1c p1csrc p1c 200
rp1bc p1bcsrc p1bc 200
rp2c p2csrc p2c 200
rp2bc p2bcsrc p2bc 200

* tie the CMFB node as the controller does
* TIE is high for 5 clocks after the controller's reset, clamped high in power-down,
* and falls at the fifth clock edge after the switched rail is up (about 0.1 us after
* release).
vtie tiesrc 0 pwl(0 {vdd} 1u {vdd} 1.002u 0 6u 0 6.002u {vdd} 17u {vdd} 17.002u 0)
rtie tiesrc tie_clk 1k

* load the clocked copy like the first
xbiasc pd_clk vbp_clk vbpc_clk vbn_clk vbnc_clk vcmi_clk vddc 0 bias
xotac inp_clk inn_clk outp_clk outn_clk vcm_clk vbp_clk vbpc_clk vbn_clk vbnc_clk p1c p1bc p2c p2bc pd_clk tie_clk vddc 0 ota
rinpc vcmi_clk inp_clk 1k
rinnc vcmi_clk inn_clk 1k
xcfpc inp_clk outn_clk cap_cmim w=28.28u l=28.28u
xcfnc inn_clk outp_clk cap_cmim w=28.28u l=28.28u
xcopc outp_clk vcm_clk cap_cmim w=14.14u l=14.14u
xconc outn_clk vcm_clk cap_cmim w=14.14u l=14.14u

.control
set num_threads=1
tran 2n 26u uic

* take the settled currents
let ibias = -i(vddb)
let iota = -i(vdda)
meas tran ramp_final avg ibias from=5.5u to=6u
meas tran pd_final avg ibias from=25.5u to=26u
meas tran ipd avg ibias from=15.5u to=16u
meas tran ipd_ota avg iota from=15.5u to=16u

* find the last time outside the 1% band in each window
* A time from vecmax, not a crossing measure: a window that starts inside its band has no crossing,
* and a failed measure would void the run.
let inramp = (time gt 1u) * (time lt 6u)
let inpd = time gt 16u
let err_ramp = inramp * abs(ibias - ramp_final) / ramp_final
let err_pd = inpd * abs(ibias - pd_final) / pd_final
let t_ramp = vecmax((err_ramp ge 0.01) * time)
let t_pd = vecmax((err_pd ge 0.01) * time)
meas tran err_ramp_end find err_ramp at=5.99u
meas tran err_pd_end find err_pd at=25.99u

* A bias that stays near zero current, or settles elsewhere after release than after the ramp,
* has not started, and gets no figure.
let started = (ramp_final gt 1u) * (pd_final gt 1u) * (abs(ramp_final - pd_final) lt 0.1 * pd_final)

* report
let ibias_ua = 1e6 * pd_final
let pd_ua = 1e6 * ipd
let pd_ota_ua = 1e6 * ipd_ota
echo "ibias_ua = $&ibias_ua"
echo "pd_ua = $&pd_ua"
echo "pd_ota_ua = $&pd_ota_ua"
* A bias inside its band all through the window settled when the window opened.
* A bias outside it at the window's end has not settled, and gets no figure.
if t_ramp < 1u
  let t_ramp = 1u
end
if t_pd < 16u
  let t_pd = 16u
end
let settle_ramp_us = (t_ramp - 1u) * 1e6
let settle_pd_us = (t_pd - 16u) * 1e6
if started & (err_ramp_end < 0.01)
  echo "settle_ramp_us = $&settle_ramp_us"
end
if started & (err_pd_end < 0.01)
  echo "settle_pd_us = $&settle_pd_us"
end
if started & (err_ramp_end < 0.01) & (err_pd_end < 0.01)
  let settle_us = settle_ramp_us
  if settle_pd_us > settle_ramp_us
    let settle_us = settle_pd_us
  end
  echo "settle_us = $&settle_us"
end
* find the last exit of the clocked common mode from its 5 mV band
* The figure is printed only if the common mode ends inside the band.
let cmerr = abs(0.5 * (v(outp_clk) + v(outn_clk)) - v(vcm_clk))
let inrun = time gt 16u
let cmerr_run = inrun * cmerr
let inend = time gt 25u
let cm_end = vecmax(inend * cmerr)
let cmdev = 0.5 * (v(outp_clk) + v(outn_clk)) - v(vcm_clk)
meas tran cm_offset avg cmdev from=25u to=26u
let t_cm = vecmax((cmerr_run ge 0.005) * time)
let cm_offset_mv = 1e3 * cm_offset
let cm_end_mv = 1e3 * cm_end
echo "cm_offset_mv = $&cm_offset_mv"
echo "cm_end_mv = $&cm_end_mv"
if t_cm < 16u
  let t_cm = 16u
end
if cm_end < 0.005
  let cm_settle_us = (t_cm - 16u) * 1e6
  echo "cm_settle_us = $&cm_settle_us"
end

* restart from an operating point with PD low
* The ramped copy has no supply at time zero and stays off in this run.
tran 2n 6u
let cmerr2 = abs(0.5 * (v(outp_clk) + v(outn_clk)) - v(vcm_clk))
let cm_start_end = vecmax((time gt 5u) * cmerr2)
let cm_op = cmerr2[0]
let t_cm2 = vecmax((cmerr2 ge 0.005) * time)
let cm_op_mv = 1e3 * cm_op
echo "cm_op_mv = $&cm_op_mv"
if cm_start_end < 0.005
  let cm_start_us = t_cm2 * 1e6
  echo "cm_start_us = $&cm_start_us"
end
.endc
.end
