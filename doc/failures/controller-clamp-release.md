# Clamps opened before the controller's rail was up at ss_cold

The clamps on swdrv's side first opened on the same rail sense that holds the controller's
reset: a NAND of PD low and the switched rail (VDDC), whose rail input has a long NMOS against
a short PMOS. In the pd_release bench at ss_cold (1.08 V, -40 C) the clamp of RSTF (node
cfrstb) sat between 10% and 90% of the supply 100 ns after PD release, so
undefined_outputs was 1. The reset hold released 62 ns after PD, while the rail reached 90% of
VDDD only 145 ns after PD. The PMOS of the sense gate turns off near VDDD less its threshold,
which is largest at ss_cold, so the sense switched with the rail near 0.6 V. There the
controller's high outputs were still well below the supply.

A higher threshold cannot be had from one gate with the rail on its input, so the clamps now
open on a controller output, AWAKE, which is the second flop of the reset synchronizer. It rises
two clock edges after the reset hold is released, by which time the rail has been up for at
least a clock. The reset hold keeps the rail sense.

The failing run was `signoff sim signoff/hybrid_adc.toml pd_release --corner ss_cold` on
commit b730579. At tt the bench of commit fb31e76, which started from an operating point,
gave no undefined output with the same clamps.
