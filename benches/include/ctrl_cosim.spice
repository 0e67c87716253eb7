* Analog core with the controller and its power-down logic in Icarus through d_cosim
xcore vinp vinn vrefp vrefn vcm clk pd t0 t1 t2 t3 t4
+ rstfc intc swapc xcfc dblc refc ternc ffc rfc tiec cmph cmpl vdda vddd 0 adc_core

* Outputs change at the rising clock edge
aclkin [clk rst_n pd start cmph cmpl] [d_clk d_rst_n d_pd d_start d_cmph d_cmpl] tb_in
* One threshold, because a band between in_low and in_high gives X, and 0-X-1 is two edges to Verilog
.model tb_in adc_bridge(in_low={0.5 * vdd} in_high={0.5 * vdd})
actrl [d_clk d_rst_n d_pd d_start d_cmph d_cmpl]
+ [d_rstfc d_intc d_swapc d_xcfc d_dblc d_refc d_ternc d_ffc d_rfc d_tiec d_drdy
+  d_dout11 d_dout10 d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0] tb_ctrl
.model tb_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/adc_ctrl_cosim.vvp"]
aenables [d_rstfc d_intc d_swapc d_xcfc d_dblc d_refc d_ternc d_ffc d_rfc d_tiec]
+ [rstfc intc swapc xcfc dblc refc ternc ffc rfc tiec] tb_out
aread [d_drdy d_dout11 d_dout10 d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0]
+ [drdy dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0] tb_out
.model tb_out dac_bridge(out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n)
