Capacitor network and switch driver transient

* Feed supplies and references
* The network and the amplifier sit on VDDA and the driver on VDDD, as in the analog core.
* The bench's own line drivers have a rail of their own, so VDDD carries the driver's current alone.
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vddl vddl 0 {vdd}
vrefp vrefps 0 0.85
vrefn vrefns 0 0.35
vcm vcms 0 0.6
rrefp vrefps vrefp 20
rrefn vrefns vrefn 20
rcm vcms vcm 20

* Drive each logic line through two inverters
* The second stage has the size of the line's real driver, so every line gets a gate's edge
* and output resistance in place of a ramp from an ideal source.
.subckt linedrv IN OUT VDD VSS wn=0.5u wp=1u
xn1 mid IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xp1 mid IN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xn2 OUT mid VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
xp2 OUT mid VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
xwmid mid VSS cparasitic c=2f
.ends linedrv

* Drive the phases
* The clock is 200 ns with rising edges at multiples of 200 ns. P1 and P2 leave gaps of 5 and 6 ns.
* Each pair ends as clkgen's does, the complement from a 2/4 um inverter and the phase from
* another one on the complement.
vp1 p1s 0 pulse(0 {vdd} 3n 1n 1n 90n 200n)
vp1e p1es 0 pulse(0 {vdd} 3n 1n 1n 88n 200n)
vp2 p2s 0 pulse(0 {vdd} 100n 1n 1n 95n 200n)
vp2e p2es 0 pulse(0 {vdd} 100n 1n 1n 93n 200n)
xdp1 p1s p1h vddl 0 linedrv wn=1u wp=2u
xdp1e p1es p1eh vddl 0 linedrv wn=1u wp=2u
xdp2 p2s p2h vddl 0 linedrv wn=1u wp=2u
xdp2e p2es p2eh vddl 0 linedrv wn=1u wp=2u
xnp1b p1b p1h 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
xpp1b p1b p1h vddl vddl sg13_lv_pmos w=4u l=0.13u ng=1
xnp1 p1 p1b 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
xpp1 p1 p1b vddl vddl sg13_lv_pmos w=4u l=0.13u ng=1
xnp1eb p1eb p1eh 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
xpp1eb p1eb p1eh vddl vddl sg13_lv_pmos w=4u l=0.13u ng=1
xnp1e p1e p1eb 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
xpp1e p1e p1eb vddl vddl sg13_lv_pmos w=4u l=0.13u ng=1
xnp2b p2b p2h 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
xpp2b p2b p2h vddl vddl sg13_lv_pmos w=4u l=0.13u ng=1
xnp2 p2 p2b 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
xpp2 p2 p2b vddl vddl sg13_lv_pmos w=4u l=0.13u ng=1
xnp2eb p2eb p2eh 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
xpp2eb p2eb p2eh vddl vddl sg13_lv_pmos w=4u l=0.13u ng=1
xnp2e p2e p2eb 0 0 sg13_lv_nmos w=2u l=0.13u ng=1
xpp2e p2e p2eb vddl vddl sg13_lv_pmos w=4u l=0.13u ng=1
xwp1h p1h 0 cparasitic c=2f
xwp1eh p1eh 0 cparasitic c=2f
xwp2h p2h 0 cparasitic c=2f
xwp2eh p2eh 0 cparasitic c=2f

* Drive the enables, decisions, trim word and input
* Clocks 0 to 19 reset while the amplifier's common-mode loop settles. Clocks 20 to 35
* integrate +0.2 V and -0.2 V without reference, apply d = +1 and -1, integrate 0.3 V three
* times, invert, integrate swapped three times, and run one over-range cycle and four
* doublings. From clock 36 on, blocks of five clocks (reset, integrate -0.1 V, then doublings
* with d = 0, -1 and 0) repeat with trim codes 16, 15, 0, 1, 2, 4 and 8. Decisions
* change inside P1, as the comparator latches do.
vrstf rstfs 0 pwl(0 {vdd} 4001n {vdd} 4002n 0 7201n 0 7202n {vdd} 7401n {vdd} 7402n 0 8201n 0 8202n
+ {vdd} 8401n {vdd} 8402n 0 9201n 0 9202n {vdd} 9401n {vdd} 9402n 0 10201n 0 10202n {vdd} 10401n
+ {vdd} 10402n 0 11201n 0 11202n {vdd} 11401n {vdd} 11402n 0 12201n 0 12202n {vdd} 12401n {vdd}
+ 12402n 0 13201n 0 13202n {vdd} 13401n {vdd} 13402n 0)
vint ints 0 pwl(0 0 4001n 0 4002n {vdd} 4401n {vdd} 4402n 0 4801n 0 4802n {vdd} 5401n {vdd} 5402n 0
+ 5601n 0 5602n {vdd} 6201n {vdd} 6202n 0 7401n 0 7402n {vdd} 7601n {vdd} 7602n 0 8401n 0 8402n
+ {vdd} 8601n {vdd} 8602n 0 9401n 0 9402n {vdd} 9601n {vdd} 9602n 0 10401n 0 10402n {vdd} 10601n
+ {vdd} 10602n 0 11401n 0 11402n {vdd} 11601n {vdd} 11602n 0 12401n 0 12402n {vdd} 12601n {vdd}
+ 12602n 0 13401n 0 13402n {vdd} 13601n {vdd} 13602n 0)
vswap swaps 0 pwl(0 0 5601n 0 5602n {vdd} 6201n {vdd} 6202n 0)
vxcf xcfs 0 pwl(0 0 5401n 0 5402n {vdd} 7201n {vdd} 7202n 0)
vdbl dbls 0 pwl(0 0 6401n 0 6402n {vdd} 7201n {vdd} 7202n 0 7601n 0 7602n {vdd} 8201n {vdd} 8202n 0
+ 8601n 0 8602n {vdd} 9201n {vdd} 9202n 0 9601n 0 9602n {vdd} 10201n {vdd} 10202n 0 10601n 0 10602n
+ {vdd} 11201n {vdd} 11202n 0 11601n 0 11602n {vdd} 12201n {vdd} 12202n 0 12601n 0 12602n {vdd}
+ 13201n {vdd} 13202n 0 13601n 0 13602n {vdd})
vref refs 0 pwl(0 0 4401n 0 4402n {vdd} 5401n {vdd} 5402n 0 5601n 0 5602n {vdd} 7201n {vdd} 7202n 0
+ 7601n 0 7602n {vdd} 8201n {vdd} 8202n 0 8601n 0 8602n {vdd} 9201n {vdd} 9202n 0 9601n 0 9602n
+ {vdd} 10201n {vdd} 10202n 0 10601n 0 10602n {vdd} 11201n {vdd} 11202n 0 11601n 0 11602n {vdd}
+ 12201n {vdd} 12202n 0 12601n 0 12602n {vdd} 13201n {vdd} 13202n 0 13601n 0 13602n {vdd})
vtern terns 0 pwl(0 0 6201n 0 6202n {vdd} 7201n {vdd} 7202n 0 7601n 0 7602n {vdd} 8201n {vdd} 8202n
+ 0 8601n 0 8602n {vdd} 9201n {vdd} 9202n 0 9601n 0 9602n {vdd} 10201n {vdd} 10202n 0 10601n 0
+ 10602n {vdd} 11201n {vdd} 11202n 0 11601n 0 11602n {vdd} 12201n {vdd} 12202n 0 12601n 0 12602n
+ {vdd} 13201n {vdd} 13202n 0 13601n 0 13602n {vdd})
vqh qhs 0 pwl(0 0 4460n 0 4461n {vdd} 4660n {vdd} 4661n 0 4860n 0 4861n {vdd} 5260n {vdd} 5261n 0
+ 6260n 0 6261n {vdd} 6460n {vdd} 6461n 0)
vqhb qhbs 0 pwl(0 {vdd} 4460n {vdd} 4461n 0 4660n 0 4661n {vdd} 4860n {vdd} 4861n 0 5260n 0 5261n
+ {vdd} 6260n {vdd} 6261n 0 6460n 0 6461n {vdd})
vql qls 0 pwl(0 0 4460n 0 4461n {vdd} 4660n {vdd} 4661n 0 4860n 0 4861n {vdd} 5260n {vdd} 5261n 0
+ 6260n 0 6261n {vdd} 6460n {vdd} 6461n 0 6660n 0 6661n {vdd} 6860n {vdd} 6861n 0 7060n 0 7061n
+ {vdd} 7260n {vdd} 7261n 0 7660n 0 7661n {vdd} 7860n {vdd} 7861n 0 8060n 0 8061n {vdd} 8260n {vdd}
+ 8261n 0 8660n 0 8661n {vdd} 8860n {vdd} 8861n 0 9060n 0 9061n {vdd} 9260n {vdd} 9261n 0 9660n 0
+ 9661n {vdd} 9860n {vdd} 9861n 0 10060n 0 10061n {vdd} 10260n {vdd} 10261n 0 10660n 0 10661n {vdd}
+ 10860n {vdd} 10861n 0 11060n 0 11061n {vdd} 11260n {vdd} 11261n 0 11660n 0 11661n {vdd} 11860n
+ {vdd} 11861n 0 12060n 0 12061n {vdd} 12260n {vdd} 12261n 0 12660n 0 12661n {vdd} 12860n {vdd}
+ 12861n 0 13060n 0 13061n {vdd} 13260n {vdd} 13261n 0 13660n 0 13661n {vdd} 13860n {vdd} 13861n 0
+ 14060n 0 14061n {vdd})
vqlb qlbs 0 pwl(0 {vdd} 4460n {vdd} 4461n 0 4660n 0 4661n {vdd} 4860n {vdd} 4861n 0 5260n 0 5261n
+ {vdd} 6260n {vdd} 6261n 0 6460n 0 6461n {vdd} 6660n {vdd} 6661n 0 6860n 0 6861n {vdd} 7060n {vdd}
+ 7061n 0 7260n 0 7261n {vdd} 7660n {vdd} 7661n 0 7860n 0 7861n {vdd} 8060n {vdd} 8061n 0 8260n 0
+ 8261n {vdd} 8660n {vdd} 8661n 0 8860n 0 8861n {vdd} 9060n {vdd} 9061n 0 9260n 0 9261n {vdd} 9660n
+ {vdd} 9661n 0 9860n 0 9861n {vdd} 10060n {vdd} 10061n 0 10260n 0 10261n {vdd} 10660n {vdd} 10661n
+ 0 10860n 0 10861n {vdd} 11060n {vdd} 11061n 0 11260n 0 11261n {vdd} 11660n {vdd} 11661n 0 11860n 0
+ 11861n {vdd} 12060n {vdd} 12061n 0 12260n 0 12261n {vdd} 12660n {vdd} 12661n 0 12860n 0 12861n
+ {vdd} 13060n {vdd} 13061n 0 13260n 0 13261n {vdd} 13660n {vdd} 13661n 0 13860n 0 13861n {vdd}
+ 14060n {vdd} 14061n 0)
vff ffs 0 pwl(0 0 4001n 0 4002n {vdd} 4401n {vdd} 4402n 0 4801n 0 4802n {vdd} 5401n {vdd} 5402n 0
+ 5601n 0 5602n {vdd} 6201n {vdd} 6202n 0 7401n 0 7402n {vdd} 7601n {vdd} 7602n 0 8401n 0 8402n
+ {vdd} 8601n {vdd} 8602n 0 9401n 0 9402n {vdd} 9601n {vdd} 9602n 0 10401n 0 10402n {vdd} 10601n
+ {vdd} 10602n 0 11401n 0 11402n {vdd} 11601n {vdd} 11602n 0 12401n 0 12402n {vdd} 12601n {vdd}
+ 12602n 0 13401n 0 13402n {vdd} 13601n {vdd} 13602n 0)
vrf rfs 0 pwl(0 0 6201n 0 6202n {vdd} 7201n {vdd} 7202n 0 7601n 0 7602n {vdd} 8201n {vdd} 8202n 0
+ 8601n 0 8602n {vdd} 9201n {vdd} 9202n 0 9601n 0 9602n {vdd} 10201n {vdd} 10202n 0 10601n 0 10602n
+ {vdd} 11201n {vdd} 11202n 0 11601n 0 11602n {vdd} 12201n {vdd} 12202n 0 12601n 0 12602n {vdd}
+ 13201n {vdd} 13202n 0 13601n 0 13602n {vdd})
vt0 t0s 0 pwl(0 0 8201n 0 8202n {vdd} 9201n {vdd} 9202n 0 10201n 0 10202n {vdd} 11201n {vdd} 11202n
+ 0)
vt1 t1s 0 pwl(0 0 8201n 0 8202n {vdd} 9201n {vdd} 9202n 0 11201n 0 11202n {vdd} 12201n {vdd} 12202n
+ 0)
vt2 t2s 0 pwl(0 0 8201n 0 8202n {vdd} 9201n {vdd} 9202n 0 12201n 0 12202n {vdd} 13201n {vdd} 13202n
+ 0)
vt3 t3s 0 pwl(0 0 8201n 0 8202n {vdd} 9201n {vdd} 9202n 0 13201n 0 13202n {vdd})
vt4 t4s 0 pwl(0 {vdd} 8201n {vdd} 8202n 0)
vinp vinps 0 pwl(0 0.700 4201n 0.700 4202n 0.500 4401n 0.500 4402n 0.750 7201n 0.750 7202n 0.550)
vinn vinns 0 pwl(0 0.500 4201n 0.500 4202n 0.700 4401n 0.700 4402n 0.450 7201n 0.450 7202n 0.650)
vpd pd 0 0

* Buffer the logic lines
xdrstf rstfs rstf vddl 0 linedrv
xdint ints int vddl 0 linedrv
xdswap swaps swap vddl 0 linedrv
xdxcf xcfs xcf vddl 0 linedrv
xddbl dbls dbl vddl 0 linedrv
xdref refs ref vddl 0 linedrv
xdtern terns tern vddl 0 linedrv
xdff ffs ff vddl 0 linedrv
xdrf rfs rf vddl 0 linedrv
xdqh qhs qh vddl 0 linedrv
xdqhb qhbs qhb vddl 0 linedrv
xdql qls ql vddl 0 linedrv
xdqlb qlbs qlb vddl 0 linedrv
xdt0 t0s t0 vddl 0 linedrv
xdt1 t1s t1 vddl 0 linedrv
xdt2 t2s t2 vddl 0 linedrv
xdt3 t3s t3 vddl 0 linedrv
xdt4 t4s t4 vddl 0 linedrv

* Feed the input through its source resistance
rinp vinps vinp 500
rinn vinns vinn 500

* Hold TIE low
vtie tie 0 0

* Place the network, its driver and the integrator amplifier
xdrv rstf int swap xcf dbl ref tern ff rf tie
+ p1 p1b p1e p1eb p2 p2b p2e p2eb qh qhb ql qlb jff jrf
+ inx inxb smp smpb dpos dposb dneg dnegb dzero dzerob xsmp xsmpb xtop cfas cfax cfbs cfbsb cfbx cfbxb cfrst cfrstb
+ tiec vddd 0 swdrv
xnet vinp vinn vrefp vrefn vcm vcmi sp sn outp outn vsp vsn t0 t1 t2 t3 t4 p1e p2
+ inx inxb smp smpb dpos dposb dneg dnegb dzero dzerob xsmp xsmpb xtop cfas cfax cfbs cfbsb cfbx cfbxb cfrst cfrstb
+ vdda 0 capnet
xamp sn sp outp outn vcm vbp vbpc vbn vbnc p1 p1b p2 p2b pd tiec vdda 0 ota
xbias pd vbp vbpc vbn vbnc vcmi vdda 0 bias

* Load with comparator stand-ins
* Two comparators load each OTA output, VSP and VSN with about 100 fF in all, and each
* injection line with a few gates.
xcmpop outp 0 cap_cmim w=8u l=8u
xcmpon outn 0 cap_cmim w=8u l=8u
xcmpip vsp vcm cap_cmim w=8u l=8u
xcmpin vsn vcm cap_cmim w=8u l=8u
xcmpff jff 0 cap_cmim w=3u l=3u
xcmprf jrf 0 cap_cmim w=3u l=3u

* Add the routes between the blocks
* Estimated as in the analog core: phase lines 300 um, switch lines 100 um, the OTA outputs,
* comparator lines and TIE 150 um, the enables 50 um, all at 0.1 fF/um. The decision
* complements and the trim lines are taken as long as their true lines.
xwp1 p1 0 cparasitic c=30f
xwp1b p1b 0 cparasitic c=30f
xwp1e p1e 0 cparasitic c=30f
xwp1eb p1eb 0 cparasitic c=2f
xwp2 p2 0 cparasitic c=30f
xwp2b p2b 0 cparasitic c=30f
xwp2e p2e 0 cparasitic c=20f
xwp2eb p2eb 0 cparasitic c=20f
xwoutp outp 0 cparasitic c=15f
xwoutn outn 0 cparasitic c=15f
xwvsp vsp 0 cparasitic c=15f
xwvsn vsn 0 cparasitic c=15f
xwqh qh 0 cparasitic c=15f
xwqhb qhb 0 cparasitic c=15f
xwql ql 0 cparasitic c=15f
xwqlb qlb 0 cparasitic c=15f
xwjff jff 0 cparasitic c=15f
xwjrf jrf 0 cparasitic c=15f
xwtiec tiec 0 cparasitic c=15f
xwinx inx 0 cparasitic c=10f
xwinxb inxb 0 cparasitic c=10f
xwsmp smp 0 cparasitic c=10f
xwsmpb smpb 0 cparasitic c=10f
xwdpos dpos 0 cparasitic c=10f
xwdposb dposb 0 cparasitic c=10f
xwdneg dneg 0 cparasitic c=10f
xwdnegb dnegb 0 cparasitic c=10f
xwdzero dzero 0 cparasitic c=10f
xwdzerob dzerob 0 cparasitic c=10f
xwxsmp xsmp 0 cparasitic c=10f
xwxsmpb xsmpb 0 cparasitic c=10f
xwxtop xtop 0 cparasitic c=10f
xwcfas cfas 0 cparasitic c=10f
xwcfax cfax 0 cparasitic c=10f
xwcfbs cfbs 0 cparasitic c=10f
xwcfbsb cfbsb 0 cparasitic c=10f
xwcfbx cfbx 0 cparasitic c=10f
xwcfbxb cfbxb 0 cparasitic c=10f
xwcfrst cfrst 0 cparasitic c=10f
xwcfrstb cfrstb 0 cparasitic c=10f
xwrstf rstf 0 cparasitic c=5f
xwint int 0 cparasitic c=5f
xwswap swap 0 cparasitic c=5f
xwxcf xcf 0 cparasitic c=5f
xwdbl dbl 0 cparasitic c=5f
xwref ref 0 cparasitic c=5f
xwtern tern 0 cparasitic c=5f
xwff ff 0 cparasitic c=5f
xwrf rf 0 cparasitic c=5f
xwt0 t0 0 cparasitic c=10f
xwt1 t1 0 cparasitic c=10f
xwt2 t2 0 cparasitic c=10f
xwt3 t3 0 cparasitic c=10f
xwt4 t4 0 cparasitic c=10f

.option chgtol=1e-15
.save v(outp) v(outn) v(vsp) v(vsn) v(vrefp) v(vrefn) i(vddd)

.control
set num_threads=1
echo running the transfer sequence
tran 1n 14200n
let out = v(outp) - v(outn)
let vin = v(vsp) - v(vsn)
let vref = v(vrefp) - v(vrefn)

* Sample OUT at the end of each P2
let k = 1
while k < 71
  set clock = $&k
  let t = k*200n + 190n
  set at = $&t
  meas tran out$clock find out at=$at
  let k = k + 1
end

* Measure input, reference and supply current
meas tran vin2 find vin at=4090n
meas tran vin3 find vin at=4290n
meas tran vref4 find vref at=4590n
meas tran vref5 find vref at=4790n
meas tran current avg i(vddd) from=3600n to=7200n

* Report gains and inversion
let g_in = ((out20 - out19) - (out21 - out20)) / (vin2 - vin3)
let g_ref = ((out23 - out22) - (out22 - out21)) / (vref4 + vref5)
let inv_ratio = out27 / out26
let supply_ua = -current * 1e6
echo "g_in = $&g_in"
echo "g_ref = $&g_ref"
echo "inv_ratio = $&inv_ratio"
echo "supply_ua = $&supply_ua"

* Report the doubling ratio of each trim block
* The two zero-decision doublings of a block are differenced, so that a constant offset
* cancels.
let ratio = vector(7)
let b = 0
while b < 7
  let s = 37 + 5*b
  set c1 = $&s
  let s = s + 1
  set c2 = $&s
  let s = s + 1
  set c3 = $&s
  let s = s + 1
  set c4 = $&s
  let ratio[b] = (out$c4 - out$c2) / (out$c3 - out$c1)
  let b = b + 1
end
let dbl_ratio = ratio[0]
let dbl_step_pct = (ratio[0] / ratio[1] - 1) * 100
let r15 = ratio[1]
let r0 = ratio[2]
let r1 = ratio[3]
let r2 = ratio[4]
let r4 = ratio[5]
let r8 = ratio[6]
echo "dbl_ratio = $&dbl_ratio"
echo "dbl_step_pct = $&dbl_step_pct"
echo "dbl_ratio_code15 = $&r15"
echo "dbl_ratio_code0 = $&r0"
echo "dbl_ratio_code1 = $&r1"
echo "dbl_ratio_code2 = $&r2"
echo "dbl_ratio_code4 = $&r4"
echo "dbl_ratio_code8 = $&r8"
.endc

.end
