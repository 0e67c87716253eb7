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
schematic netlists with estimated wire loads, and the controller is the routed netlist of the
stock OpenROAD flow in kit cells. SNDR and noise come from the conversion equations with the
block parameters that the model bench measures at the same corner. Each figure names the run
that made it, and the runs are described below the table. The same benches run in CI on every
landing. Figures give tt / ss_cold / ss_hot / ff_hot where a row binds at every corner.

| Row of the specification | Limit | Result | Source | Run |
|---|---|---|---|---|
| SNDR at 1 kHz after trim | >= 68 dB (stretch 71 dB) | 72.21 / 72.25 / 72.01 / 72.07 dB, stretch met | model, block parameters from the extracted OTA and the schematic blocks | CI run P |
| input-referred rms noise | <= 60 uV | 40.29 / 39.73 / 43.31 / 44.25 uV, an estimate from kT/C and .noise | model, same | CI run P |
| conversion code error, DC input (tt) | <= 4 LSB | 0 LSB at -0.49 V (code 40) | extracted OTA | CI run P |
| supply current while converting (tt) | <= 500 uA | 196.3 uA: core 187.0 uA, routed controller and power-down logic 9.3 uA (kit-cell run weighted to one conversion) | extracted OTA | CI run P |
| model against transistors, DC inputs at residue transitions (tt) | <= 2 LSB | at most 1 LSB: transistors 96, 1184, 2912, 4000 at first-stage transitions and 56, 1400, 2696, 4040 at transitions of the over-range digit, each the ideal code; the model with the tt block parameters gives 97, 1184, 2911, 3999, 57, 1400, 2695, 4039 | extracted OTA | CI run P |
| wake-up against settled, 0.2504 V | <= 2 LSB | 0 LSB at every corner (woken and settled code 3073) | extracted OTA | CI run P |
| settled code error, 0.2504 V | <= 4 LSB | 0 LSB at every corner (ideal code 3073) | extracted OTA | CI run P |
| OTA DC gain over +/-0.4 V | >= 60 dB | 75.6 / 67.1 / 70.0 / 74.1 dB | extracted | CI run P |
| OTA gain over +/-0.3 V | printed | 76.7 / 73.5 / 72.8 / 74.4 dB | extracted | CI run P |
| OTA unity-gain bandwidth | >= 70 MHz | 79.0 / 159.4 / 62.5 / 78.8 MHz, missed at ss_hot | extracted | CI run P |
| OTA phase margin | >= 60 deg | 88.1 / 110.0 / 87.2 / 74.7 deg | extracted | CI run P |
| CMFB loop phase margin | >= 60 deg | 88.2 / 88.1 / 90.0 / 91.0 deg | extracted | CI run P |
| OTA supply current | budget 250 uA | 153.1 / 103.2 / 153.0 / 226.5 uA | extracted | CI run P |
| drawn OTA alone, gain over +/-0.4 V (signoff/ota.toml) | >= 60 dB | DRC clean, LVS match, SIGNOFF PASS | extracted | CI run P |
| bias start-up, zero state and PD release | <= 5 us | 0.73 / 1.69 / 0.62 / 0.33 us | extracted OTA | CI run P |
| power-down current, clock stopped (ff_hot) | <= 5 uA | 1.86 uA (analog 0.78, logic 0.75, reference, VCM and input pins 0.34 as magnitudes) | schematic, routed controller | CI run P |
| controller outputs more than 10% from a rail through PD release (own row) | 0 | 0 at ss_cold and at ff_hot | schematic, routed controller | CI run P |
| first START after release and TIE, error of its edges (own row) | <= 5 ns | 2.46 ns at ss_cold, 1.10 ns at ff_hot; the header drops 14.8 and 32.6 mV on average with 562 and 1264 uA of inrush | same | CI run P |
| output common mode within 5 mV of VCM after PD release | printed | back inside the band 1.31 / 1.32 us after release at tt and ss_cold, 3.0 and 2.1 mV from VCM; at ss_hot and ff_hot its mean stays 4.5 and 8.2 mV from VCM, outside the band | extracted OTA | CI run P |
| cyclic-ratio error after trim, 30 samples | <= 0.1 % | worst 0.051 / 0.088 / 0.060 / 0.070 %, every sample met, the word picked by the production trim procedure (16 or 17) | extracted OTA | CI run P |
| integrator settling after a 0.495 V transfer step (own row) | <= 120 ppm | 34.0 / 1596 / 8.9 / 11.3 ppm, missed at ss_cold | extracted OTA | CI run P |
| controller testbench against the model | 0 failures | 0 in 150 records, 141 codes checked | RTL in Icarus | CI run P |
| controller outputs unknown after reset and in power-down | 0 | 0 | RTL in Icarus | CI run P |
| routed controller, setup and hold slack, slow and fast corners, 5 % derate | >= 0 ns | setup 0.583 ns, hold 0.114 ns | stock OpenROAD flow | CI run P |
| routed controller, routing and DRC violations | 0 | 0 (the kit's 15 whole-chip density items are printed apart, see the datasheet) | stock OpenROAD flow | CI run P |
| planted faults | caught | 4 of 4: bias_kick_net (startup), cx_unit_length (sndr; 64.26 dB with gamma +4.95 % in `signoff sim ... model --corner tt` on a patched copy of e4a6814), ctrl_count_direction (logic_bench), ota_top_via (OTA LVS) | | CI run P |

The model bench's block runs, their parameters at every corner and the noise estimate are
described in doc/datasheet.md, with the datasheet's curves. The stage bench prints the
transfer parameters that the model takes, and doc/stage.md describes how each is measured.

CI run P is a whole `.ci/run` on a clean clone of commit 81d30c1, with an empty HOME, started
at 21:40 on an otherwise idle machine with 8 cores. It ended with exit status 0 after about
3870 s (65 minutes, of which the sign-off took 3615 s): SIGNOFF OPEN for hybrid_adc, with the
two failing rows (ota_ugbw at ss_hot and stage_settling at ss_cold) in signoff/pending, every
planted fault caught, and SIGNOFF PASS for the drawn OTA. Its ngspice runs took 355.3
CPU-minutes, and the script with everything it ran 370 CPU-minutes. The commits after 81d30c1
change documents and three shared functions, run whole again in CI run Q.

CI run Q repeated the whole `.ci/run` in a fresh clone of commit 4ed9bc0 in an empty folder,
with an empty HOME, started at 23:00 on the otherwise idle machine, after the commits that made
the logic benches, the model bench and the datasheet share one transition sweep, one Icarus
compile step and one parameter-and-noise function. It ended with exit status 0 after 3328 s (55
minutes, of which the sign-off took 3083 s), with the same verdicts and every figure of the
table equal to CI run P's. Its ngspice runs took 302.8 CPU-minutes, the script with everything
it ran 316.6 CPU-minutes, and one conversion at tt 630 CPU-seconds (10.5 CPU-minutes). The
commits after 4ed9bc0 change documents and pending reasons only.

CPU time of the ngspice runs of CI run P by bench, polled every 2 s by hybrid_adc/cpu_watch.py:

| Bench | ngspice runs | CPU-minutes |
|---|---|---|
| wakeup (a woken and a settled conversion at each corner) | 8 | 106.2 |
| agreement (eight conversions, one a case, and one set of block runs) | 12 | 99.2 |
| pd_release (ss_cold and ff_hot) | 2 | 39.1 |
| cyclic_ratio (30 samples at each corner, one typical pick a sample) | 120 | 29.6 |
| model (block runs at each corner) | 16 | 21.7 |
| the planted Cx fault (the model bench at each corner) | 16 | 21.2 |
| conversion (one conversion and the controller's current run) | 2 | 15.0 |
| stage (two runs at each corner) | 8 | 13.9 |
| startup, the planted start-up fault, powerdown, ota_ac, ota_dc | 17 | 9.5 |
| total | 201 | 355.3 |

The long transients took less CPU time each than in CI run O (490.3 CPU-minutes), because
fewer runs shared the cores at a time. The sign-off starts its jobs in the order of its rows, so
pd_release, the last of them, began about 32 minutes in, and its two runs of about 20 minutes
each set the end of the run together with the planted faults.

One transistor-level conversion of -0.49 V at tt (16.35 us simulated, 454 MOSFETs with the
folded extracted OTA, the controller and the power-down logic in d_cosim) took 767 CPU-seconds
(12.8 CPU-minutes) in CI run P, against the budget of 8 CPU-minutes, and 1275 CPU-seconds in CI
run O, when more runs shared the cores. xtrtol = 7 was not kept because it stopped sweep runs
(doc/failures/sim-conversion-cpu-time.md). In CI run P the sign-off thus took about one and a
half times the aim of 240 CPU-minutes and just over the 60-minute aim of wall time, and in CI
run Q about 1.3 times the CPU aim within the wall-time aim.

Records of runs outside CI are in doc/. doc/sweep-reference.md holds `make sweep` on commit
a6b9916, whose comparators still sampled the outputs on P2 and whose trim word was 16, and it has
not been run since they changed: 16 DC inputs at tt and 4 at each other
corner, each a whole conversion in its own ngspice job at the settings of the macro transients.
All 28 runs ended, every code within 1 LSB of floor(2048 + 2048 x), and a conversion at tt took
1054 to 1198 CPU seconds while 7 to 15 ngspice runs shared the 8 cores. The same sweep with
xtrtol = 7 stopped two of its first eight runs on "timestep too small" and was stopped by hand,
so no solver setting was changed (doc/failures/sim-conversion-cpu-time.md). doc/crossed.md
holds the block benches at the crossed corners (`make crossed`, with the extracted OTA, run before
the comparators' sampling gates changed): 74 of 75 figures are met, and the OTA's unity-gain
bandwidth misses at the fast process with wcs passives (62.87 MHz), as it does at ss_hot. doc/ratio_check.md compares the stage bench's
doubling ratio with cyclic_ratio's (`make ratio-check` on 47cea8c): they agree within 0.013 % at
tt and lie 0.075 % apart at ss_cold, against 0.02 %. doc/failures/ratio-check-stage.md holds the
earlier runs against cyclic_ratio's short runs of the integrator alone.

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
| TRIM[4:0] | in | cyclic doubling-ratio trim, 0.1 % a step, code 16 mid-range, code 17 for the nominal design |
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
