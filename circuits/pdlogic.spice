* Power-down logic on the always-on supply

.subckt pdlogic RSTF INT SWAP XCF DBL REF TERN FF RF TIE AWAKE CDRDY CD0 CD1 CD2 CD3 CD4 CD5 CD6 CD7 CD8 CD9 CD10 CD11
+ RSTFC INTC SWAPC XCFC DBLC REFC TERNC FFC RFC TIEC DRDY DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11
+ PD RSTN RSTC VDDC VDD VSS

* Controller supply header
* About 1.9 kohm on at tt, so the controller's 8.4 uA while converting drops 15 mV. L = 1 um
* keeps its own leakage small at ff_hot.
xmhdr VDDC PD VDD VDD sg13_lv_pmos w=8u l=1u ng=1

* Rail capacitance
* The clock-edge charge of the controller comes from these 15 pF over its cells, because
* the header recovers in tens of nanoseconds. With 7 pF the rail fell 118 mV at the edges.
xchdr1 VDDC VSS cap_cmim w=70u l=70u
xchdr2 VDDC VSS cap_cmim w=70u l=70u

* Sense the controller's rail
* The controller's reset is held until the rail passes about 0.6 to 0.8 V. The rail input
* has a long NMOS against a short PMOS to lift the threshold, and PD cuts the stack, because
* the rail sits at mid-supply for microseconds as it decays.
xmnpd0 pdb PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmppd0 pdb PD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmnup0 upb VDDC ups VSS sg13_lv_nmos w=0.3u l=1u ng=1
xmnup1 ups pdb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpup0 upb VDDC VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmpup1 upb pdb VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmnup2 up upb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpup2 up upb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* Hold the controller's reset
xmnrh0 rhb RSTN rhs VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmnrh1 rhs up VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmprh0 rhb RSTN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmprh1 rhb up VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmnrh2 RSTC rhb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmprh2 RSTC rhb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* Release the clamps once the controller is out of reset
* The rail sense alone opened them at ss_cold with the rail at 0.6 V, where the controller's
* high outputs were not yet high. AWAKE rises two clock edges after the reset hold, and
* pdb cuts the stack while the unpowered AWAKE floats in power-down.
xmnrn0 runb AWAKE rns VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmnrn1 rns pdb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmprn0 runb AWAKE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmprn1 runb pdb VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmnrn2 run runb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmprn2 run runb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1

* Clamp the enables at their idle levels
* Every controller output enters a gate that forces the idle level until the controller is
* out of reset, so that no clamp ever drives the unpowered output itself. Idle is Cf in
* reset, RF and TIE high, everything else low.
xclint INT run INTC VDD VSS pdlogic_and
xclswp SWAP run SWAPC VDD VSS pdlogic_and
xclxcf XCF run XCFC VDD VSS pdlogic_and
xcldbl DBL run DBLC VDD VSS pdlogic_and
xclref REF run REFC VDD VSS pdlogic_and
xcltrn TERN run TERNC VDD VSS pdlogic_and
xclff FF run FFC VDD VSS pdlogic_and
xclrst RSTF runb RSTFC VDD VSS pdlogic_or
xclrf RF runb RFC VDD VSS pdlogic_or
xcltie TIE runb TIEC VDD VSS pdlogic_or

* Isolate DRDY and DOUT
xisdrdy CDRDY run DRDY VDD VSS pdlogic_and
xisd0 CD0 run DOUT0 VDD VSS pdlogic_and
xisd1 CD1 run DOUT1 VDD VSS pdlogic_and
xisd2 CD2 run DOUT2 VDD VSS pdlogic_and
xisd3 CD3 run DOUT3 VDD VSS pdlogic_and
xisd4 CD4 run DOUT4 VDD VSS pdlogic_and
xisd5 CD5 run DOUT5 VDD VSS pdlogic_and
xisd6 CD6 run DOUT6 VDD VSS pdlogic_and
xisd7 CD7 run DOUT7 VDD VSS pdlogic_and
xisd8 CD8 run DOUT8 VDD VSS pdlogic_and
xisd9 CD9 run DOUT9 VDD VSS pdlogic_and
xisd10 CD10 run DOUT10 VDD VSS pdlogic_and
xisd11 CD11 run DOUT11 VDD VSS pdlogic_and

* Estimated wire loads
xwpdb pdb VSS cparasitic c=1f
xwrunb runb VSS cparasitic c=2f
xwupb upb VSS cparasitic c=1f
xwup up VSS cparasitic c=1f
xwrun run VSS cparasitic c=5f
xwrhb rhb VSS cparasitic c=1f
.ends pdlogic

* Clamp to low: OUT = A and EN
.subckt pdlogic_and A EN OUT VDD VSS
xmn0 outb A mid VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmn1 mid EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmp0 outb A VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmp1 outb EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmn2 OUT outb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmp2 OUT outb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xwoutb outb VSS cparasitic c=1f
.ends pdlogic_and

* Clamp to high: OUT = A or ENB
.subckt pdlogic_or A ENB OUT VDD VSS
xmn0 outb A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmn1 outb ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmp0 mid ENB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmp1 outb A mid VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmn2 OUT outb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmp2 OUT outb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xwoutb outb VSS cparasitic c=1f
.ends pdlogic_or
