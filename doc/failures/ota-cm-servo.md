# Operating point of the CMFB node in the AC testbench

The CMFB node holds only charge, so the ota_ac testbench sets its operating point with a servo through a large inductor. The first servo forced the output common mode to VCM with a gain of 200 and no limit. The operating point converged with the CMFB node at 113 V and both outputs near VDD, which the gate model accepted through its leakage.

A servo must keep the node in the supply range, and it must also reproduce what the switched capacitors do. It now sets OUT_CM - CMFB = VCM - VBP with unity gain, which is the charge that both capacitor pairs hold in steady state. The operating point is then the one the clocked circuit settles to, including its common-mode offset.

The common-mode loop gain read by the testbench's two shunt injections was checked at tt against a copy of the OTA with the CMFB node split and probed in series. The crossing frequencies were 10.0 MHz and 9.7 MHz and the phase margins 72.7 deg and 72.5 deg.
