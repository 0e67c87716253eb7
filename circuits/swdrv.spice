* Integrator switch driver

.subckt swdrv RSTFC INTC SWAPC XCFC DBLC REFC TERNC FFC RFC TIEC
+ P1 P1B P1E P1EB P2 P2B P2E P2EB QH QHB QL QLB
+ JFF JRF INX INXB SMP SMPB DPOS DPOSB DNEG DNEGB DZERO DZEROB XSMP XSMPB XTOP CFAS CFAX CFBS CFBSB
+ CFBX CFBXB CFRST CFRSTB TIEO VDD VSS

* Hold DBL, REF, TERN and XCF while P1 is low
xmndbl0 DBLH P1 DBLC VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpdbl0 DBLH P1B DBLC VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmndbl1 DBLHB DBLH VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpdbl1 DBLHB DBLH VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmndbl2 dblk1 DBLHB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xmndbl3 DBLH P1B dblk1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xmpdbl2 dblk2 DBLHB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xmpdbl3 DBLH P1 dblk2 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

xmnref0 REFH P1 REFC VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpref0 REFH P1B REFC VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmnref1 REFHB REFH VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpref1 REFHB REFH VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmnref2 refk1 REFHB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xmnref3 REFH P1B refk1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xmpref2 refk2 REFHB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xmpref3 REFH P1 refk2 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

xmntrn0 TERNH P1 TERNC VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmptrn0 TERNH P1B TERNC VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmntrn1 TERNHB TERNH VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmptrn1 TERNHB TERNH VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmntrn2 trnk1 TERNHB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xmntrn3 TERNH P1B trnk1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xmptrn2 trnk2 TERNHB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xmptrn3 TERNH P1 trnk2 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

xmnxcf0 XCFH P1 XCFC VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpxcf0 XCFH P1B XCFC VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmnxcf1 XCFHB XCFH VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpxcf1 XCFHB XCFH VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmnxcf2 xcfk1 XCFHB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xmnxcf3 XCFH P1B xcfk1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xmpxcf2 xcfk2 XCFHB VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
xmpxcf3 XCFH P1 xcfk2 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* Buffer the chopper and reset levels
xmnswp0 INXB SWAPC VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmpswp0 INXB SWAPC VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmnswp1 INX INXB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmpswp1 INX INXB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xmnrst0 CFRSTB RSTFC VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmprst0 CFRSTB RSTFC VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmnrst1 CFRST CFRSTB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmprst1 CFRST CFRSTB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* Buffer TIE to the amplifier
xmntie0 tieb TIEC VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmptie0 tieb TIEC VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmntie1 TIEO tieb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmptie1 TIEO tieb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* Sample the input on Cin in P1
xmnsmp0 SMPB P1 smps VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmnsmp1 smps INTC VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmpsmp0 SMPB P1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmpsmp1 SMPB INTC VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmnsmp2 SMP SMPB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmpsmp2 SMP SMPB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1

* Sample OUT on Cx in P1
xmnxsm0 XSMPB P1 xsms VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmnxsm1 xsms DBLC VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xmpxsm0 XSMPB P1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmpxsm1 XSMPB DBLC VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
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
xmnjff1 jffs FFC VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpjff0 jffb P1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmpjff1 jffb FFC VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmnjff2 JFF jffb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpjff2 JFF jffb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xmnjrf0 jrfb P1 jrfs VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmnjrf1 jrfs RFC VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpjrf0 jrfb P1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmpjrf1 jrfb RFC VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xmnjrf2 JRF jrfb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xmpjrf2 JRF jrfb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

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
xwtieb tieb VSS cparasitic c=1f
.ends swdrv
