# OTA gain after the load current was set by ratios

Each folding sink is now drawn as half the tail plus a load current of whole units, with the VBN
reference fed from units of the tail. The load current rose from 5 to 11 uA to about 15 uA at
ss_cold and 25 uA at ss_hot, because the bias current still spreads 2.6 times from ss_cold to
ff_hot. The PMOS load and cascode then ran out of headroom at ss_hot, and the gain over +/-0.3 V
there fell so far below typical that 1/A moved more than 0.015% from tt.

Every figure below is from hand runs of benches/ota_ac.sp through ngspice on the schematic, with
the corner headers of signoff, on the working tree over commit 62821c5 (before commit d3759b0).
The drift is the change of 1/A over +/-0.3 V from tt.

| Attempt | tt gain over +/-0.3 V | ss_hot gain over +/-0.4 / +/-0.3 V | 1/A drift at ss_hot | Load at ss_cold |
|---|---|---|---|---|
| 1: 24-unit tail, 18-unit sinks of 4/1 um, loads as before | not run | 55.3 / 63.6 dB | not read | 17.3 uA |
| 2: loads doubled (76.8 and 128 um), sinks 2 um long | 75.06 dB | 63.50 / 68.96 dB | 0.018% | 15.5 uA |
| 3: sinks 3 um long, input pair 120 um | 77.69 dB | 64.14 / 71.00 dB | 0.0151% | not run |
| 4: feed cascoded to the tail's Vsd, 36-unit tail and 30-unit sinks | 77.02 dB | 61.77 / 69.32 dB | 0.0200% | 15.0 uA |
| 5: sources 153.6 um, booster 4/2 um, sinks 2 um, input pair 216 um | 78.65 dB | 64.95 / 71.52 dB | 0.0148% | 14.8 uA on the extracted OTA (ota_op, commit eebc021) |

Attempts 1 to 3 fed the VBN reference from a PMOS at a larger Vsd than the tail's, whose
channel-length modulation added about 2 uA to each load. With the feed cascoded at VCMI in
attempt 4 the loads followed the drawn ratio, and the load units went from 6 to 8.

Attempt 5 is the design. On the extracted OTA of commit eebc021 it gave 78.52 dB at tt and
71.62 dB at ss_hot over +/-0.3 V (`signoff sim signoff/hybrid_adc.toml ota_ac`), a drift of
0.0144%. Raising the bias 4% to lift the ss_cold load from 14.8 to 15.3 uA (ota_op at ss_cold,
commit 21c9ab7 with xrcore 32.5 um) moved the ss_hot drift to 0.0153% (ota_ac at tt and ss_hot),
so the load stays at 14.8 uA at ss_cold. A flatter load current over temperature needs a bias
whose current falls less from ss_hot to ss_cold.
