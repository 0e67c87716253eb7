* Constant-gm bias
.subckt bias PD VBP VBPC VBN VBNC VCMI VDD VSS

* constant-gm core
* The NMOS pair is wide enough to run near weak inversion, where the current
* follows the resistor and temperature more than the process. The OTA's tail
* spreads 2.6 times from ss_cold to ff_hot, against 2.9 times with a pair a
* quarter as wide.
xmpa ncore VBP VDD VDD sg13_lv_pmos w=6u l=0.5u ng=1
xmpb VBP VBP VDD VDD sg13_lv_pmos w=6u l=0.5u ng=1
xmn1 ncore ncore VSS VSS sg13_lv_nmos w=16u l=1u ng=4
xmn2 VBP ncore degen VSS sg13_lv_nmos w=64u l=1u ng=16
xrcore degen VSS VSS rppd w=1u l=71u b=0

* sink reference
* Eight units of the OTA's tail feed eight units of its sinks, so each sink unit
* carries a tail unit's current by ratio. The cascode at VCMI gives the feed the
* tail's Vsd. Eight units hold sigma(I_load)/I_load at 9.2% at ss_cold, where
* four gave 9.9%.
xmvbnf feed VBP VDD VDD sg13_lv_pmos w=32u l=0.5u ng=8
xmvbnc VBN VCMI feed feed sg13_lv_pmos w=96u l=0.3u ng=8
xmvbn VBN VBN VSS VSS sg13_lv_nmos w=24u l=2u ng=8

* NMOS cascode gate
xmpnc VBNC VBP VDD VDD sg13_lv_pmos w=6u l=0.5u ng=1
xmnc VBNC VBNC nclift VSS sg13_lv_nmos w=1.5u l=0.6u ng=1
xrnc nclift VSS VSS rppd w=0.5u l=100u b=0

* input common mode
* A replica of the input device hangs below a resistor drop, so VCMI
* follows VDD and the PMOS threshold and the OTA tail keeps its headroom.
* The series switch opens the branch in power-down, so VCMI can be parked
* at VSS and the decoupling capacitor recharges fast on release.
xcmsw cmtop PD VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xrcm cmtop cmlift VSS rppd w=0.5u l=120u b=0
xmcm VCMI VCMI cmlift VDD sg13_lv_pmos w=4u l=0.3u ng=1
xmncm VCMI ncore VSS VSS sg13_lv_nmos w=16u l=1u ng=4
xccm VCMI VSS cap_cmim w=50u l=50u

* start-up
* A weak pull-up raises the kick node while VBN is low and pulls VBP down
* until the core conducts.
xsup kick PD VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1
xsdn kick VBN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1
xskick VBP kick VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1

* power-down inverter
xpdinvp pdb PD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xpdinvn pdb PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* power-down rail clamps
* VBPC gets its level from the wide-swing replica in the OTA, and only its
* clamp is placed here.
xpdbp VBP pdb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xpdbpc VBPC pdb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xpdbn VBN PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xpdcore ncore PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xpdbnc VBNC PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xpdcm VCMI PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xpdk kick PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends bias
