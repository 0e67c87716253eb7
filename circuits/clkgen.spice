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
xm15 e1b e1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1  ; drives a driver, the NAND, the RC and the strobe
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

* Delay the strobe into the sampling phase
* The RC node is cleared by its own NMOS while P1E is low, so that every clock starts from zero.
xr5 e1 ramp VSS rppd w=0.5u l=282u b=0  ; 145k with 0.4 pF, about 40 ns to mid-rail
xc5 ramp VSS cap_cmim w=16.3u l=16.3u
xm43 ramp e1b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xm44 rampb ramp VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1  ; long channel limits crowbar current on the slow ramp
xm45 rampb ramp VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1

* Combine and drive the strobe
xm46 stb1 e1b VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xm47 stb1 rampb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
xm48 stb1a e1b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xm49 stb1 rampb stb1a VDD sg13_lv_pmos w=1u l=0.13u ng=1
xm50 stb2 stb1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xm51 stb2 stb1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
xm52 STB stb2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
xm53 STB stb2 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
.ends clkgen
