* Integrator capacitor network

.subckt capnet VINP VINN VREFP VREFN VCM VCMI SP SN OUTP OUTN VSP VSN T0 T1 T2 T3 T4 P1E P2
+ INX INXB SMP SMPB DPOS DPOSB DNEG DNEGB DZERO DZEROB XSMP XSMPB XTOP CFAS CFAX CFBS CFBSB
+ CFBX CFBXB CFRST CFRSTB VDD VSS

* Chop the input
* Every PMOS n-well in this cell is on VDD. A well tied to one side of a gate is
* forward-biased while the gate is off and the other side sits higher, which loads
* the outputs and inputs at 105 C. The width makes up for the body effect, because
* a mid-rail gate passes only about 5 uS per micron at ss_cold (0.55 V).
xminsp VINP INXB VSP VSS sg13_lv_nmos w=40u l=0.13u ng=10 $ 4.6 kohm worst at ss_cold
xmipsp VINP INX VSP VDD sg13_lv_pmos w=40u l=0.13u ng=10
xminsn VINN INXB VSN VSS sg13_lv_nmos w=40u l=0.13u ng=10
xmipsn VINN INX VSN VDD sg13_lv_pmos w=40u l=0.13u ng=10
xmixsp VINN INX VSP VSS sg13_lv_nmos w=40u l=0.13u ng=10
xmpxsp VINN INXB VSP VDD sg13_lv_pmos w=40u l=0.13u ng=10
xmixsn VINP INX VSN VSS sg13_lv_nmos w=40u l=0.13u ng=10
xmpxsn VINP INXB VSN VDD sg13_lv_pmos w=40u l=0.13u ng=10

* Share the Cin and Cr top plates
* The top-plate switches are kept small, because the part of their channel charge that stays on
* a plate depends on the impedance behind the bottom plate and so differs between the sides.
xmtvp TOPP P1E VCMI VSS sg13_lv_nmos w=2u l=0.13u ng=1
xmtsp TOPP P2 SP VSS sg13_lv_nmos w=3u l=0.13u ng=1
xmtvn TOPN P1E VCMI VSS sg13_lv_nmos w=2u l=0.13u ng=1
xmtsn TOPN P2 SN VSS sg13_lv_nmos w=3u l=0.13u ng=1

* Sample the input on Cin
xcinp TOPP CINBP cap_cmim w=19.945u l=19.945u
xcinn TOPN CINBN cap_cmim w=19.945u l=19.945u
xmsnp VSP SMP CINBP VSS sg13_lv_nmos w=40u l=0.13u ng=10
xmspp VSP SMPB CINBP VDD sg13_lv_pmos w=40u l=0.13u ng=10
xmcnp VCM SMPB CINBP VSS sg13_lv_nmos w=16u l=0.13u ng=4
xmcpp VCM SMP CINBP VDD sg13_lv_pmos w=16u l=0.13u ng=4
xmsnn VSN SMP CINBN VSS sg13_lv_nmos w=40u l=0.13u ng=10
xmspn VSN SMPB CINBN VDD sg13_lv_pmos w=40u l=0.13u ng=10
xmcnn VCM SMPB CINBN VSS sg13_lv_nmos w=16u l=0.13u ng=4
xmcpn VCM SMP CINBN VDD sg13_lv_pmos w=16u l=0.13u ng=4

* Switch Cr between VCM and the references
* The reference gates keep their n-wells on VDD, because VREFN would forward-bias a well
* tied to it while the plate sits on VREFP.
xcrp TOPP CRBP cap_cmim w=19.945u l=19.945u
xcrn TOPN CRBN cap_cmim w=19.945u l=19.945u
xmrpnp VREFP DPOS CRBP VSS sg13_lv_nmos w=2u l=0.13u ng=1 $ PMOS carries 0.85 V
xmrppp VREFP DPOSB CRBP VDD sg13_lv_pmos w=8u l=0.13u ng=2
xmrnnp VREFN DNEG CRBP VSS sg13_lv_nmos w=8u l=0.13u ng=2 $ NMOS carries 0.35 V
xmrnpp VREFN DNEGB CRBP VDD sg13_lv_pmos w=2u l=0.13u ng=1
xmrznp VCM DZERO CRBP VSS sg13_lv_nmos w=16u l=0.13u ng=4
xmrzpp VCM DZEROB CRBP VDD sg13_lv_pmos w=16u l=0.13u ng=4
xmrpnn VREFN DPOS CRBN VSS sg13_lv_nmos w=8u l=0.13u ng=2
xmrppn VREFN DPOSB CRBN VDD sg13_lv_pmos w=2u l=0.13u ng=1
xmrnnn VREFP DNEG CRBN VSS sg13_lv_nmos w=2u l=0.13u ng=1
xmrnpn VREFP DNEGB CRBN VDD sg13_lv_pmos w=8u l=0.13u ng=2
xmrznn VCM DZERO CRBN VSS sg13_lv_nmos w=16u l=0.13u ng=4
xmrzpn VCM DZEROB CRBN VDD sg13_lv_pmos w=16u l=0.13u ng=4

* Place Cf, two units a side
xcfp1 CFAP CFBP cap_cmim w=19.945u l=19.945u
xcfp2 CFAP CFBP cap_cmim w=19.945u l=19.945u
xcfn1 CFAN CFBN cap_cmim w=19.945u l=19.945u
xcfn2 CFAN CFBN cap_cmim w=19.945u l=19.945u

* Connect Cf to the summing nodes
xmfasp CFAP CFAS SP VSS sg13_lv_nmos w=10u l=0.13u ng=2 $ 0.5 kohm at ss_cold
xmfaxp CFAP CFAX SN VSS sg13_lv_nmos w=10u l=0.13u ng=2
xmfasn CFAN CFAS SN VSS sg13_lv_nmos w=10u l=0.13u ng=2
xmfaxn CFAN CFAX SP VSS sg13_lv_nmos w=10u l=0.13u ng=2

* Connect Cf to the outputs
* These gates sit inside the OTA loop. They are kept at 30 um, because at 60 um their
* junction load cost 10% of UGBW at tt, more than their resistance costs at ss_cold.
xmfbsnp OUTP CFBS CFBP VSS sg13_lv_nmos w=30u l=0.13u ng=6 $ 2.5 kohm at VCM, 6.2 kohm worst at ss_cold
xmfbspp OUTP CFBSB CFBP VDD sg13_lv_pmos w=30u l=0.13u ng=6
xmfbxnp OUTN CFBX CFBP VSS sg13_lv_nmos w=30u l=0.13u ng=6
xmfbxpp OUTN CFBXB CFBP VDD sg13_lv_pmos w=30u l=0.13u ng=6
xmfbsnn OUTN CFBS CFBN VSS sg13_lv_nmos w=30u l=0.13u ng=6
xmfbspn OUTN CFBSB CFBN VDD sg13_lv_pmos w=30u l=0.13u ng=6
xmfbxnn OUTP CFBX CFBN VSS sg13_lv_nmos w=30u l=0.13u ng=6
xmfbxpn OUTP CFBXB CFBN VDD sg13_lv_pmos w=30u l=0.13u ng=6

* Reset Cf
xmrstp SP CFRST VCMI VSS sg13_lv_nmos w=2u l=0.13u ng=1
xmrstn SN CFRST VCMI VSS sg13_lv_nmos w=2u l=0.13u ng=1
xmrsto OUTP CFRST OUTN VSS sg13_lv_nmos w=8u l=0.13u ng=2
xmrstq OUTP CFRSTB OUTN VDD sg13_lv_pmos w=8u l=0.13u ng=2

* Place Cx, two shortened units a side
* Each half is 19.2 fF below a unit, so that Cx plus the 38.4 fF trim bit equals Cf.
xcxp1 CXTP CXBP cap_cmim w=19.945u l=19.305u
xcxp2 CXTP CXBP cap_cmim w=19.945u l=19.305u
xcxn1 CXTN CXBN cap_cmim w=19.945u l=19.305u
xcxn2 CXTN CXBN cap_cmim w=19.945u l=19.305u

* Switch the Cx top plates
xmxvp CXTP P1E VCMI VSS sg13_lv_nmos w=2u l=0.13u ng=1
xmxsp CXTP XTOP SP VSS sg13_lv_nmos w=3u l=0.13u ng=1
xmxvn CXTN P1E VCMI VSS sg13_lv_nmos w=2u l=0.13u ng=1
xmxsn CXTN XTOP SN VSS sg13_lv_nmos w=3u l=0.13u ng=1

* Switch the Cx bottom plates
xmxonp OUTP XSMP CXBP VSS sg13_lv_nmos w=32u l=0.13u ng=8 $ with the top switch, 9 tau in P1 at ss_cold
xmxopp OUTP XSMPB CXBP VDD sg13_lv_pmos w=32u l=0.13u ng=8
xmxcnp VCM XSMPB CXBP VSS sg13_lv_nmos w=24u l=0.13u ng=6
xmxcpp VCM XSMP CXBP VDD sg13_lv_pmos w=24u l=0.13u ng=6
xmxonn OUTN XSMP CXBN VSS sg13_lv_nmos w=32u l=0.13u ng=8
xmxopn OUTN XSMPB CXBN VDD sg13_lv_pmos w=32u l=0.13u ng=8
xmxcnn VCM XSMPB CXBN VSS sg13_lv_nmos w=24u l=0.13u ng=6
xmxcpn VCM XSMP CXBN VDD sg13_lv_pmos w=24u l=0.13u ng=6

* Trim Cx by 2.4 to 38.4 fF
* A trim capacitor that is off floats on its top plate. A weak PMOS keeper parks that plate
* near VCMI, and the charge it passes goes to VCMI, not to the summing node.
xct0p TRP0 CXBP cap_cmim w=1.215u l=1.215u
xct1p TRP1 CXBP cap_cmim w=1.735u l=1.735u
xct2p TRP2 CXBP cap_cmim w=2.475u l=2.475u
xct3p TRP3 CXBP cap_cmim w=3.525u l=3.525u
xct4p TRP4 CXBP cap_cmim w=5.005u l=5.005u
xct0n TRN0 CXBN cap_cmim w=1.215u l=1.215u
xct1n TRN1 CXBN cap_cmim w=1.735u l=1.735u
xct2n TRN2 CXBN cap_cmim w=2.475u l=2.475u
xct3n TRN3 CXBN cap_cmim w=3.525u l=3.525u
xct4n TRN4 CXBN cap_cmim w=5.005u l=5.005u
xmt0p TRP0 T0 CXTP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmt1p TRP1 T1 CXTP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmt2p TRP2 T2 CXTP VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmt3p TRP3 T3 CXTP VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmt4p TRP4 T4 CXTP VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmt0n TRN0 T0 CXTN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmt1n TRN1 T1 CXTN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmt2n TRN2 T2 CXTN VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmt3n TRN3 T3 CXTN VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmt4n TRN4 T4 CXTN VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmk0p TRP0 T0 VCMI VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xmk1p TRP1 T1 VCMI VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xmk2p TRP2 T2 VCMI VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xmk3p TRP3 T3 VCMI VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xmk4p TRP4 T4 VCMI VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xmk0n TRN0 T0 VCMI VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xmk1n TRN1 T1 VCMI VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xmk2n TRN2 T2 VCMI VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xmk3n TRN3 T3 VCMI VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xmk4n TRN4 T4 VCMI VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* Add bottom-plate and wire loads
* Estimates: 6 fF of Metal5 bottom plate to substrate per unit, 2 fF per top-plate node,
* 20 fF of routing on each summing node and on VSP and VSN, 30 fF on each OTA output.
xpcinp CINBP VSS cparasitic c=6f
xpcinn CINBN VSS cparasitic c=6f
xpcrp CRBP VSS cparasitic c=6f
xpcrn CRBN VSS cparasitic c=6f
xpcfbp CFBP VSS cparasitic c=12f
xpcfbn CFBN VSS cparasitic c=12f
xpcxbp CXBP VSS cparasitic c=13f
xpcxbn CXBN VSS cparasitic c=13f
xptopp TOPP VSS cparasitic c=4f
xptopn TOPN VSS cparasitic c=4f
xpcfap CFAP VSS cparasitic c=4f
xpcfan CFAN VSS cparasitic c=4f
xpcxtp CXTP VSS cparasitic c=4f
xpcxtn CXTN VSS cparasitic c=4f
xpsp SP VSS cparasitic c=20f
xpsn SN VSS cparasitic c=20f
xpvsp VSP VSS cparasitic c=20f
xpvsn VSN VSS cparasitic c=20f
xpoutp OUTP VSS cparasitic c=30f
xpoutn OUTN VSS cparasitic c=30f

.ends capnet
