* Sampled StrongARM comparator
.subckt comparator OUTP OUTN VIP VIN REFP REFN VCM P1 P1B P2E P2EB STB JFF JRF Q QB VDD VSS

* Invert the mode levels
xm1 jffb JFF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xm2 jffb JFF VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xm3 jrfb JRF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xm4 jrfb JRF VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1

* Sample OUTP on the positive input node
* A positive OUT lowers inp when the plate returns to VCM, so the inn side wins and sets Q.
* The plate follows OUTP from the end of P1 to the start of the next, and P2E sets the sample.
* The gates open only after P2 has parted the integrator's top plates from the summing nodes,
* because their channel charge, which depends on OUTP, would otherwise stay on Cf.
xcsp inp samplep cap_cmim w=8.1u l=8.1u  ; 100 fF
xpsp samplep VSS cparasitic c=5f  ; bottom plate and wire
xm5 samplep P1B OUTP VSS sg13_lv_nmos w=2u l=0.13u ng=1  ; near threshold at 0.6 V and 1.08 V
xm6 samplep P1 OUTP VDD sg13_lv_pmos w=12u l=0.13u ng=1  ; carries mid-rail at ss_cold; 4 um moved the doubling ratio 0.08 %
xm7 samplep P1 VCM VSS sg13_lv_nmos w=1u l=0.13u ng=1
xm8 samplep P1B VCM VDD sg13_lv_pmos w=2u l=0.13u ng=1
xm9 inp P2E VCM VSS sg13_lv_nmos w=2u l=0.13u ng=1  ; resets the previous decision's kickback within P2E at ss_cold
xm10 inp P2EB VCM VDD sg13_lv_pmos w=4u l=0.13u ng=1
xpip inp VSS cparasitic c=2f

* Sample OUTN on the negative input node
xcsn inn samplen cap_cmim w=8.1u l=8.1u
xpsn samplen VSS cparasitic c=5f
xm11 samplen P1B OUTN VSS sg13_lv_nmos w=2u l=0.13u ng=1
xm12 samplen P1 OUTN VDD sg13_lv_pmos w=12u l=0.13u ng=1
xm13 samplen P1 VCM VSS sg13_lv_nmos w=1u l=0.13u ng=1
xm14 samplen P1B VCM VDD sg13_lv_pmos w=2u l=0.13u ng=1
xm15 inn P2E VCM VSS sg13_lv_nmos w=2u l=0.13u ng=1
xm16 inn P2EB VCM VDD sg13_lv_pmos w=4u l=0.13u ng=1
xpin inn VSS cparasitic c=2f

* Inject into the positive input node
* Units one to three share a bottom plate. Unit four follows them unless JRF takes it to the reference.
xcip1 inp injectp cap_cmim w=2.835u l=2.835u  ; 12.5 fF, an eighth of the sampling capacitor
xcip2 inp injectp cap_cmim w=2.835u l=2.835u
xcip3 inp injectp cap_cmim w=2.835u l=2.835u
xcip4 inp referp cap_cmim w=2.835u l=2.835u
xpjp injectp VSS cparasitic c=3f
xprp referp VSS cparasitic c=1f
xm17 injectp jffb VCM VSS sg13_lv_nmos w=1u l=0.13u ng=1
xm18 injectp JFF VCM VDD sg13_lv_pmos w=2u l=0.13u ng=1
xm19 injectp JFF VIN VSS sg13_lv_nmos w=1u l=0.13u ng=1
xm20 injectp jffb VIN VDD sg13_lv_pmos w=2u l=0.13u ng=1
xm21 referp jrfb injectp VSS sg13_lv_nmos w=1u l=0.13u ng=1
xm22 referp JRF injectp VDD sg13_lv_pmos w=2u l=0.13u ng=1
xm23 referp JRF REFP VSS sg13_lv_nmos w=1u l=0.13u ng=1
xm24 referp jrfb REFP VDD sg13_lv_pmos w=2u l=0.13u ng=1

* Inject into the negative input node
xcin1 inn injectn cap_cmim w=2.835u l=2.835u
xcin2 inn injectn cap_cmim w=2.835u l=2.835u
xcin3 inn injectn cap_cmim w=2.835u l=2.835u
xcin4 inn refern cap_cmim w=2.835u l=2.835u
xpjn injectn VSS cparasitic c=3f
xprn refern VSS cparasitic c=1f
xm25 injectn jffb VCM VSS sg13_lv_nmos w=1u l=0.13u ng=1
xm26 injectn JFF VCM VDD sg13_lv_pmos w=2u l=0.13u ng=1
xm27 injectn JFF VIP VSS sg13_lv_nmos w=1u l=0.13u ng=1
xm28 injectn jffb VIP VDD sg13_lv_pmos w=2u l=0.13u ng=1
xm29 refern jrfb injectn VSS sg13_lv_nmos w=1u l=0.13u ng=1
xm30 refern JRF injectn VDD sg13_lv_pmos w=2u l=0.13u ng=1
xm31 refern JRF REFN VSS sg13_lv_nmos w=1u l=0.13u ng=1
xm32 refern jrfb REFN VDD sg13_lv_pmos w=2u l=0.13u ng=1

* Resolve on the strobe in a StrongARM latch
xm33 tail STB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1  ; resolves in about 1 ns at ss_cold
xm34 drainp inp tail VSS sg13_lv_nmos w=8u l=0.5u ng=1  ; area sets the offset
xm35 drainn inn tail VSS sg13_lv_nmos w=8u l=0.5u ng=1
xm36 latchp latchn drainp VSS sg13_lv_nmos w=2u l=0.3u ng=1  ; longer than minimum for matching
xm37 latchn latchp drainn VSS sg13_lv_nmos w=2u l=0.3u ng=1
xm38 latchp latchn VDD VDD sg13_lv_pmos w=2u l=0.3u ng=1
xm39 latchn latchp VDD VDD sg13_lv_pmos w=2u l=0.3u ng=1
xm40 latchp STB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xm41 latchn STB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xm42 drainp STB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
xm43 drainn STB VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1

* Buffer the latch outputs
* Equal inverter loads on both sides keep the held state from biasing the next decision.
xm44 setq latchn VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xm45 setq latchn VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
xm46 setqb latchp VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xm47 setqb latchp VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1

* Hold the decision in a NOR latch
xm48 Q setqb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xm49 Q QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xm50 holdp setqb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xm51 Q QB holdp VDD sg13_lv_pmos w=1u l=0.13u ng=1
xm52 QB setq VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xm53 QB Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xm54 holdn setq VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xm55 QB Q holdn VDD sg13_lv_pmos w=1u l=0.13u ng=1

* Estimated wire loads
* The latch and drain nodes carry 5 fF. With 2 fF there, ngspice stopped on "timestep too
* small" at the strobe edge in hand runs.
xwjffb jffb VSS cparasitic c=2f
xwjrfb jrfb VSS cparasitic c=2f
xwtail tail VSS cparasitic c=2f
xwdrainp drainp VSS cparasitic c=5f
xwdrainn drainn VSS cparasitic c=5f
xwlatchp latchp VSS cparasitic c=5f
xwlatchn latchn VSS cparasitic c=5f
xwsetq setq VSS cparasitic c=2f
xwsetqb setqb VSS cparasitic c=2f
.ends comparator
