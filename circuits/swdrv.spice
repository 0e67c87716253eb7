* Integrator switch driver

.subckt swdrv RSTF INT SWAP XCF DBL REF TERN FF RF TIE AWAKE CDRDY CD0 CD1 CD2 CD3 CD4 CD5 CD6 CD7 CD8 CD9 CD10 CD11
+ P1 P1B P1E P1EB P2 P2B P2E P2EB QH QHB QL QLB
+ JFF JRF INX INXB SMP SMPB DPOS DPOSB DNEG DNEGB DZERO DZEROB XSMP XSMPB XTOP CFAS CFAX CFBS CFBSB
+ CFBX CFBXB CFRST CFRSTB TIEC DRDY DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11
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

* Power-down clamps
* Every controller output enters a gate that forces the idle level until the controller is
* out of reset, so that no clamp ever drives the unpowered output itself. Idle is Cf in reset, RF and
* TIE high, everything else low.
xmnint0 intb INT ints VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmnint1 ints run VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpint0 intb INT VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmpint1 intb run VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmnint2 intc intb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpint2 intc intb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

xmnffc0 ffb FF ffs VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmnffc1 ffs run VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpffc0 ffb FF VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmpffc1 ffb run VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmnffc2 ffc ffb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpffc2 ffc ffb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

xmnrfc0 rfb RF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmnrfc1 rfb runb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmprfc0 rfs runb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmprfc1 rfb RF rfs VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmnrfc2 rfc rfb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmprfc2 rfc rfb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

xmntie0 tieb TIE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmntie1 tieb runb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmptie0 ties runb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmptie1 tieb TIE ties VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmntie2 TIEC tieb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmptie2 TIEC tieb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* Hold DBL, REF, TERN and XCF while P1 is low
* Each latch takes the complement from its clamp, so its inverter drives the held level.
xmndbl4 dblb DBL dbls VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmndbl5 dbls run VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpdbl4 dblb DBL VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmpdbl5 dblb run VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmndbl0 DBLHB P1 dblb VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpdbl0 DBLHB P1B dblb VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmndbl1 DBLH DBLHB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpdbl1 DBLH DBLHB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmndbl2 dblk1 DBLH VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xmndbl3 DBLHB P1B dblk1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xmpdbl2 dblk2 DBLH VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xmpdbl3 DBLHB P1 dblk2 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

xmnref4 refb REF refs VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmnref5 refs run VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpref4 refb REF VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmpref5 refb run VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmnref0 REFHB P1 refb VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpref0 REFHB P1B refb VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmnref1 REFH REFHB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpref1 REFH REFHB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmnref2 refk1 REFH VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xmnref3 REFHB P1B refk1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xmpref2 refk2 REFH VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xmpref3 REFHB P1 refk2 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

xmntrn4 ternb TERN trns VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmntrn5 trns run VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmptrn4 ternb TERN VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmptrn5 ternb run VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmntrn0 TERNHB P1 ternb VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmptrn0 TERNHB P1B ternb VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmntrn1 TERNH TERNHB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmptrn1 TERNH TERNHB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmntrn2 trnk1 TERNH VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xmntrn3 TERNHB P1B trnk1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xmptrn2 trnk2 TERNH VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xmptrn3 TERNHB P1 trnk2 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

xmnxcf4 xcfb XCF xcfs VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmnxcf5 xcfs run VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpxcf4 xcfb XCF VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmpxcf5 xcfb run VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmnxcf0 XCFHB P1 xcfb VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpxcf0 XCFHB P1B xcfb VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmnxcf1 XCFH XCFHB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpxcf1 XCFH XCFHB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmnxcf2 xcfk1 XCFH VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xmnxcf3 XCFHB P1B xcfk1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xmpxcf2 xcfk2 XCFH VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xmpxcf3 XCFHB P1 xcfk2 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* Buffer the chopper and reset levels behind their clamps
xmnswp0 INXB SWAP swps VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmnswp2 swps run VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmpswp0 INXB SWAP VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmpswp2 INXB run VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmnswp1 INX INXB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmpswp1 INX INXB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xmnrst0 CFRSTB RSTF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmnrst2 CFRSTB runb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmprst2 rsts runb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xmprst0 CFRSTB RSTF rsts VDD sg13_lv_pmos w=2u l=0.13u ng=1
xmnrst1 CFRST CFRSTB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmprst1 CFRST CFRSTB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* Sample the input on Cin in P1
xmnsmp0 SMPB P1 smps VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmnsmp1 smps intc VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmpsmp0 SMPB P1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmpsmp1 SMPB intc VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmnsmp2 SMP SMPB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmpsmp2 SMP SMPB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1

* Sample OUT on Cx in P1
xmnxsm0 XSMPB P1 xsms VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmnxsm1 xsms DBL VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmpxsm0 XSMPB P1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmpxsm1 XSMPB DBL VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmnxsm2 XSMP XSMPB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmpxsm2 XSMP XSMPB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1

* Connect Cx to the summing node in P2
xmnxtp0 xtpb P2 xtps VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmnxtp1 xtps DBLH VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpxtp0 xtpb P2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmpxtp1 xtpb DBLH VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmnxtp2 XTOP xtpb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpxtp2 XTOP xtpb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* Gate the held REF with P1 low
* The reference plates stay on VREFP or VREFN until P1 rises, so that they return to VCM
* only after the P2 top-plate switch has opened.
xmnre0 refon REFHB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmnre1 refon P1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpre0 res REFHB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmpre1 refon P1 res VDD sg13_lv_pmos w=1u l=0.13u ng=1

* Decode the decision from QH and QL
xmntq0 tern0 TERNH tqs VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmntq1 tqs QL VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmptq0 tern0 TERNH VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmptq1 tern0 QL VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

xmndp0 DPOSB refon dps VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmndp1 dps QH VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmpdp0 DPOSB refon VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmpdp1 DPOSB QH VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmndp2 DPOS DPOSB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmpdp2 DPOS DPOSB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1

xmndn0 DNEGB refon dns1 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
xmndn1 dns1 QHB dns2 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
xmndn2 dns2 tern0 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
xmpdn0 DNEGB refon VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmpdn1 DNEGB QHB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmpdn2 DNEGB tern0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmndn3 DNEG DNEGB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmpdn3 DNEG DNEGB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1

xmndz0 DZEROB DPOSB dzs VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmndz1 dzs DNEGB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmpdz0 DZEROB DPOSB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmpdz1 DZEROB DNEGB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmndz2 DZERO DZEROB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmpdz2 DZERO DZEROB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1

* Cross Cf in four steps
* The summing-side switches of the old configuration open first, while both summing nodes
* are quiet, so that their channel charge is common mode. The output side is swapped next,
* and the summing side closes last. Each gate waits for the line before it.
xmncas0 CFAS XCFH VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmncas1 CFAS CFBSB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmpcas0 cass XCFH VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1
xmpcas1 CFAS CFBSB cass VDD sg13_lv_pmos w=3u l=0.13u ng=1
xmncax0 CFAX XCFHB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmncax1 CFAX CFBXB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmpcax0 caxs XCFHB VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1
xmpcax1 CFAX CFBXB caxs VDD sg13_lv_pmos w=3u l=0.13u ng=1

xmncbs0 CFBSB CFAS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmncbs1 CFBSB XCFHB cbss VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmncbs2 cbss CFBXB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmpcbs0 cbsp XCFHB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xmpcbs1 cbsp CFBXB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xmpcbs2 CFBSB CFAS cbsp VDD sg13_lv_pmos w=2u l=0.13u ng=1
xmncbx0 CFBXB CFAX VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmncbx1 CFBXB XCFH cbxs VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmncbx2 cbxs CFBSB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmpcbx0 cbxp XCFH VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xmpcbx1 cbxp CFBSB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xmpcbx2 CFBXB CFAX cbxp VDD sg13_lv_pmos w=2u l=0.13u ng=1
xmncbs3 CFBS CFBSB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmpcbs3 CFBS CFBSB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xmncbx3 CFBX CFBXB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmpcbx3 CFBX CFBXB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1

* Gate the comparator injection with P1
xmnjff0 jffb P1 jffs VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmnjff1 jffs ffc VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpjff0 jffb P1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmpjff1 jffb ffc VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmnjff2 JFF jffb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpjff2 JFF jffb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmnjrf0 jrfb P1 jrfs VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmnjrf1 jrfs rfc VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpjrf0 jrfb P1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmpjrf1 jrfb rfc VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmnjrf2 JRF jrfb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpjrf2 JRF jrfb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* Isolate DRDY and DOUT
xmndrdy0 drdyb CDRDY drdys VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmndrdy1 drdys run VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpdrdy0 drdyb CDRDY VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmpdrdy1 drdyb run VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmndrdy2 DRDY drdyb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpdrdy2 DRDY drdyb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmndout00 dout0b CD0 dout0s VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmndout01 dout0s run VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpdout00 dout0b CD0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmpdout01 dout0b run VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmndout02 DOUT0 dout0b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpdout02 DOUT0 dout0b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmndout10 dout1b CD1 dout1s VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmndout11 dout1s run VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpdout10 dout1b CD1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmpdout11 dout1b run VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmndout12 DOUT1 dout1b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpdout12 DOUT1 dout1b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmndout20 dout2b CD2 dout2s VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmndout21 dout2s run VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpdout20 dout2b CD2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmpdout21 dout2b run VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmndout22 DOUT2 dout2b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpdout22 DOUT2 dout2b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmndout30 dout3b CD3 dout3s VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmndout31 dout3s run VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpdout30 dout3b CD3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmpdout31 dout3b run VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmndout32 DOUT3 dout3b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpdout32 DOUT3 dout3b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmndout40 dout4b CD4 dout4s VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmndout41 dout4s run VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpdout40 dout4b CD4 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmpdout41 dout4b run VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmndout42 DOUT4 dout4b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpdout42 DOUT4 dout4b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmndout50 dout5b CD5 dout5s VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmndout51 dout5s run VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpdout50 dout5b CD5 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmpdout51 dout5b run VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmndout52 DOUT5 dout5b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpdout52 DOUT5 dout5b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmndout60 dout6b CD6 dout6s VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmndout61 dout6s run VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpdout60 dout6b CD6 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmpdout61 dout6b run VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmndout62 DOUT6 dout6b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpdout62 DOUT6 dout6b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmndout70 dout7b CD7 dout7s VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmndout71 dout7s run VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpdout70 dout7b CD7 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmpdout71 dout7b run VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmndout72 DOUT7 dout7b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpdout72 DOUT7 dout7b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmndout80 dout8b CD8 dout8s VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmndout81 dout8s run VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpdout80 dout8b CD8 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmpdout81 dout8b run VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmndout82 DOUT8 dout8b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpdout82 DOUT8 dout8b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmndout90 dout9b CD9 dout9s VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmndout91 dout9s run VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpdout90 dout9b CD9 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmpdout91 dout9b run VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmndout92 DOUT9 dout9b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpdout92 DOUT9 dout9b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmndout100 dout10b CD10 dout10s VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmndout101 dout10s run VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpdout100 dout10b CD10 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmpdout101 dout10b run VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmndout102 DOUT10 dout10b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpdout102 DOUT10 dout10b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmndout110 dout11b CD11 dout11s VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmndout111 dout11s run VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpdout110 dout11b CD11 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmpdout111 dout11b run VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmndout112 DOUT11 dout11b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpdout112 DOUT11 dout11b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* Estimated wire loads
xwdblh DBLH VSS cparasitic c=2f
xwdblhb DBLHB VSS cparasitic c=2f
xwrefh REFH VSS cparasitic c=2f
xwrefhb REFHB VSS cparasitic c=2f
xwternh TERNH VSS cparasitic c=2f
xwternhb TERNHB VSS cparasitic c=2f
xwxcfh XCFH VSS cparasitic c=2f
xwxcfhb XCFHB VSS cparasitic c=2f
xwxtpb xtpb VSS cparasitic c=2f
xwrefon refon VSS cparasitic c=2f
xwtern0 tern0 VSS cparasitic c=2f
xwjffb jffb VSS cparasitic c=2f
xwjrfb jrfb VSS cparasitic c=2f
xwpdb pdb VSS cparasitic c=1f
xwrunb runb VSS cparasitic c=1f
xwupb upb VSS cparasitic c=1f
xwup up VSS cparasitic c=1f
xwrun run VSS cparasitic c=5f
xwrhb rhb VSS cparasitic c=1f
xwdblb dblb VSS cparasitic c=1f
xwrefb refb VSS cparasitic c=1f
xwternb ternb VSS cparasitic c=1f
xwxcfb xcfb VSS cparasitic c=1f
xwintb intb VSS cparasitic c=1f
xwintc intc VSS cparasitic c=1f
xwffb ffb VSS cparasitic c=1f
xwffc ffc VSS cparasitic c=1f
xwrfb rfb VSS cparasitic c=1f
xwrfc rfc VSS cparasitic c=1f
xwtieb tieb VSS cparasitic c=1f
xwdrdyb drdyb VSS cparasitic c=1f
xwdout0b dout0b VSS cparasitic c=1f
xwdout1b dout1b VSS cparasitic c=1f
xwdout2b dout2b VSS cparasitic c=1f
xwdout3b dout3b VSS cparasitic c=1f
xwdout4b dout4b VSS cparasitic c=1f
xwdout5b dout5b VSS cparasitic c=1f
xwdout6b dout6b VSS cparasitic c=1f
xwdout7b dout7b VSS cparasitic c=1f
xwdout8b dout8b VSS cparasitic c=1f
xwdout9b dout9b VSS cparasitic c=1f
xwdout10b dout10b VSS cparasitic c=1f
xwdout11b dout11b VSS cparasitic c=1f
.ends swdrv
