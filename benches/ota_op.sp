* OTA operating point and load current

* tighten the voltage tolerance as in the gain benches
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
xcfp inp outn cap_cmim w=28.28u l=28.28u
xcfn inn outp cap_cmim w=28.28u l=28.28u
xcinp inp vcm cap_cmim w=28.28u l=28.28u
xcinn inn vcm cap_cmim w=28.28u l=28.28u

* close both loops at DC only
* The differential servo holds the outputs together, so each side carries the
* load current that its own sink, input device and load source leave it. The
* common-mode servo holds OUT_CM - CMFB at VCM - CMREF, as the CMFB capacitors do.
eservinp servinp 0 vol='v(vcmi) + 0.5*(v(outn) - v(outp))'
eservinn servinn 0 vol='v(vcmi) - 0.5*(v(outn) - v(outp))'
lservinp servinp inp 1g
lservinn servinn inn 1g
eservcm servcm 0 vol='0.5*(v(outp) + v(outn)) - v(vcm) + v(xota.cmref)'
lservcm servcm xota.cmfb 1g

.control
set num_threads=1
op

* read the branch currents
* The extracted OTA keeps the schematic's instance names (layout/fold.py), so
* the NMOS cascode's drain current is the load current of its side.
let load_p_ua = 1e6 * abs(@n.xota.xncasp.nsg13_lv_nmos[ids])
let load_n_ua = 1e6 * abs(@n.xota.xncasn.nsg13_lv_nmos[ids])
let sink_p_ua = 1e6 * abs(@n.xota.xsinkp.nsg13_lv_nmos[ids])
let sink_n_ua = 1e6 * abs(@n.xota.xsinkn.nsg13_lv_nmos[ids])
let tail_ua = 1e6 * abs(@n.xota.xtail.nsg13_lv_pmos[ids])
let reference_ua = 1e6 * abs(@n.xbias.xmvbn.nsg13_lv_nmos[ids])
let supply_ua = -1e6 * i(vdda)
let offset_mv = 1e3 * (v(inp) - v(inn))

* estimate the noise factor from the transconductances
* Each sink and load source adds its thermal noise in proportion to its gm over
* the input device's; the cascodes add little.
let gm_in_ms = 1e3 * @n.xota.xinp.nsg13_lv_pmos[gm]
let gm_sink_ms = 1e3 * @n.xota.xsinkp.nsg13_lv_nmos[gm]
let gm_load_ms = 1e3 * @n.xota.xsrcp.nsg13_lv_pmos[gm]
let noise_factor = 1 + (gm_sink_ms + gm_load_ms) / gm_in_ms

echo "load_p_ua = $&load_p_ua"
echo "load_n_ua = $&load_n_ua"
echo "sink_p_ua = $&sink_p_ua"
echo "sink_n_ua = $&sink_n_ua"
echo "tail_ua = $&tail_ua"
echo "reference_ua = $&reference_ua"
echo "supply_ua = $&supply_ua"
echo "offset_mv = $&offset_mv"
echo "gm_in_ms = $&gm_in_ms"
echo "gm_sink_ms = $&gm_sink_ms"
echo "gm_load_ms = $&gm_load_ms"
echo "noise_factor = $&noise_factor"
.endc
.end
