* Macro testbench: sources and the analog core

* Supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* Bench reference, through its output impedance
vrefp refp_src 0 0.85
vrefn refn_src 0 0.35
vcm cm_src 0 0.6
rrefp refp_src vrefp 20
rrefn refn_src vrefn 20
rcm cm_src vcm 20

* Differential input around VCM, 50 ohm a side
vinp inp_src 0 {0.6 + vin/2}
vinn inn_src 0 {0.6 - vin/2}
rinp inp_src vinp 50
rinn inn_src vinn 50

* Clock with 1 ns edges, held low until tclk
vclk clk_src 0 pulse(0 {vdd} {tclk} 1n 1n 99n 200n)
rclk clk_src clk 50

* Control pins: PD high until tpd, RST_N low until trst, START from tstart to tstop
vpd pd_src 0 pwl(0 {vdd * pd0} {tpd} {vdd * pd0} {tpd + 2n} 0)
rpd pd_src pd 50
vrst rst_src 0 pwl(0 0 {trst} 0 {trst + 2n} {vdd})
rrst rst_src rst_n 50
vstart start_src 0 pwl(0 0 {tstart} 0 {tstart + 2n} {vdd} {tstop} {vdd} {tstop + 2n} 0)
rstart start_src start 50

* Trim pins
vt4 t4 0 {vdd * trim4}
vt3 t3 0 {vdd * trim3}
vt2 t2 0 {vdd * trim2}
vt1 t1 0 {vdd * trim1}
vt0 t0 0 {vdd * trim0}

* Load the output pins with a gate input and 100 um of wire each
xlpindrdy drdy 0 cparasitic c=10f
xlpindout0 dout0 0 cparasitic c=10f
xlpindout1 dout1 0 cparasitic c=10f
xlpindout2 dout2 0 cparasitic c=10f
xlpindout3 dout3 0 cparasitic c=10f
xlpindout4 dout4 0 cparasitic c=10f
xlpindout5 dout5 0 cparasitic c=10f
xlpindout6 dout6 0 cparasitic c=10f
xlpindout7 dout7 0 cparasitic c=10f
xlpindout8 dout8 0 cparasitic c=10f
xlpindout9 dout9 0 cparasitic c=10f
xlpindout10 dout10 0 cparasitic c=10f
xlpindout11 dout11 0 cparasitic c=10f
