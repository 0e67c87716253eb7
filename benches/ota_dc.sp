* OTA DC gain with its bias and a capacitive feedback network
.include circuits/bias.spice

* tighten the voltage tolerance for the gain derivative
.options reltol=1e-4 vntol=1e-10

* supply the OTA and the bias on their own sources
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}

* drive the common mode and the controls through source impedances
vcmsrc vcmsrc 0 0.6
rvcm vcmsrc vcm 50
vlow low 0 0
vhigh high 0 {vdd}
rpd low pd 1k
rtie low tie 1k

* hold the transfer phase
rp1 low p1 1k
rp1b high p1b 1k
rp2 high p2 1k
rp2b low p2b 1k

* bias and amplifier
xbias pd vbp vbpc vbn vbnc vcmi vddb 0 bias
xota inp inn outp outn vcm vbp vbpc vbn vbnc p1 p1b p2 p2b pd tie vdda 0 ota

* load with the integrator's capacitors
* Cf from each output back to the input of the same sign gives negative
* feedback, because OUTN falls as INP rises. Cin and Cr sit at the inputs
* and the comparators' sampling capacitors at the outputs.
xcfp inp outn cap_cmim w=28.28u l=28.28u
xcfn inn outp cap_cmim w=28.28u l=28.28u
xcinp inp vcm cap_cmim w=28.28u l=28.28u
xcinn inn vcm cap_cmim w=28.28u l=28.28u
xcop outp vcm cap_cmim w=14.14u l=14.14u
xcon outn vcm cap_cmim w=14.14u l=14.14u

* close both loops at DC only
* The inputs and the CMFB gate node hold charge in the real circuit, so each
* gets its operating point from a servo through 1 GH, a short at DC. The
* common-mode servo holds OUT_CM - CMFB at VCM - CMREF, the charge that both
* CMFB capacitor pairs keep in steady state.
vtarget target 0 0
eservinp servinp 0 vol='v(vcmi) + 0.5*(v(target) - v(outp) + v(outn))'
eservinn servinn 0 vol='v(vcmi) - 0.5*(v(target) - v(outp) + v(outn))'
lservinp servinp inp 1g
lservinn servinn inn 1g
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
let ind = v(inp) - v(inn)
let gain = deriv(outd) / deriv(ind)
let in04 = abs(outd) le 0.4
let in03 = abs(outd) le 0.3
let g04 = vecmin(gain * in04 + 1e9 * (1 - in04))
let g03 = vecmin(gain * in03 + 1e9 * (1 - in03))
let span = vecmax(outd) - vecmin(outd)
echo "output span $&span V"
if g04 > 0
  let gain_db = 20 * log10(g04)
  echo "gain_db = $&gain_db"
end
if g03 > 0
  let gain_03_db = 20 * log10(g03)
  echo "gain_03_db = $&gain_03_db"
end
.endc
.end
