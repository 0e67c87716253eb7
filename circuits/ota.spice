* Folded-cascode OTA
.subckt ota INP INN OUTP OUTN VCM VBP VBPC VBN VBNC P1 P1B P2 P2B PD TIE VDD VSS

* tail and input pair
* The tail is wide so that it stays saturated with about 0.2 V at ss_cold.
* Its 25 times VBP's current keeps the unity-gain frequency above 75 MHz at ss_hot.
xtail tail VBP VDD VDD sg13_lv_pmos w=150u l=0.5u ng=15
xinp foldn INP tail tail sg13_lv_pmos w=40u l=0.3u ng=8
xinn foldp INN tail tail sg13_lv_pmos w=40u l=0.3u ng=8

* folding sinks
* Each sink carries half the tail current plus only 5 to 11 uA for the load.
* The small load current keeps the PMOS sources and cascodes in weak inversion,
* where both fit in the 0.28 V left above a 0.8 V output at 1.08 V, and it
* raises their output resistance.
xsinkp foldp VBN VSS VSS sg13_lv_nmos w=44u l=1u ng=6
xsinkn foldn VBN VSS VSS sg13_lv_nmos w=44u l=1u ng=6

* boosted NMOS cascodes
* The lv NMOS keeps an intrinsic gain near 20 even at long L, so each
* cascode is regulated by a one-transistor booster. The booster sets the
* folding node at its own Vgs, which replaces VBNC. That is 0.22 to 0.34 V
* over corners, close to the VBN diode's own voltage, so the sinks mirror
* their reference at nearly equal Vds. A booster of twice the width held the
* node 33 to 50 mV lower, and the sinks then lost enough current to starve
* the loads (1 uA at ff_hot).
xncasp OUTP boostp foldp VSS sg13_lv_nmos w=12u l=0.6u ng=2
xncasn OUTN boostn foldn VSS sg13_lv_nmos w=12u l=0.6u ng=2
xboostp boostp foldp VSS VSS sg13_lv_nmos w=2u l=1u ng=1
xboostn boostn foldn VSS VSS sg13_lv_nmos w=2u l=1u ng=1
xbloadp boostp VBP VDD VDD sg13_lv_pmos w=1.8u l=0.5u ng=1
xbloadn boostn VBP VDD VDD sg13_lv_pmos w=1.8u l=0.5u ng=1

* PMOS load sources and cascodes
* The sources are short so that their gate capacitance does not divide down
* the CMFB capacitors, which would slow the common-mode loop at the low load
* current.
xsrcp topp cmfb VDD VDD sg13_lv_pmos w=38.4u l=0.6u ng=6
xsrcn topn cmfb VDD VDD sg13_lv_pmos w=38.4u l=0.6u ng=6
xpcasp OUTP VBPC topp VDD sg13_lv_pmos w=64u l=0.6u ng=8
xpcasn OUTN VBPC topn VDD sg13_lv_pmos w=64u l=0.6u ng=8

* common-mode reference replica
* One sixth of a half circuit with its load source diode-connected through
* the cascode. Its gate sits where the real load sources carry exactly the
* folded current, so the CMFB samples VCM against this node instead of VBP.
* Against VBP the output common mode sat 17 mV low at ss_cold and 19 mV high
* at ff_hot, because the load sources, the sinks and the tail do not track.
* The sink keeps the 7.33 um finger of the real ones, because a 6 um NMOS
* finger carries 6 to 9% less current per micron, which the folded
* difference turns into a 20 mV error.
xrtail rtail VBP VDD VDD sg13_lv_pmos w=12.5u l=0.5u ng=1
xrinp rfold INP rtail rtail sg13_lv_pmos w=3.33u l=0.3u ng=1
xrinn rfold INN rtail rtail sg13_lv_pmos w=3.33u l=0.3u ng=1
xrsink rfold VBN VSS VSS sg13_lv_nmos w=7.33u l=1u ng=1
xrncas cmref rboost rfold VSS sg13_lv_nmos w=2u l=0.6u ng=1
xrboost rboost rfold VSS VSS sg13_lv_nmos w=2u l=1u ng=1
xrbload rboost VBP VDD VDD sg13_lv_pmos w=1.8u l=0.5u ng=1
xrpcas cmref VBPC rtop VDD sg13_lv_pmos w=10.67u l=0.6u ng=1
xrsrc rtop cmref VDD VDD sg13_lv_pmos w=6.4u l=0.6u ng=1

* wide-swing cascode bias
* A replica of the load source on cmref at half the load density sits in
* triode, and the cascode diode above VBPC runs at eight times the cascode
* density. A quarter W/L is too little in weak inversion, where it lifts Vsg
* by only n Ut ln 4. The branch current is mirrored from cmref at a sixth of
* the load current, so both densities follow the folded current over corners.
* The series switch opens the mirror in power-down, where cmref floats.
xwsw wsw PD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xwmir wref cmref wsw VDD sg13_lv_pmos w=6.4u l=0.6u ng=1
xwdio wref wref VSS VSS sg13_lv_nmos w=2u l=1u ng=1
xwsink VBPC wref VSS VSS sg13_lv_nmos w=2u l=1u ng=1
xwsrc wtop cmref VDD VDD sg13_lv_pmos w=12.8u l=0.6u ng=2
xwcas VBPC VBPC wtop VDD sg13_lv_pmos w=1.33u l=0.6u ng=1

* fixed CMFB capacitors
* Both pairs are 63 fF. With the P2 gates conducting, 96 fF pairs load the
* outputs enough to pull the tt UGBW down to 68 MHz.
xccp OUTP cmfb cap_cmim w=6.5u l=6.5u
xccn OUTN cmfb cap_cmim w=6.5u l=6.5u

* switched CMFB capacitors
* P1 charges them to VCM - V(cmref) and P2 puts them across the fixed pair.
xcsp sampp sambp cap_cmim w=6.5u l=6.5u
xcsn sampn sambn cap_cmim w=6.5u l=6.5u

* mid-rail transmission gates
* At ss_cold VCM, cmref and the CMFB node all sit near 0.6 V, where a 1 um
* NMOS alone is about 3 Mohm. The PMOS carries the current there.
xs1p sampp P1 VCM VSS sg13_lv_nmos w=1u l=0.13u ng=1
xs1n sampn P1 VCM VSS sg13_lv_nmos w=1u l=0.13u ng=1
xs1pp sampp P1B VCM VDD sg13_lv_pmos w=1u l=0.13u ng=1
xs1pn sampn P1B VCM VDD sg13_lv_pmos w=1u l=0.13u ng=1
xs2p sambp P1 cmref VSS sg13_lv_nmos w=1u l=0.13u ng=1
xs2n sambn P1 cmref VSS sg13_lv_nmos w=1u l=0.13u ng=1
xs2pp sambp P1B cmref VDD sg13_lv_pmos w=1u l=0.13u ng=1
xs2pn sambn P1B cmref VDD sg13_lv_pmos w=1u l=0.13u ng=1
xs4p sambp P2 cmfb VSS sg13_lv_nmos w=1u l=0.13u ng=1
xs4n sambn P2 cmfb VSS sg13_lv_nmos w=1u l=0.13u ng=1
xs4pp sambp P2B cmfb VDD sg13_lv_pmos w=1u l=0.13u ng=1
xs4pn sambn P2B cmfb VDD sg13_lv_pmos w=1u l=0.13u ng=1

* output-side transmission gates
xs3p sampp P2 OUTP VSS sg13_lv_nmos w=1u l=0.13u ng=1
xs3n sampn P2 OUTN VSS sg13_lv_nmos w=1u l=0.13u ng=1
xs3pp sampp P2B OUTP VDD sg13_lv_pmos w=2u l=0.13u ng=1
xs3pn sampn P2B OUTN VDD sg13_lv_pmos w=2u l=0.13u ng=1

* power-down inverter
xpdinvp pdb PD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xpdinvn pdb PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* power-down clamps
* In power-down the bias lines cut every branch, and the outputs and the
* CMFB node are parked at VCM. The clamps are transmission gates because an
* NMOS alone takes microseconds to pull the outputs to VCM at ss_cold.
* The CMFB node works near V(cmref), up to 0.48 V above VCM, so after
* release TIE holds it on cmref until the bias has settled.
xpdp OUTP PD VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xpdn OUTN PD VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xpdc cmfb PD VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xpdpp OUTP pdb VCM VDD sg13_lv_pmos w=1u l=0.13u ng=1
xpdpn OUTN pdb VCM VDD sg13_lv_pmos w=1u l=0.13u ng=1
xpdpc cmfb pdb VCM VDD sg13_lv_pmos w=1u l=0.13u ng=1

* CMFB tie after release
* While TIE is high the CMFB node sits on the replica's gate and the outputs stay
* on VCM, so the CMFB capacitors charge to their working voltage. Tying the node
* alone leaves the output common mode without feedback, and it took 0.9 us to
* return after TIE fell. The node's gates are two in series, one on TIE and one on
* PD, so the replica's gate never meets the VCM clamp in power-down.
xtieinvp tieb TIE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xtieinvn tieb TIE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xtie1n cmfb TIE tiemid VSS sg13_lv_nmos w=1u l=0.13u ng=1
xtie1p cmfb tieb tiemid VDD sg13_lv_pmos w=1u l=0.13u ng=1
xtie2n tiemid pdb cmref VSS sg13_lv_nmos w=1u l=0.13u ng=1
xtie2p tiemid PD cmref VDD sg13_lv_pmos w=1u l=0.13u ng=1
xtieop OUTP TIE VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xtieon OUTN TIE VCM VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xtieopp OUTP tieb VCM VDD sg13_lv_pmos w=1u l=0.13u ng=1
xtieopn OUTN tieb VCM VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends ota
