* Folded-cascode OTA
.subckt ota INP INN OUTP OUTN VCM VBP VBPC VBN VBNC P1 P1B P2 P2B PD VDD VSS

* tail and input pair
* The tail is wide so that it stays saturated with about 0.2 V at ss_cold.
xtail tail VBP VDD VDD sg13_lv_pmos w=120u l=0.5u ng=12
xinp foldn INP tail tail sg13_lv_pmos w=40u l=0.3u ng=8
xinn foldp INN tail tail sg13_lv_pmos w=40u l=0.3u ng=8

* folding sinks
xsinkp foldp VBN VSS VSS sg13_lv_nmos w=48u l=1u ng=6
xsinkn foldn VBN VSS VSS sg13_lv_nmos w=48u l=1u ng=6

* boosted NMOS cascodes
* The lv NMOS keeps an intrinsic gain near 20 even at long L, so each
* cascode is regulated by a one-transistor booster. The booster sets the
* folding node at its own Vgs (about 0.25 V), which replaces VBNC.
xncasp OUTP boostp foldp VSS sg13_lv_nmos w=12u l=0.6u ng=2
xncasn OUTN boostn foldn VSS sg13_lv_nmos w=12u l=0.6u ng=2
xboostp boostp foldp VSS VSS sg13_lv_nmos w=2u l=1u ng=1
xboostn boostn foldn VSS VSS sg13_lv_nmos w=2u l=1u ng=1
xbloadp boostp VBP VDD VDD sg13_lv_pmos w=1.8u l=0.5u ng=1
xbloadn boostn VBP VDD VDD sg13_lv_pmos w=1.8u l=0.5u ng=1

* PMOS load sources and cascodes
* The sources run at the current density of the VBP reference, so the
* CMFB node settles at V(VBP) when the outputs sit at VCM.
xsrcp topp cmfb VDD VDD sg13_lv_pmos w=64u l=1u ng=8
xsrcn topn cmfb VDD VDD sg13_lv_pmos w=64u l=1u ng=8
xpcasp OUTP VBPC topp VDD sg13_lv_pmos w=64u l=0.6u ng=8
xpcasn OUTN VBPC topn VDD sg13_lv_pmos w=64u l=0.6u ng=8

* fixed CMFB capacitors
xccp OUTP cmfb cap_cmim w=8u l=8u
xccn OUTN cmfb cap_cmim w=8u l=8u

* switched CMFB capacitors
* P1 charges them to VCM - VBP and P2 puts them across the fixed pair.
xcsp sampp sambp cap_cmim w=8u l=8u
xcsn sampn sambn cap_cmim w=8u l=8u
xs1p sampp P1 VCM VSS sg13_lv_nmos w=1u l=0.13u ng=1
xs1n sampn P1 VCM VSS sg13_lv_nmos w=1u l=0.13u ng=1
xs2p sambp P1 VBP VSS sg13_lv_nmos w=1u l=0.13u ng=1
xs2n sambn P1 VBP VSS sg13_lv_nmos w=1u l=0.13u ng=1
xs4p sambp P2 cmfb VSS sg13_lv_nmos w=1u l=0.13u ng=1
xs4n sambn P2 cmfb VSS sg13_lv_nmos w=1u l=0.13u ng=1

* output-side transmission gates
xs3p sampp P2 OUTP VSS sg13_lv_nmos w=1u l=0.13u ng=1
xs3n sampn P2 OUTN VSS sg13_lv_nmos w=1u l=0.13u ng=1
xs3pp sampp P2B OUTP VDD sg13_lv_pmos w=2u l=0.13u ng=1
xs3pn sampn P2B OUTN VDD sg13_lv_pmos w=2u l=0.13u ng=1

* power-down clamps
* In power-down the bias lines cut every branch. The outputs and the CMFB
* node are parked at VCM so that the fixed capacitors start near their
* working charge on release.
xpdp OUTP PD VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xpdn OUTN PD VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xpdc cmfb PD VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends ota
