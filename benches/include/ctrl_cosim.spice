* Controller in Icarus through d_cosim

* Outputs change at the rising clock edge
aclkin [clk rstc pd start cmph cmpl] [d_clk d_rst_n d_pd d_start d_cmph d_cmpl] tb_in
* One threshold, because a band between in_low and in_high gives X, and 0-X-1 is two edges to Verilog
.model tb_in adc_bridge(in_low={0.5 * vdd} in_high={0.5 * vdd})
actrl [d_clk d_rst_n d_pd d_start d_cmph d_cmpl]
+ [d_rstf d_integ d_swap d_xcf d_dbl d_ref d_tern d_ff d_rf d_tie d_awake d_drdy
+  d_dout11 d_dout10 d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0] tb_ctrl
.model tb_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/adc_ctrl_cosim.vvp"]
aenables [d_rstf d_integ d_swap d_xcf d_dbl d_ref d_tern d_ff d_rf d_tie d_awake]
+ [rstf integ swap xcf dbl ref tern ff rf tie awake] tb_out
aread [d_drdy d_dout11 d_dout10 d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0]
+ [cdrdy cdout11 cdout10 cdout9 cdout8 cdout7 cdout6 cdout5 cdout4 cdout3 cdout2 cdout1 cdout0] tb_out
.model tb_out dac_bridge(out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n)
