* Constant-gm bias
.subckt bias PD VBP VBPC VBN VBNC VCMI VDD VSS

* constant-gm core
xmpa VBN VBP VDD VDD sg13_lv_pmos w=6u l=0.5u ng=1
xmpb VBP VBP VDD VDD sg13_lv_pmos w=6u l=0.5u ng=1
xmn1 VBN VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=1
xmn2 VBP VBN degen VSS sg13_lv_nmos w=16u l=1u ng=4
xrcore degen VSS VSS rppd w=1u l=60u b=0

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
xmncm VCMI VBN VSS VSS sg13_lv_nmos w=4u l=1u ng=1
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
xpdbnc VBNC PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xpdcm VCMI PD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xpdk kick PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends bias
