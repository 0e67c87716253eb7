* OTA gain and loop stability in the cyclic transfer state

* tighten the voltage tolerance for the gain derivative
* With the comparators in place, reltol below 1e-4 or abstol below its
* default stops the operating point at some corners. Without them, reltol
* of 1e-4 and 1e-6 give gains within 0.02 dB of each other.
.options reltol=1e-4 vntol=1e-10

* supply the OTA, the bias and the load blocks on their own sources
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}
vddl vddl 0 {vdd}

* drive references, input and controls through source impedances
vcmsrc vcmsrc 0 0.6
rvcm vcmsrc vcm 50
vrefpsrc vrefpsrc 0 0.85
rrefp vrefpsrc vrefp 20
vrefnsrc vrefnsrc 0 0.35
rrefn vrefnsrc vrefn 20
vinpsrc vinpsrc 0 0.6
rinp vinpsrc vinp 500
vinnsrc vinnsrc 0 0.6
rinn vinnsrc vinn 500
vlow low 0 0
vhigh high 0 {vdd}
rpd low pd 1k

* hold the transfer phase
* With P2 held high, the sampled CMFB capacitors sit in parallel with the
* fixed ones, which is the connection that the common-mode loop sees in AC.
rp1 low p1 1k
rp1b high p1b 1k
rp1e low p1e 1k
rp2 high p2 1k
rp2b low p2b 1k
rp2e high p2e 1k
rp2eb low p2eb 1k
rstb low stb 1k
rjff low jff 1k
rjrf low jrf 1k

* hold capnet in a cyclic transfer with d = 0 and no doubling sample
rinx low inx 1k
rinxb high inxb 1k
rsmp low smp 1k
rsmpb high smpb 1k
rdpos low dpos 1k
rdposb high dposb 1k
rdneg low dneg 1k
rdnegb high dnegb 1k
rdzero high dzero 1k
rdzerob low dzerob 1k
rxsmp low xsmp 1k
rxsmpb high xsmpb 1k
rxtop high xtop 1k
rcfas high cfas 1k
rcfax low cfax 1k
rcfbs high cfbs 1k
rcfbsb low cfbsb 1k
rcfbx low cfbx 1k
rcfbxb high cfbxb 1k
rcfrst low cfrst 1k
rcfrstb high cfrstb 1k

* set the committed trim word
.include circuits/trim_word.spice
vt0 t0_level 0 {vdd * trim0}
rt0 t0_level t0 1k
vt1 t1_level 0 {vdd * trim1}
rt1 t1_level t1 1k
vt2 t2_level 0 {vdd * trim2}
rt2 t2_level t2 1k
vt3 t3_level 0 {vdd * trim3}
rt3 t3_level t3 1k
vt4 t4_level 0 {vdd * trim4}
rt4 t4_level t4 1k

* bias and amplifier
* SN feeds the non-inverting input and SP the inverting one, as in the core.
xbias pd vbp vbpc vbn vbnc vcmi vddb 0 bias
xota gp gn outp outn vcm vbp vbpc vbn vbnc p1 p1b p2 p2b pd 0 vdda 0 ota

* load with the feedback network
xcap vinp vinn vrefp vrefn vcm vcmi sp sn outp outn vsp vsn t0 t1 t2 t3 t4 p1e p2
+ inx inxb smp smpb dpos dposb dneg dnegb dzero dzerob xsmp xsmpb xtop cfas cfax cfbs cfbsb
+ cfbx cfbxb cfrst cfrstb vddl 0 capnet

* load with both comparators tracking the outputs
xcmph outp outn vsp vsn vrefp vrefn vcm p1 p1b p2e p2eb stb jff jrf cmph qhb vddl 0 comparator
xcmpl outp outn vsp vsn vrefn vrefp vcm p1 p1b p2e p2eb stb jff jrf cmpl qlb vddl 0 comparator

* add the core wiring between the blocks
xwoutp outp 0 cparasitic c=15f
xwoutn outn 0 cparasitic c=15f
xwvsp vsp 0 cparasitic c=15f
xwvsn vsn 0 cparasitic c=15f
xwqh cmph 0 cparasitic c=15f
xwql cmpl 0 cparasitic c=15f

* probe the differential loop at the amplifier inputs
vinjp gp sn dc 0 ac 0
vinjn gn sp dc 0 ac 0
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
* The common-mode servo holds OUT_CM - CMFB at VCM - CMREF, the charge that
* both CMFB capacitor pairs keep in steady state (CMREF is the gate of the
* OTA's common-mode replica, which the sampled pair charges against VCM).
vtarget target 0 0
eservinp servinp 0 vol='v(vcmi) + 0.5*(v(target) - v(outp) + v(outn))'
eservinn servinn 0 vol='v(vcmi) - 0.5*(v(target) - v(outp) + v(outn))'
lservinp servinp sn 1g
lservinn servinn sp 1g
eservcm servcm 0 vol='0.5*(v(outp) + v(outn)) - v(vcm) + v(xota.cmref)'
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

* read the stack voltages at +0.4 V
* OUTP is then at its top and OUTN at its bottom, so the PMOS pair of the
* positive side and the NMOS pair of the negative side have the least room.
let vsup = v(vdda)
let srcvsd = vsup - v(xota.topp)
let pcasvsd = v(xota.topp) - v(outp)
let ncasvds = v(outn) - v(xota.foldn)
meas dc src_vsd find srcvsd when outd = 0.4
meas dc pcas_vsd find pcasvsd when outd = 0.4
meas dc ncas_vds find ncasvds when outd = 0.4
meas dc fold_v find v(xota.foldn) when outd = 0.4
meas dc cascode_v find v(vbpc) when outd = 0.4

* inject voltage in series with the inputs
alter @vinjp[acmag] = 0.5
alter @vinjn[acmag] = 0.5
alter @vinjn[acphase] = 180
ac dec 40 1k 10g
let tv = -(v(sn) - v(sp)) / (v(gp) - v(gn))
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

* read the feedback factor at 1 MHz
* The loop gain over the loaded gain keeps the amplifier's input
* capacitance in the divider, which the return voltage alone would miss.
let betavec = mag(tloop / ac1.aol)
meas ac feedback_factor find betavec at = 1e6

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
