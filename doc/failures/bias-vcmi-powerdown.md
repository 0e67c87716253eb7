# VCMI branch in power-down

The first bias drew 9.8 uA at tt with PD high in the startup testbench. VCMI was clamped to VSS, which turned the diode-connected replica PMOS fully on and pulled current from VDD through its resistor into the clamp.

Parking VCMI at VDD instead removed that current (0.01 uA at tt), but the decoupling capacitor then had to be discharged by the 5 uA replica sink after release. The settling after PD release grew to 3.9 us at ss_hot, over the 2 us budget.

A PMOS switch driven by PD now opens the top of the replica branch, and VCMI is clamped to VSS again. On release the replica recharges the capacitor quickly, and the settling after PD release is 0.56 us at ss_hot.
