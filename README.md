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
| SNDR at 1 kHz after trim | >= 68 dB (stretch 71 dB) | 72.12 / 72.30 / 72.11 / 72.04 dB, stretch met | model, block parameters from the extracted OTA and the schematic blocks | CI run R |
| input-referred rms noise | <= 60 uV | 40.00 / 38.83 / 42.99 / 44.01 uV, an estimate from kT/C and .noise | model, same | CI run R |
| conversion code error, DC input (tt) | <= 4 LSB | 0 LSB at -0.49 V (code 40) | extracted OTA | CI run R |
| supply current while converting (tt) | <= 500 uA | 196.6 uA: core 187.3 uA, routed controller and power-down logic 9.3 uA (kit-cell run weighted to one conversion) | extracted OTA | CI run R |
| model against transistors, DC inputs at residue transitions (tt) | <= 2 LSB | at most 1 LSB: transistors 96, 1184, 2912, 4000 at first-stage transitions and 56, 1400, 2696, 4040 at transitions of the over-range digit, each the ideal code; the model with the tt block parameters gives 97, 1184, 2911, 3999, 57, 1400, 2695, 4039 | extracted OTA | CI run R |
| wake-up against settled, 0.2504 V | <= 2 LSB | 0 LSB at every corner (woken and settled code 3073, 3074 at ss_cold) | extracted OTA | CI run R |
| settled code error, 0.2504 V | <= 4 LSB | 0 / 1 / 0 / 0 LSB (ideal code 3073) | extracted OTA | CI run R |
| OTA DC gain over +/-0.4 V | >= 60 dB | 75.6 / 67.1 / 70.0 / 74.1 dB | extracted | CI run R |
| OTA gain over +/-0.3 V | printed | 76.6 / 73.5 / 72.7 / 74.3 dB | extracted | CI run R |
| OTA unity-gain bandwidth | >= 70 MHz | 77.3 / 138.4 / 61.0 / 77.5 MHz, missed at ss_hot | extracted | CI run R |
| OTA phase margin | >= 60 deg | 87.9 / 107.8 / 86.7 / 74.9 deg | extracted | CI run R |
| CMFB loop phase margin | >= 60 deg | 88.2 / 87.3 / 90.0 / 91.1 deg | extracted | CI run R |
| OTA supply current | budget 250 uA | 153.1 / 103.2 / 153.0 / 226.5 uA | extracted | CI run R |
| drawn OTA alone, gain over +/-0.4 V (signoff/ota.toml) | >= 60 dB | DRC clean, LVS match, SIGNOFF PASS | extracted | CI run R |
| bias start-up, zero state and PD release | <= 5 us | 0.73 / 1.69 / 0.62 / 0.33 us | extracted OTA | CI run R |
| power-down current, clock stopped (ff_hot) | <= 5 uA | 1.86 uA (analog 0.78, logic 0.75, reference, VCM and input pins 0.34 as magnitudes), with both comparators' held decisions set for the operating point | schematic, routed controller | `signoff sim ... powerdown --corner ff_hot` on 0ee9432 |
| controller outputs more than 10% from a rail through PD release (own row) | 0 | 0 at ss_cold and at ff_hot | schematic, routed controller | CI run R |
| first START after release and TIE, error of its edges (own row) | <= 5 ns | 2.46 ns at ss_cold, 1.10 ns at ff_hot; the header drops 14.8 and 32.6 mV on average with 562 and 1264 uA of inrush | same | CI run R |
| output common mode within 5 mV of VCM after PD release | printed | back inside the band 1.31 / 1.32 us after release at tt and ss_cold, 3.0 and 2.1 mV from VCM; at ss_hot and ff_hot its mean stays 4.5 and 8.2 mV from VCM, outside the band | extracted OTA | CI run R |
| cyclic-ratio error after trim, 30 samples | <= 0.1 % | fails at ss_cold: worst 0.051 / 0.113 / 0.066 / 0.058 %, sample 28 over the limit at ss_cold; at ff_hot samples 1, 2 and 24 read no ratio, their output common mode 54 to 66 mV from VCM against the bench's 50 mV; the word picked by the production trim procedure (16 or 17) | cyclic_ratio bench: analog core with clkgen, swdrv and both comparators, extracted OTA | CI run R |
| integrator settling after a 0.495 V transfer step (own row) | <= 120 ppm | 31.7 / 2019 / 11.1 / 16.0 ppm, missed at ss_cold | extracted OTA | CI run R |
| controller testbench against the model | 0 failures | 0 in 150 records, 141 codes checked | RTL in Icarus | CI run R |
| controller outputs unknown after reset and in power-down | 0 | 0 | RTL in Icarus | CI run R |
| routed controller, setup and hold slack, slow and fast corners, 5 % derate | >= 0 ns | setup 0.583 ns, hold 0.114 ns | stock OpenROAD flow | CI run R |
| routed controller, routing and DRC violations | 0 | 0 (the kit's 15 whole-chip density items are printed apart, see the datasheet) | stock OpenROAD flow | CI run R |
| planted faults | caught | 4 of 4: bias_kick_net (startup), cx_unit_length (sndr; 64.26 dB with gamma +4.95 % in `signoff sim ... model --corner tt` on a patched copy of e4a6814), ctrl_count_direction (logic_bench), ota_top_via (OTA LVS) | | CI run R |

The model bench's block runs, their parameters at every corner and the noise estimate are
described in doc/datasheet.md, with the datasheet's curves. The stage bench prints the
transfer parameters that the model takes, and doc/stage.md describes how each is measured.

CI run R is a whole `.ci/run` on a clean clone of commit e19dbe9, with an empty HOME, started
at 19:14 on an otherwise idle machine with 8 cores. It ended after 4468 s (74 minutes, of which
the sign-off took 4238 s) with exit status 1: SIGNOFF FAIL for hybrid_adc, because the
power-down row read 63.5 uA at ff_hot, every other failing row (ota_ugbw at ss_hot,
stage_settling at ss_cold and cyclic_ratio) open in signoff/pending, every planted fault caught,
and SIGNOFF PASS for the drawn OTA. The power-down bench had started both comparators' held
decisions at their balanced point; commit 0ee9432 sets them for the operating point and reads
1.86 uA (doc/failures/powerdown-comparator-latch.md). The commits after e19dbe9 change that
bench, one test helper and documents only. Its ngspice runs took 443.7 CPU-minutes, and the
script with everything it ran 456.9 CPU-minutes.

CPU time of the ngspice runs of CI run R by bench, polled every 2 s by hybrid_adc/cpu_watch.py:

| Bench | ngspice runs | CPU-minutes |
|---|---|---|
| cyclic_ratio (30 samples at each corner through the analog core, one typical pick a sample, four settling counts) | 124 | 183.1 |
| wakeup (a woken and a settled conversion at each corner) | 8 | 82.7 |
| agreement (eight conversions, one a case, and one set of block runs) | 12 | 77.7 |
| pd_release (ss_cold and ff_hot) | 2 | 31.9 |
| the planted Cx fault (the model bench at each corner) | 16 | 19.2 |
| model (block runs at each corner) | 16 | 17.9 |
| conversion (one conversion and the controller's current run) | 2 | 11.8 |
| stage (two runs at each corner) | 8 | 11.3 |
| startup, the planted start-up fault, powerdown, ota_ac, ota_dc | 17 | 8.0 |
| total | 205 | 443.7 |

The cyclic_ratio bench runs the analog core with clkgen, swdrv and both comparators, and it
took 183.1 CPU-minutes against 29.6 in CI run P, when it ran the integrator alone with stand-ins
for the comparators. The sign-off starts its jobs in the order of its rows, so pd_release, the
last of them, began about 45 minutes in, and its two runs set the end of the run.

One transistor-level conversion of -0.49 V at tt (16.35 us simulated, 454 MOSFETs with the
folded extracted OTA, the controller and the power-down logic in d_cosim) took 593 CPU-seconds
(9.9 CPU-minutes) in CI run R, against the budget of 8 CPU-minutes. xtrtol = 7 was not kept
because it stopped sweep runs (doc/failures/sim-conversion-cpu-time.md). In CI run R the
sign-off thus took about 1.8 times the aim of 240 CPU-minutes and 71 minutes against the
60-minute aim of wall time.

Records of runs outside CI are in doc/. doc/sweep-reference.md holds `make sweep` on commit
a6b9916, whose comparators still sampled the outputs on P2 and whose trim word was 16, and it
has not been run since they changed: 16 DC inputs at tt and 4 at each other corner, each a whole
conversion in its own ngspice job at the settings of the macro transients. All 28 runs ended,
every code within 1 LSB of floor(2048 + 2048 x), and a conversion at tt took 1054 to 1198 CPU
seconds while 7 to 15 ngspice runs shared the 8 cores. The same sweep with xtrtol = 7 stopped
two of its first eight runs on "timestep too small" and was stopped by hand, so no solver
setting was changed (doc/failures/sim-conversion-cpu-time.md). doc/crossed.md holds the block
benches at the crossed corners (`make crossed`, with the extracted OTA, run before the
comparators' sampling gates changed): 74 of 75 figures are met, and the OTA's unity-gain
bandwidth misses at the fast process with wcs passives (62.87 MHz), as it does at ss_hot.
doc/ratio_check.md compares the stage bench's doubling ratio with cyclic_ratio's (`make
ratio-check` on 47cea8c): they agree within 0.013 % at tt and lie 0.075 % apart at ss_cold,
against 0.02 %. doc/failures/ratio-check-stage.md holds the earlier runs against cyclic_ratio's
short runs of the integrator alone.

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
