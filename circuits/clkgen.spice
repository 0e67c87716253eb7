* Two-phase clock generator
.subckt clkgen CLK PD VBN P1 P1B P1E P1EB P2 P2B P2E P2EB STB VDD VSS

* Invert the clock
xm1 clkb CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xm2 clkb CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1

* Gate the sampling phase with the clock, the delayed transfer phase and PD
xm3 e1 clkb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xm4 e1 gap2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xm5 e1 PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xm6 s1a PD VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
xm7 s1b clkb s1a VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
xm8 e1 gap2 s1b VDD sg13_lv_pmos w=1.2u l=0.13u ng=1

* Gate the transfer phase with the clock, the delayed sampling phase and PD
xm9 e2 CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xm10 e2 gap1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xm11 e2 PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xm12 s2a PD VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
xm13 s2b CLK s2a VDD sg13_lv_pmos w=1.2u l=0.13u ng=1
xm14 e2 gap1 s2b VDD sg13_lv_pmos w=1.2u l=0.13u ng=1

* Buffer the early sampling phase
xm15 e1b e1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  ; drives a driver, the NAND and the RC
xm16 e1b e1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xm17 P1E e1b VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1  ; 200 fF of switch gates under 1 ns
xm18 P1E e1b VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
xm19 P1EB P1E VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xm20 P1EB P1E VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1

* Stretch the sampling phase past its early copy
xr1 e1b late1 VSS rppd w=0.5u l=46u b=0  ; 24k with 60 fF, about 1 ns
xc1 late1 VSS cap_cmim w=6.3u l=6.3u
xm21 hold1 e1b hold1a VSS sg13_lv_nmos w=1u l=0.13u ng=1
xm22 hold1a late1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xm23 hold1 e1b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xm24 hold1 late1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xm25 P1B hold1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xm26 P1B hold1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
xm27 P1 P1B VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xm28 P1 P1B VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1

* Delay the sampling phase for the non-overlap gap
xr2 P1 gap1 VSS rppd w=0.5u l=70u b=0  ; 36k with 100 fF sets most of the gap
xc2 gap1 VSS cap_cmim w=8.1u l=8.1u

* Buffer the early transfer phase
xm29 e2b e2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xm30 e2b e2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xm31 P2E e2b VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xm32 P2E e2b VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
xm33 P2EB P2E VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xm34 P2EB P2E VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1

* Stretch the transfer phase past its early copy
xr3 e2b late2 VSS rppd w=0.5u l=46u b=0
xc3 late2 VSS cap_cmim w=6.3u l=6.3u
xm35 hold2 e2b hold2a VSS sg13_lv_nmos w=1u l=0.13u ng=1
xm36 hold2a late2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xm37 hold2 e2b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xm38 hold2 late2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xm39 P2B hold2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xm40 P2B hold2 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
xm41 P2 P2B VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xm42 P2 P2B VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1

* Delay the transfer phase for the non-overlap gap
xr4 P2 gap2 VSS rppd w=0.5u l=70u b=0
xc4 gap2 VSS cap_cmim w=8.1u l=8.1u

* Delay the strobe from the sampling phase
* Four inverters, each into an rppd and a MIM, set the delay. An RC delay holds its ratio to
* the supply, so it spreads less over corners than a loaded inverter. Each edge stays a few
* nanoseconds long, so the solver follows it, and the strobe falls after P1.
xm43 dly1a P1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xm44 dly1a P1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xr5 dly1a dly1 VSS rppd w=0.5u l=68u b=0  ; 35k with 100 fF, about 2.4 ns a stage at tt
xc5 dly1 VSS cap_cmim w=8.1u l=8.1u
xm45 dly2a dly1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xm46 dly2a dly1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xr6 dly2a dly2 VSS rppd w=0.5u l=68u b=0
xc6 dly2 VSS cap_cmim w=8.1u l=8.1u
xm47 dly3a dly2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xm48 dly3a dly2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xr7 dly3a dly3 VSS rppd w=0.5u l=68u b=0
xc7 dly3 VSS cap_cmim w=8.1u l=8.1u
xm49 dly4a dly3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
xm50 dly4a dly3 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
xr8 dly4a dly4 VSS rppd w=0.5u l=68u b=0
xc8 dly4 VSS cap_cmim w=8.1u l=8.1u

* Sharpen and drive the strobe
xm51 stb1 dly4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xm52 stb1 dly4 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xm53 STB stb1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  ; both comparator tails and 20 fF of line in 0.3 to 0.5 ns
xm54 STB stb1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1

* Estimated wire loads
* Local gate-to-gate wires of about 20 um at 0.1 fF/um. The kit's maintainers advise such loads
* on every digital net against time-step stops.
xwclkb clkb VSS cparasitic c=2f
xwe1 e1 VSS cparasitic c=2f
xwe2 e2 VSS cparasitic c=2f
xwe1b e1b VSS cparasitic c=2f
xwe2b e2b VSS cparasitic c=2f
xwhold1 hold1 VSS cparasitic c=2f
xwhold2 hold2 VSS cparasitic c=2f
xwdly1a dly1a VSS cparasitic c=2f
xwdly2a dly2a VSS cparasitic c=2f
xwdly3a dly3a VSS cparasitic c=2f
xwdly4a dly4a VSS cparasitic c=2f
xwstb1 stb1 VSS cparasitic c=2f
.ends clkgen
