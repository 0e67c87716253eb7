# comparator: slow input reset at ss_cold

With every transmission gate at 0.3 um NMOS and 0.3 to 0.6 um PMOS, benches/comparator_dc.sp met its figures at tt and ff_hot, but at ss_cold it gave thr_ref_mv = 76.4 and ff_gain = 0.553, and 68.7 and 0.553 at ss_hot. The zero threshold stayed at 0.4 mV.

At 1.08 V and -40 C both devices of a gate on a 0.6 V node sit near threshold. The P2E reset of the input nodes then had a time constant near 100 ns, so 2 to 4 mV of the previous clock's difference (the reference unit returning to VCM and the latch kickback) was still on inp and inn at the end of P2. The reset residue followed the previous decision's mode, so it added to the reference and feed-forward thresholds only. The kickback at the strobe also moved the reference plates unequally (20 mV at REFP through the PMOS, 43 mV at REFN through the NMOS).

The P2E reset and the bottom-plate tracking gates were widened to 2 um NMOS and 4 um PMOS, and the VCM, input, reference and link gates to 1 um and 2 um. The residue at the end of P2 fell to 0.02 mV, and at ss_cold thr_ref_mv came to 65.8 and ff_gain to 0.558. With the larger input pair that the offset budget later needed (see comparator-offset.md), ss_cold gives 65.8 and 0.577, both still inside their budgets. The remaining feed-forward excess comes from the unequal gate impedances at VIP and VIN during the strobe kickback.
