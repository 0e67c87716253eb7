# Routed netlist stopped on the clock tree's dummy loads

The first conversion of the flow's final netlist (6_final.v, 449 cells) into SPICE stopped with
"pin Y of sg13g2_inv_1 is unconnected". The clock tree builder balances its leaf nets with five
sg13g2_inv_1 dummy loads (clkload0 to clkload4), whose outputs are left open. The converter
treated every pin without a net as an error, because the netlist from the separate synthesis
never had an open pin.

An open pin now fails only if it is an input. An open output gets a node of its own
(open_N_Y), with the pin directions taken from the kit's Liberty, which Yosys reads as
blackboxes. The test case tests/cases/netlist/pair.v holds such a load. The same flow run then
converted to a subcircuit of 449 cells, five of them with an open output.

The failing run was `python3 -m hybrid_adc.netlist` on the result of `make -f $FLOW_HOME/Makefile
DESIGN_CONFIG=flow/config.mk finish`, in the working tree that became commit 7d784b0.
