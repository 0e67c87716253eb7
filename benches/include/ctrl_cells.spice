* Macro with its power-down logic, and the controller as kit-cell transistors on its switched rail
xmacro vinp vinn vrefp vrefn vcm clk pd rst_n t0 t1 t2 t3 t4
+ rstf integ swap xcf dbl ref tern ff rf tie awake cdrdy cdout0 cdout1 cdout2 cdout3 cdout4 cdout5 cdout6 cdout7 cdout8 cdout9 cdout10 cdout11
+ cmph cmpl rstc drdy dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 vdda vddd vddc 0 adc_macro
xctrl clk rstc pd start cmph cmpl rstf integ swap xcf dbl ref tern ff rf tie awake
+ cdout0 cdout1 cdout2 cdout3 cdout4 cdout5 cdout6 cdout7 cdout8 cdout9 cdout10 cdout11 cdrdy vddc 0 adc_ctrl
