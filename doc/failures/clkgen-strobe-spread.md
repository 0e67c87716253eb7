# clkgen: strobe delay of loaded inverters spread by two over corners

The strobe must fire 10 to 20 ns after the early sampling phase rises at every corner. The first
delay chain after the RC ramp was three inverters, each loading a MIM, run in
benches/clkgen_tr.sp at the four corners. In three of the sizings tried, the delay spread from
ff_hot to the slowest corner by a factor of 2.2 to 3.0, more than the factor of two that the
window allows:

| Stage NMOS W/L (PMOS three times as wide), MIM side | ff_hot | tt | ss_cold | ss_hot |
|---|---|---|---|---|
| 0.3/0.5 um, 10 um | 6.9 ns | 8.8 ns | 12.4 ns | 15.4 ns |
| 0.15/1 um, 8 um | 15.4 ns | 18.7 ns | 25.6 ns | 33.7 ns |
| 0.3/0.13 um, 16 um | 5.3 ns | 8.5 ns | 15.7 ns | 15.5 ns |

A loaded inverter's delay follows its drive current, which moves with the process, the supply and
the temperature at once, and the MIM corner adds 10 % on top. Short channels spread most.

Each stage now drives its MIM through an rppd, four stages of 35 kOhm and 100 fF. The RC sets
the delay at a fixed fraction of the supply, so only the rppd and MIM corners and the gates move
it. Inverters of 1/2 um keep the gate share small. With the wire loads of the block in place and
the strobe loaded by 35 fF, the strobe follows the early sampling edge by 10.3 ns at ff_hot,
13.1 ns at tt, 17.7 ns at ss_hot and 19.3 ns at ss_cold, and falls 10.1 to 18.6 ns after P1
(hand runs of benches/clkgen_tr.sp at commit 1e64655).
