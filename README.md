# Hybrid incremental-cyclic ADC macro on IHP SG13G2

This is a 12-bit ADC hard macro for a multi-channel industrial sensor interface. It converts a
1.0 Vppd differential input at 62.5 kS/s from 1.2 V, with one fully differential
switched-capacitor integrator that first converts incrementally over 64 steps and then resolves
its own residue as an RSD cyclic converter. A conversion takes 80 clocks of a 5 MHz clock. The
converter follows the hybrid principle of Rossi, Tanner and Farine, "Performance Analysis of a
Hybrid Incremental and Cyclic A/D Conversion Principle" (Sections II and IV).

Two techniques set the design apart. The cyclic doubling integrates the stage's own output once
more through a capacitor Cx equal to Cf, so no charge leaves Cf between the two modes and one
reference capacitor serves both. The zero-threshold comparator of the incremental mode sees the
state plus the present input sample through the injection capacitors that set the RSD
thresholds in the cyclic mode, which keeps the state within +/-Vrc and gives the over-range
cycle a full Vrc of slack.

```
            VINP VINN                 VREFP VREFN VCM
               |                           |
        +------v------+  SP/SN   +-----+   |
        |   capnet    |--------->| ota |---+---> OUTP/OUTN ---+
        | Cin Cr Cf Cx|<---------|     |                      |
        | trim, chop  |  OUTP/N  +--^--+                      v
        +--^-------^--+             |              +----------------+
           |       |             +--+---+          | comparator x2  |
   switch  |       | VSP/VSN     | bias |          | CMPH +Vrc/4    |
   lines   |       +-----------> +------+          | CMPL -Vrc/4    |
        +--+------------+                          +--------+-------+
        |     swdrv     |<----- CMPH, CMPL -----------------+
        +--^---------^--+                                   |
   clamped |         | P1 P2 P1E P2E STB                    |
   enables |       +-+------+                               |
        +--+----+  | clkgen |<-- CLK                        |
        |pdlogic|  +--------+                               |
        | header|---> VDDC, RSTC                            |
        +--^--+-+                                           |
   enables |  +----> DOUT[11:0], DRDY                       |
        +--+-----+                                          |
        |adc_ctrl|<-- CMPH, CMPL ---------------------------+
        +--------+
```

Every analog block is a hand-written SPICE subcircuit in circuits/, one block a file, on
sg13_lv devices, cap_cmim and rppd. circuits/adc_core.spice connects the analog core, and
circuits/adc_macro.spice adds the power-down logic (pdlogic) on the always-on supply. The
controller is synthesizable SystemVerilog in rtl/adc_ctrl.sv. It runs on its own rail, which a
PMOS header in pdlogic switches off in power-down. Its reset is held until the rail is back up,
and its outputs reach swdrv through clamp gates in pdlogic, which hold the idle levels until the
controller is out of reset, and DOUT and DRDY leave through isolation gates there.

In the long transients (conversion, agreement, wake-up, sweep) the controller and the power-down
logic run as levels in ngspice's d_cosim with Icarus (rtl/pdlogic.sv is the level twin of
circuits/pdlogic.spice, and tests/test_pdlogic.py compares the two on transistors), because
there the block only passes levels. The controller is placed and routed by the kit's stock
OpenROAD flow (flow/), and the powerdown and pd_release benches simulate pdlogic on transistors
with the flow's routed netlist of the controller, in kit cells, as does the short run that gives
the controller's share of the supply current.

## Results

The OTA is drawn and every bench that holds it simulates its extraction. The other blocks are
schematic netlists with estimated wire loads. Each figure names the run that made it, and the
runs are described below the table. The same benches run in CI on every landing. Figures give
tt / ss_cold / ss_hot / ff_hot where a row binds at every corner.

| Row of the specification | Limit | Result | Netlist | Run |
|---|---|---|---|---|
| conversion code error, DC input (tt) | <= 4 LSB | 0 LSB at -0.49 V (code 40) | extracted OTA | CI run O |
| supply current while converting (tt) | <= 500 uA | 195.5 uA: core 187.0 uA, controller and power-down logic 8.5 uA (kit-cell run weighted to one conversion) | extracted OTA | CI run O |
| model against transistors, DC inputs at residue transitions (tt) | <= 2 LSB | 0 LSB in all 8 cases, four at first-stage transitions (codes 96, 1184, 2912, 4000) and four at transitions of the over-range digit (56, 1400, 2696, 4040), each equal to the equations' | extracted OTA | CI run O |
| wake-up against settled, 0.2504 V | <= 2 LSB | 0 LSB at every corner (woken and settled code 3073) | extracted OTA | CI run O |
| settled code error, 0.2504 V | <= 4 LSB | 0 LSB at every corner (ideal code 3073) | extracted OTA | CI run O |
| OTA DC gain over +/-0.4 V | >= 60 dB | 75.6 / 67.1 / 70.0 / 74.1 dB | extracted | CI run O |
| OTA gain over +/-0.3 V | printed | 76.7 / 73.5 / 72.8 / 74.4 dB | extracted | CI run O |
| OTA unity-gain bandwidth | >= 70 MHz | 79.0 / 159.4 / 62.5 / 78.8 MHz, missed at ss_hot | extracted | CI run O |
| OTA phase margin | >= 60 deg | 88.1 / 110.0 / 87.2 / 74.7 deg | extracted | CI run O |
| CMFB loop phase margin | >= 60 deg | 88.2 / 88.1 / 90.0 / 91.0 deg | extracted | CI run O |
| OTA supply current | budget 250 uA | 153.1 / 103.2 / 153.0 / 226.5 uA | extracted | CI run O |
| drawn OTA alone, gain over +/-0.4 V (signoff/ota.toml) | >= 60 dB | 75.7 / 67.1 / 70.2 / 74.7 dB; DRC clean, LVS match, SIGNOFF PASS | extracted | CI run O |
| bias start-up, zero state and PD release | <= 5 us | 0.73 / 1.69 / 0.62 / 0.33 us | extracted OTA | CI run O |
| power-down current, clock stopped (ff_hot) | <= 5 uA | 1.86 uA with the reference, VCM and input pin currents as magnitudes | schematic, kit-cell controller | CI run O |
| controller outputs more than 10% from a rail through PD release (own row) | 0 | 0 at ss_cold and at ff_hot | schematic, kit-cell controller | CI run O |
| first START after release and TIE, error of its edges (own row) | <= 5 ns | 1.73 ns at ss_cold, 0.72 ns at ff_hot (TIE falls 1.47 and 0.60 ns from its edge) | same | CI run O |
| output common mode within 5 mV of VCM after PD release | printed | back inside the band 1.31 / 1.32 us after release at tt and ss_cold, ending 3.0 and 2.1 mV from VCM; at ss_hot and ff_hot its mean stays 4.5 and 8.2 mV from VCM, outside the band | extracted OTA | CI run O |
| cyclic-ratio error after trim, 30 samples | <= 0.1 % | worst 0.050 / 0.088 / 0.059 / 0.057 %, every sample met | extracted OTA | CI run O |
| integrator settling after a 0.495 V transfer step (own row) | <= 120 ppm | 34.0 / 1596 / 8.9 / 11.3 ppm, missed at ss_cold | extracted OTA | CI run O |
| SNDR, noise, logic, flow | | not built yet | | signoff/pending |

The stage bench also prints the stage parameters that the model will take (alpha, beta, gamma
and delta with d not zero, the integrator's leakage and the stage offset). Their figures at
every corner, and how each is measured, are in doc/stage.md.

CI run O is a whole `.ci/run` on a clean clone of commit 20cb650, with an empty HOME, started at
17:57 on an otherwise idle machine with 8 cores. It ended with exit status 0 after about 4400 s
(73 minutes, of which the sign-off took 4370 s): SIGNOFF OPEN for hybrid_adc, with every failing
item in signoff/pending, and SIGNOFF PASS for the drawn OTA. Its ngspice runs took 490.3
CPU-minutes, and the script with everything it ran 496 CPU-minutes. The commits after 20cb650
change documents, one comment and the sweep record's code (one helper, with its tests
passing), none of them a bench that CI runs. Every figure of CI run O equals that of CI run N on
adeb56e, whose circuits are the same, but for the start-up times, whose bench now takes the last
time outside the band (doc/failures/startup-window-no-crossing.md).

CPU time of the ngspice runs of CI run O by bench, polled every 2 s by hybrid_adc/cpu_watch.py:

| Bench | ngspice runs | CPU-minutes |
|---|---|---|
| wakeup (a woken and a settled conversion at each corner) | 8 | 180.1 |
| agreement (eight conversions, one a case) | 8 | 161.7 |
| pd_release (ss_cold and ff_hot) | 2 | 46.0 |
| cyclic_ratio (30 samples at each corner, one typical search a sample) | 120 | 42.1 |
| stage (two runs at each corner) | 8 | 24.2 |
| conversion (one conversion and the controller's current run) | 2 | 23.4 |
| startup, the planted start-up fault, powerdown, ota_ac, ota_dc, and one run outside build/signoff | 18 | 12.9 |
| total | 166 | 490.3 |

Against CI run N (717.8 CPU-minutes, 6510 s), cyclic_ratio fell from 119.3 to 42.1
CPU-minutes, because a sample's word search at typical now runs once for all four corners, with
the same words and ratios. The long transients took less CPU time each because fewer runs
shared the cores. The sign-off starts pd_release, the last of its rows, 47 minutes in, and its
two runs of about 31 minutes each set the end of the run.

One transistor-level conversion of -0.49 V at tt (16.35 us simulated, 454 MOSFETs with the
folded extracted OTA, the controller and the power-down logic in d_cosim) took 1275 CPU-seconds
(21.3 CPU-minutes) in CI run O, while 10 to 13 ngspice runs shared the 8 cores, against the
budget of 8 CPU-minutes. Moving the power-down logic out of the long runs cut the load time of a
Newton iteration by 23 %, and xtrtol = 7 was not kept because it stopped sweep runs
(doc/failures/sim-conversion-cpu-time.md). The whole sign-off is thus twice the aim of 240
CPU-minutes, and its wall time over the aim of 60 minutes. The landing of the previous release
took 6698 s in CI.

Records of runs outside CI are in doc/. doc/sweep-reference.md holds `make sweep` on commit
a6b9916, whose circuits are those of this release: 16 DC inputs at tt and 4 at each other
corner, each a whole conversion in its own ngspice job at the settings of the macro transients.
All 28 runs ended, every code within 1 LSB of floor(2048 + 2048 x), and a conversion at tt took
1054 to 1198 CPU seconds while 7 to 15 ngspice runs shared the 8 cores. The same sweep with
xtrtol = 7 stopped two of its first eight runs on "timestep too small" and was stopped by hand,
so no solver setting was changed (doc/failures/sim-conversion-cpu-time.md). doc/crossed.md
holds the block benches at the crossed corners (`make crossed`, with the extracted OTA): 74 of
75 figures are met, and the OTA's unity-gain bandwidth misses at the fast process with wcs
passives (62.87 MHz), as it does at ss_hot. doc/ratio_check.md compares the stage bench's
doubling ratio with cyclic_ratio's short runs (`make ratio-check`, missed at tt and ss_cold on
commit 680cf06, and on 0cf6426 with the present OTA by 0.051 and 0.227 %), and
doc/failures/ratio-check-stage.md separates the difference at tt.

Rows that are not met yet are listed, with their reasons, in signoff/pending, which CI prints
at the end of every run.

## Ports

| Pin | Direction | Description |
|---|---|---|
| VINP, VINN | analog in | input, 1.0 Vppd differential full scale around VCM |
| VREFP, VREFN, VCM | analog in | bench reference: 0.85 V, 0.35 V and 0.6 V |
| CLK | in | 5 MHz conversion clock |
| RST_N | in | asynchronous reset, active low |
| PD | in | power-down, active high: bias, OTA, clock phases and the controller's supply off |
| START | in | a conversion begins at the first rising CLK edge with START high; conversions follow back to back while it stays high |
| TRIM[4:0] | in | cyclic doubling-ratio trim, 0.1 % a step, code 16 nominal |
| DOUT[11:0] | out | offset-binary code |
| DRDY | out | high for one clock when DOUT holds a new code |
| VDDA, VDDD, VSS | supply | 1.2 V analog, 1.2 V logic, ground |

After PD is released, CLK must run and START must stay low for 5 us, so that the bias, the
OTA and its switched-capacitor common-mode feedback settle before the first conversion. For 5
clocks after every reset, PD release included, the controller raises TIE, which holds the OTA's
CMFB node on its replica's gate and its outputs on VCM, and a START in that time waits for TIE
to fall. DOUT and DRDY change at clock 73 of the conversion that made the code. A conversion stopped by PD or
RST_N never raises DRDY.

## Using the project

You need the tools of the chip machine image (ngspice 45 with d_cosim and Icarus, Yosys with
read_slang, OpenROAD with the stock OpenROAD-flow-scripts under FLOW_HOME, KLayout, the IHP
SG13G2 kit under PDK_ROOT) and the sign-off command `signoff`, which judges
every row of the specification. Only a run whose last line is SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed is on signoff/pending.

Two commands do all the set-up on a fresh machine. This one builds the controller and the OTA
layout with its extraction, installs the Python packages and converts one DC input (-0.49 V) at typical
at transistor level, printing its code against the ideal one:

    make convert

This one builds everything and passes the tests:

    make test

`make signoff` runs the whole sign-off, and `.ci/run` is what CI runs: the tests, `signoff run`
on each configuration in signoff/, and the list of open items.

The records of doc/ come from targets that CI does not run, because they take too long for it. `make sweep` converts its 28 DC inputs at the solver settings named by SWEEP_SETTINGS
(`reference` unless set, see CONVERSION_SETTINGS in hybrid_adc/transient.py) into
doc/sweep-SETTINGS.md, and `make sweep-compare` compares the codes of the reference sweep with
those of SWEEP_COMPARED, input by input, in doc/sweep-compare.md. `make crossed` and
`make ratio-check` write doc/crossed.md and doc/ratio_check.md.

`make flow` places and routes the controller and writes its kit-cell netlist (part of `make
all`), and `make logic` runs the controller's Icarus testbench and reset test. `make trim-word`
picks the trim word of the nominal design at typical with the production trim procedure and
writes circuits/trim_word.spice, which every bench includes. `make plots` draws the datasheet's
curves in doc/plots from runs at typical.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, the core that connects the analog blocks and the macro that adds the power-down logic |
| layout/ | the OTA's layout script, the finger folding of its extraction, its plot and its guide |
| rtl/ | the controller, the level twin of the power-down logic and their d_cosim wrapper |
| flow/ | the controller's configuration and constraints for the stock OpenROAD flow |
| benches/ | ngspice decks of the sign-off benches and of the block benches, and the configuration of the crossed corners |
| hybrid_adc/ | the conversion equations, the command benches and their measurement code |
| signoff/ | the sign-off configurations of the macro and of the drawn OTA, the specification's limits and the open items |
| tests/ | pytest tests; tests/cases holds the inputs that the project writes, tests/faults the planted faults |
| doc/ | the design review table, the datasheet, the records of runs outside CI and the notes on each design failure |
