* Controller as kit-cell transistors, from the synthesized netlist, on its switched rail
xctrl clk rstc pd start cmph cmpl rstf integ swap xcf dbl ref tern ff rf tie awake
+ cdout0 cdout1 cdout2 cdout3 cdout4 cdout5 cdout6 cdout7 cdout8 cdout9 cdout10 cdout11 cdrdy vddc 0 adc_ctrl
