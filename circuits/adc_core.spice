* Analog core of the hybrid ADC
.subckt adc_core VINP VINN VREFP VREFN VCM CLK PD T0 T1 T2 T3 T4
+ RSTFC INTC SWAPC XCFC DBLC REFC TERNC FFC RFC TIEC CMPH CMPL VDDA VDDD VSS

* Bias and integrator
* SP feeds the OTA's inverting input and its Cf goes to OUTP in the straight state
xbias PD VBP VBPC VBN VBNC VCMI VDDA VSS bias
xota SN SP OUTP OUTN VCM VBP VBPC VBN VBNC P1 P1B P2 P2B PD TIEO VDDA VSS ota
xcap VINP VINN VREFP VREFN VCM VCMI SP SN OUTP OUTN VSP VSN T0 T1 T2 T3 T4 P1E P2
+ INX INXB SMP SMPB DPOS DPOSB DNEG DNEGB DZERO DZEROB XSMP XSMPB XTOP CFAS CFAX CFBS CFBSB
+ CFBX CFBXB CFRST CFRSTB VDDA VSS capnet

* Comparators
* CMPL has its reference pins swapped, so it decides at -Vrc/4 where CMPH decides at +Vrc/4
xcmph OUTP OUTN VSP VSN VREFP VREFN VCM P1 P1B P2E P2EB STB JFF JRF CMPH QHB VDDA VSS comparator
xcmpl OUTP OUTN VSP VSN VREFN VREFP VCM P1 P1B P2E P2EB STB JFF JRF CMPL QLB VDDA VSS comparator

* Phases and switch drive
xclk CLK PD VBN P1 P1B P1E P1EB P2 P2B P2E P2EB STB VDDD VSS clkgen
xdrv RSTFC INTC SWAPC XCFC DBLC REFC TERNC FFC RFC TIEC
+ P1 P1B P1E P1EB P2 P2B P2E P2EB CMPH QHB CMPL QLB
+ JFF JRF INX INXB SMP SMPB DPOS DPOSB DNEG DNEGB DZERO DZEROB XSMP XSMPB XTOP CFAS CFAX CFBS CFBSB
+ CFBX CFBXB CFRST CFRSTB TIEO VDDD VSS swdrv

* Estimated wire loads between blocks
* Phase lines run about 300 um across the core at 0.1 fF/um; the OTA outputs and the
* comparator decision lines about 150 um.
xwp1 P1 VSS cparasitic c=30f
xwp1b P1B VSS cparasitic c=30f
xwp1e P1E VSS cparasitic c=30f
xwp2 P2 VSS cparasitic c=30f
xwp2b P2B VSS cparasitic c=30f
xwp2e P2E VSS cparasitic c=20f
xwp2eb P2EB VSS cparasitic c=20f
xwstb STB VSS cparasitic c=20f
xwoutp OUTP VSS cparasitic c=15f
xwoutn OUTN VSS cparasitic c=15f
xwqh CMPH VSS cparasitic c=15f
xwql CMPL VSS cparasitic c=15f
xwvsp VSP VSS cparasitic c=15f
xwvsn VSN VSS cparasitic c=15f

* Switch lines from swdrv to capnet run about 100 um, and the comparator mode lines 150 um
xwinx INX VSS cparasitic c=10f
xwinxb INXB VSS cparasitic c=10f
xwsmp SMP VSS cparasitic c=10f
xwsmpb SMPB VSS cparasitic c=10f
xwdpos DPOS VSS cparasitic c=10f
xwdposb DPOSB VSS cparasitic c=10f
xwdneg DNEG VSS cparasitic c=10f
xwdnegb DNEGB VSS cparasitic c=10f
xwdzero DZERO VSS cparasitic c=10f
xwdzerob DZEROB VSS cparasitic c=10f
xwxsmp XSMP VSS cparasitic c=10f
xwxsmpb XSMPB VSS cparasitic c=10f
xwxtop XTOP VSS cparasitic c=10f
xwcfas CFAS VSS cparasitic c=10f
xwcfax CFAX VSS cparasitic c=10f
xwcfbs CFBS VSS cparasitic c=10f
xwcfbsb CFBSB VSS cparasitic c=10f
xwcfbx CFBX VSS cparasitic c=10f
xwcfbxb CFBXB VSS cparasitic c=10f
xwcfrst CFRST VSS cparasitic c=10f
xwcfrstb CFRSTB VSS cparasitic c=10f
xwjff JFF VSS cparasitic c=15f
xwjrf JRF VSS cparasitic c=15f

* The clamped enables run about 50 um from the power-down logic, and TIE 150 um to the OTA
xwrstfc RSTFC VSS cparasitic c=5f
xwintc INTC VSS cparasitic c=5f
xwswapc SWAPC VSS cparasitic c=5f
xwxcfc XCFC VSS cparasitic c=5f
xwdblc DBLC VSS cparasitic c=5f
xwrefc REFC VSS cparasitic c=5f
xwternc TERNC VSS cparasitic c=5f
xwffc FFC VSS cparasitic c=5f
xwrfc RFC VSS cparasitic c=5f
xwtiec TIEC VSS cparasitic c=5f
xwtieo TIEO VSS cparasitic c=15f
.ends adc_core
