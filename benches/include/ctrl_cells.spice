* Controller as kit-cell transistors, from the synthesized netlist
xctrl clk rst_n pd start cmph cmpl rstf integ swap xcf dbl ref tern ff rf
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 dout10 dout11 drdy vddd 0 adc_ctrl
