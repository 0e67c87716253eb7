# capnet: transmission gates at mid-rail at ss_cold

The first sizing of the switches assumed ordinary transmission gates with the PMOS n-well on VDD. A DC check of one gate at ss_cold (1.08 V, -40 C) gave 34 kohm at 0.6 V for a 2 um NMOS with a 2 um PMOS, against 0.65 kohm at tt. Per micron of width, NMOS and PMOS together passed only 5.4 uS at 0.55 V, because both devices sit near threshold there and the PMOS also carries 0.5 V of body bias.

The OTA outputs stay within 0.45 to 0.75 V and the input and VCM nodes within 0.35 to 0.85 V, so every output-side and signal-side gate works in this region. At the sizes first planned, the output-side Cf gates would have put a pole near 40 MHz into the OTA loop.

Every gate that never sees VREFN on its far side now has its PMOS n-well tied to its low-impedance side (input pin, VCM or OTA output). This removes the body effect and raises the worst conductance to about 21 uS per micron at ss_cold. The output-side Cf gates are 30 um each, about 1.5 kohm at the worst point, and the sampling gates are 16 um. The reference gates keep their n-wells on VDD and rely on the NMOS at VREFN and the PMOS at VREFP.
