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
xota inp inn outp outn vcm vbp vbpc vbn vbnc p1 p1b p2 p2b pd vdda 0 ota
rinp vcmi inp 1k
rinn vcmi inn 1k
xcfp inp outn cap_cmim w=28.28u l=28.28u
xcfn inn outp cap_cmim w=28.28u l=28.28u
xcop outp vcm cap_cmim w=14.14u l=14.14u
xcon outn vcm cap_cmim w=14.14u l=14.14u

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

* find the last exit from the 1% band in each window
let inramp = (time gt 0.9u) * (time lt 6u)
let inpd = time gt 16u
let err_ramp = inramp * abs(ibias - ramp_final) / ramp_final
let err_pd = inpd * abs(ibias - pd_final) / pd_final
let t_ramp = 0
let t_pd = 0
meas tran t_ramp when err_ramp = 0.01 cross = last
meas tran t_pd when err_pd = 0.01 cross = last

* report
let ibias_ua = 1e6 * pd_final
let pd_ua = 1e6 * ipd
let pd_ota_ua = 1e6 * ipd_ota
echo "ibias_ua = $&ibias_ua"
echo "pd_ua = $&pd_ua"
echo "pd_ota_ua = $&pd_ota_ua"
if t_ramp > 0.9u
  let settle_ramp_us = (t_ramp - 0.9u) * 1e6
  echo "settle_ramp_us = $&settle_ramp_us"
end
if t_pd > 16u
  let settle_pd_us = (t_pd - 16u) * 1e6
  echo "settle_pd_us = $&settle_pd_us"
end
if (t_ramp > 0.9u) & (t_pd > 16u)
  let settle_us = vecmax(settle_ramp_us) 
  if settle_pd_us > settle_ramp_us
    let settle_us = settle_pd_us
  end
  echo "settle_us = $&settle_us"
end
.endc
.end
