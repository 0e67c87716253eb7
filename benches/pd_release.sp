* Kit-cell controller through power-down release
.include build/flow/adc_ctrl.spice

* Controller as kit-cell transistors on its switched rail
xctrl clk rstc pd start cmph cmpl rstf integ swap xcf dbl ref tern ff rf tie awake
+ cdout0 cdout1 cdout2 cdout3 cdout4 cdout5 cdout6 cdout7 cdout8 cdout9 cdout10 cdout11 cdrdy vddc 0 adc_ctrl

* The kit cells on a switched rail stop at clock edges with the default tolerance
.option klu chgtol=1e-15 method=gear reltol=1e-4

* Supplies ramped in power-down
* The run starts from zero with uic, because the operating point with the rail off failed at
* ss_cold. PD is high from the start, so the header never opens during the ramp.
vddd vddd 0 pwl(0 0 0.1u {vdd})
vdda vdda 0 pwl(0 0 0.1u {vdd})

* Clock running throughout, rising at 0.1 us and every 200 ns after
vclk clk_src 0 pulse(0 {vdd} 0.1u 1n 1n 99n 200n)
rclk clk_src clk 500

* PD released at 0.35 us and RST_N high. START is high through the edge where TIE falls
* (1.3 us), which must not begin a conversion, and the next one (1.5 us), which must.
vpd pd_src 0 pwl(0 {vdd} 0.35u {vdd} 0.352u 0)
rpd pd_src pd 50
vrst rst_src 0 pwl(0 0 0.1u {vdd})
rrst rst_src rst_n 50
vstart start_src 0 pwl(0 0 1.15u 0 1.152u {vdd} 1.55u {vdd} 1.552u 0)
rstart start_src start 50

* Comparator decisions held
* A decision edge at 1.65 us stopped the run at ss_cold inside the kit cells, and no check
* here needs one.
vqh qh_src 0 {vdd}
rqh qh_src cmph 1k
vqhb qhb_src 0 0
rqhb qhb_src qhb 1k
vql ql_src 0 {vdd}
rql ql_src cmpl 1k
vqlb qlb_src 0 0
rqlb qlb_src qlb 1k

* Phases, the power-down logic with the header, clamps and reset hold, and the switch driver
xclk clk pd 0 p1 p1b p1e p1eb p2 p2b p2e p2eb stb vddd 0 clkgen
xpdl rstf integ swap xcf dbl ref tern ff rf tie awake cdrdy cdout0 cdout1 cdout2 cdout3 cdout4 cdout5
+ cdout6 cdout7 cdout8 cdout9 cdout10 cdout11
+ rstfc intc swapc xcfc dblc refc ternc ffc rfc tiec drdy dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ dout8 dout9 dout10 dout11 pd rst_n rstc vddc vddd 0 pdlogic
xdrv rstfc intc swapc xcfc dblc refc ternc ffc rfc tiec
+ p1 p1b p1e p1eb p2 p2b p2e p2eb cmph qhb cmpl qlb
+ jff jrf inx inxb smp smpb dpos dposb dneg dnegb dzero dzerob xsmp xsmpb xtop cfas cfax cfbs cfbsb
+ cfbx cfbxb cfrst cfrstb tieo vddd 0 swdrv

* Load the switch lines with the capacitor network on quiet analog nodes
vcm cm_src 0 0.6
rcm cm_src vcm 50
vcmi vcmi 0 0.35
vrefp vrefp 0 0.85
vrefn vrefn 0 0.35
xcap vcm vcm vrefp vrefn vcm vcmi sp sn outp outn vsp vsn 0 0 0 0 vddd p1e p2
+ inx inxb smp smpb dpos dposb dneg dnegb dzero dzerob xsmp xsmpb xtop cfas cfax cfbs cfbsb
+ cfbx cfbxb cfrst cfrstb vdda 0 capnet
rsp sp vcmi 10k
rsn sn vcmi 10k
routp outp vcm 10k
routn outn vcm 10k
rvsp vsp vcm 10k
rvsn vsn vcm 10k

* Load the mode lines with both comparators' gates and TIE with the OTA's
* Each mode line carries about 25 fF of gates and 15 fF of wire.
xljff jff 0 cparasitic c=40f
xljrf jrf 0 cparasitic c=40f
xltie tieo 0 cparasitic c=20f

* Wire loads of the core
xwp1 p1 0 cparasitic c=30f
xwp1b p1b 0 cparasitic c=30f
xwp1e p1e 0 cparasitic c=30f
xwp2 p2 0 cparasitic c=30f
xwp2b p2b 0 cparasitic c=30f
xwp2e p2e 0 cparasitic c=20f
xwp2eb p2eb 0 cparasitic c=20f
xwstb stb 0 cparasitic c=20f
xwvddc vddc 0 cparasitic c=20f
xwrstc rstc 0 cparasitic c=5f
xwrstfc rstfc 0 cparasitic c=5f
xwintc intc 0 cparasitic c=5f
xwswapc swapc 0 cparasitic c=5f
xwxcfc xcfc 0 cparasitic c=5f
xwdblc dblc 0 cparasitic c=5f
xwrefc refc 0 cparasitic c=5f
xwternc ternc 0 cparasitic c=5f
xwffc ffc 0 cparasitic c=5f
xwrfc rfc 0 cparasitic c=5f
xwtiec tiec 0 cparasitic c=5f
xlpin0 drdy 0 cparasitic c=10f
xlpin1 dout0 0 cparasitic c=10f
xlpin2 dout1 0 cparasitic c=10f
xlpin3 dout2 0 cparasitic c=10f
xlpin4 dout3 0 cparasitic c=10f
xlpin5 dout4 0 cparasitic c=10f
xlpin6 dout5 0 cparasitic c=10f
xlpin7 dout6 0 cparasitic c=10f
xlpin8 dout7 0 cparasitic c=10f
xlpin9 dout8 0 cparasitic c=10f
xlpin10 dout9 0 cparasitic c=10f
xlpin11 dout10 0 cparasitic c=10f
xlpin12 dout11 0 cparasitic c=10f

.control
save vddd#branch v(vddd) v(vddc) v(clk) v(start) v(rstc) v(rstf) v(integ) v(swap) v(xcf) v(dbl) v(ref) v(tern) v(ff) v(rf) v(tie) v(awake)
+ v(cdrdy) v(cdout0) v(cdout1) v(cdout2) v(cdout3) v(cdout4) v(cdout5) v(cdout6) v(cdout7) v(cdout8) v(cdout9) v(cdout10) v(cdout11)
+ v(cfrstb) v(intc) v(inxb) v(xcfc) v(dblc) v(refc) v(ternc) v(ffc) v(rfc) v(tieo)
+ v(drdy) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11)
tran 1n 1.8u 0 1n uic

let vsup = vecmax(v(vddd))
let lo = 0.1 * vsup
let hi = 0.9 * vsup
let undefined = 0
let checked = 0

* Check the clamped outputs in power-down, through release and after
* Times fall 50 ns after a clock edge or between edges.
foreach t 0.15u 0.3u 0.36u 0.4u 0.45u 0.55u 0.75u 0.95u 1.15u 1.35u 1.55u 1.75u
  foreach node cfrstb intc inxb xcfc dblc refc ternc ffc rfc tieo rstc drdy dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11
    meas tran level find v($node) at=$t
    let checked = checked + 1
    if (level > lo) & (level < hi)
      let undefined = undefined + 1
      echo "undefined: $node at $t"
    end
  end
end

* Check the controller's own outputs once its rail is up
foreach t 0.75u 1.15u 1.35u 1.55u 1.75u
  foreach node rstf integ swap xcf dbl ref tern ff rf tie awake cdrdy cdout0 cdout1 cdout2 cdout3 cdout4 cdout5 cdout6 cdout7 cdout8 cdout9 cdout10 cdout11
    meas tran level find v($node) at=$t
    let checked = checked + 1
    if (level > lo) & (level < hi)
      let undefined = undefined + 1
      echo "undefined: $node at $t"
    end
  end
end
echo "checked = $&checked"
echo "undefined_outputs = $&undefined"

* Time the rail, the reset hold and the inrush from the release
meas tran t_rail when v(vddc)=0.9*vsup rise=1 from=0.35u
meas tran t_rstc when v(rstc)=0.5*vsup rise=1 from=0.35u
meas tran i_inrush min i(vddd) from=0.35u to=0.45u
meas tran v_busy avg v(vddc) from=1.5u to=1.8u
meas tran v_low min v(vddc) from=1.5u to=1.8u
let rail_rise_ns = (t_rail - 0.351u) * 1e9
let reset_hold_ns = (t_rstc - 0.351u) * 1e9
let inrush_ua = abs(i_inrush) * 1e6
let drop_mv = (vsup - v_busy) * 1e3
let droop_mv = (vsup - v_low) * 1e3
echo "rail_rise_ns = $&rail_rise_ns"
echo "reset_hold_ns = $&reset_hold_ns"
echo "inrush_ua = $&inrush_ua"
echo "drop_mv = $&drop_mv"
echo "droop_mv = $&droop_mv"

* TIE must fall at the fifth edge after the reset release
meas tran t_first when v(clk)=0.5*vsup rise=1 from=$&t_rstc
meas tran t_tie when v(tieo)=0.5*vsup fall=1 from=0.5u
let tie_error_ns = abs(t_tie - t_first - 0.8u) * 1e9
echo "tie_error_ns = $&tie_error_ns"

* The first START after TIE must begin a conversion: Cf leaves reset at the next edge
* and integration begins one clock later
meas tran t_begin when v(clk)=0.5*vsup rise=1 from=$&t_tie
meas tran t_cf when v(cfrstb)=0.5*vsup rise=1 from=0.5u
meas tran t_integ when v(intc)=0.5*vsup rise=1 from=0.5u
let start_error_ns = (abs(t_cf - t_begin) + abs(t_integ - t_begin - 200n)) * 1e9
echo "start_error_ns = $&start_error_ns"
.endc
.end
