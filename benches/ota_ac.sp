* OTA gain and loop stability
.options reltol=1e-6 vntol=1e-10 abstol=1e-15

* supply the OTA and the bias on their own sources
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}

* drive references and controls through source impedances
vcmsrc vcmsrc 0 0.6
rvcm vcmsrc vcm 50
vpd pdsrc 0 0
rpd pdsrc pd 1k

* hold the transfer phase
* With P2 held high, the sampled CMFB capacitors sit in parallel with the
* fixed ones, which is the connection that the common-mode loop sees in AC.
vp1 p1src 0 0
rp1 p1src p1 1k
vp1b p1bsrc 0 {vdd}
rp1b p1bsrc p1b 1k
vp2 p2src 0 {vdd}
rp2 p2src p2 1k
vp2b p2bsrc 0 0
rp2b p2bsrc p2b 1k

* bias and amplifier
xbias pd vbp vbpc vbn vbnc vcmi vddb 0 bias
xota gp gn outp outn vcm vbp vbpc vbn vbnc p1 p1b p2 p2b pd vdda 0 ota

* load with the cyclic transfer network
* Kit capacitors stand in for capnet in its cyclic transfer state: Cf across
* the amplifier, Cr and Cx from the summing node to VCM, 60 fF of wiring.
xcfp sp outn cap_cmim w=28.28u l=28.28u
xcfn sn outp cap_cmim w=28.28u l=28.28u
xcrp sp vcm cap_cmim w=20u l=20u
xcrn sn vcm cap_cmim w=20u l=20u
xcxp sp vcm cap_cmim w=28.28u l=28.28u
xcxn sn vcm cap_cmim w=28.28u l=28.28u
xwsp sp 0 cparasitic c=60f
xwsn sn 0 cparasitic c=60f

* load with two comparator inputs a side
xcmp1p outp vcm cap_cmim w=8.16u l=8.16u
xcmp2p outp vcm cap_cmim w=8.16u l=8.16u
xcmp1n outn vcm cap_cmim w=8.16u l=8.16u
xcmp2n outn vcm cap_cmim w=8.16u l=8.16u
xwop outp 0 cparasitic c=100f
xwon outn 0 cparasitic c=100f

* probe the differential loop at the amplifier inputs
vinjp gp sp dc 0 ac 0
vinjn gn sn dc 0 ac 0
iinjp 0 gp dc 0 ac 0
iinjn 0 gn dc 0 ac 0

* probe the common-mode loop
icm 0 xota.cmfb dc 0 ac 0
icmp 0 outp dc 0 ac 0
icmn 0 outn dc 0 ac 0

* close both loops at DC only
* The summing nodes and the CMFB gate node hold charge in the real circuit.
* Each gets its operating point from a servo through 1 GH, which is a short
* at DC and open above a few hertz, so the AC loops see only capacitors.
* The common-mode servo holds OUT_CM - CMFB at VCM - VBP, the charge that
* both CMFB capacitor pairs keep in steady state.
vtarget target 0 0
eservp servp 0 vol='v(vcmi) + 0.5*(v(target) - v(outp) + v(outn))'
eservn servn 0 vol='v(vcmi) - 0.5*(v(target) - v(outp) + v(outn))'
lservp servp sp 1g
lservn servn sn 1g
eservcm servcm 0 vol='0.5*(v(outp) + v(outn)) - v(vcm) + v(vbp)'
lservcm servcm xota.cmfb 1g

.control
set num_threads=1

* measure the amplifier supply
op
let supply_ua = -1e6 * i(vdda)
echo "supply_ua = $&supply_ua"

* sweep the differential output
dc vtarget -0.42 0.42 0.005
let outd = v(outp) - v(outn)
let ind = v(gp) - v(gn)
let gain = deriv(outd) / deriv(ind)
let in04 = abs(outd) le 0.4
let in03 = abs(outd) le 0.3
let g04 = vecmin(gain * in04 + 1e9 * (1 - in04))
let g03 = vecmin(gain * in03 + 1e9 * (1 - in03))
let span = vecmax(outd) - vecmin(outd)
if g04 > 0
  let gain_db = 20 * log10(g04)
  echo "gain_db = $&gain_db"
end
if g03 > 0
  let gain_03_db = 20 * log10(g03)
  echo "gain_03_db = $&gain_03_db"
end
echo "output span $&span V"

* inject voltage in series with the inputs
alter @vinjp[acmag] = 0.5
alter @vinjn[acmag] = 0.5
alter @vinjn[acphase] = 180
ac dec 40 1k 10g
let tv = -(v(sp) - v(sn)) / (v(gp) - v(gn))
let aol = (v(outp) - v(outn)) / (v(gp) - v(gn))
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0

* inject current at the inputs
alter @iinjp[acmag] = 0.5
alter @iinjn[acmag] = 0.5
alter @iinjn[acphase] = 180
ac dec 40 1k 10g
let ix = i(vinjp) - i(vinjn)
let ti = ix / (1 - ix)
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0

* combine both injections into the loop gain
let tloop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tdb = db(tloop)
let tph = 180 / pi * cph(tloop)
let adb = db(ac1.aol)
let fc = 0
let fu = 0
meas ac fc when tdb = 0 fall = 1
meas ac fu when adb = 0 fall = 1
meas ac phc find tph at = fc
if fu > 0
  let ugbw_mhz = fu / 1e6
  echo "ugbw_mhz = $&ugbw_mhz"
end
if fc > 0
  let pm_deg = 180 + phc
  let fc_mhz = fc / 1e6
  echo "pm_deg = $&pm_deg"
  echo "loop crossing $&fc_mhz MHz"
end

* inject current at the CMFB gate node
alter @icm[acmag] = 1
ac dec 40 1k 10g
let zgg = v(xota.cmfb)
let zog = 0.5 * (v(outp) + v(outn))
alter @icm[acmag] = 0

* inject common-mode current at the outputs
alter @icmp[acmag] = 0.5
alter @icmn[acmag] = 0.5
ac dec 40 1k 10g
let zgo = v(xota.cmfb)
let zoo = 0.5 * (v(outp) + v(outn))
alter @icmp[acmag] = 0
alter @icmn[acmag] = 0

* extract the common-mode loop gain
* The two shunt injections give the closed-loop 2x2 impedance matrix of the
* gate node and the output common mode. The CMFB transconductance is its only
* non-reciprocal term, so T = b (b - c) / (a d - b^2), with a = zgg,
* b = zgo, c = zog and d = zoo.
let tcm = zgo * (zgo - ac3.zog) / (ac3.zgg * zoo - zgo * zgo)
let tcmdb = db(tcm)
let tcmph = 180 / pi * cph(tcm)
let fcm = 0
meas ac fcm when tcmdb = 0 fall = 1
meas ac phcm find tcmph at = fcm
if fcm > 0
  let cm_pm_deg = 180 + phcm
  let fcm_mhz = fcm / 1e6
  echo "cm_pm_deg = $&cm_pm_deg"
  echo "common-mode crossing $&fcm_mhz MHz"
end
.endc
.end
