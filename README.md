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
   enables |         | P1 P2 P1E P2E STB                    |
        +--+----+  +-+------+                               |
        |adc_ctrl| | clkgen |<-- CLK                        |
        +--+----+  +--------+                               |
           +-----> DOUT[11:0], DRDY <-----------------------+
```

Every analog block is a hand-written SPICE subcircuit in circuits/, one block a file, on
sg13_lv devices, cap_cmim and rppd. circuits/adc_core.spice connects them. The controller is
synthesizable SystemVerilog in rtl/adc_ctrl.sv; in every transient it runs in ngspice's
d_cosim with Icarus, and Yosys maps it to the kit's cells for the power-down and pd_release
benches and for its share of the supply current. The controller runs on its own rail, which a
PMOS header in swdrv switches off in power-down. Its reset is held until the rail is back up,
and its outputs reach the rest of the macro through clamp gates on VDDD, which hold the idle
levels until the controller is out of reset.

## Results

All figures are on the schematic netlists with estimated wire loads, since no block is drawn
yet. Each one comes from the run named beside it, and the runs are described below the table.
The same benches run in CI on every landing.

| Row of the specification | Limit | Result | Corners | Run |
|---|---|---|---|---|
| conversion code error, DC inputs | <= 4 LSB | 0 LSB at -0.49 V and +0.1234 V (codes 40 and 2553) | tt | CI run I |
| supply current while converting | <= 500 uA | 215.7 uA: core 207.1 uA, controller 8.6 uA (kit-cell run weighted to one conversion) | tt | CI run I |
| model against transistors, DC inputs at residue transitions | <= 2 LSB | 0 LSB in all eight cases, every code equal to the model's | tt | CI run I |
| wake-up against settled | <= 2 LSB | 0 LSB in both cases (+0.49 V and +1.1 mV) at every corner | all | CI run I |
| settled code error | <= 4 LSB | 1 LSB at every corner (4054 against 4055 at +0.49 V at ss_cold, ss_hot and ff_hot; 2053 against 2052 at +1.1 mV at tt) | all | CI run I |
| OTA DC gain over +/-0.4 V | >= 60 dB | 68.4 / 56.8 / 53.3 / 69.5 dB, missed at the 1.08 V corners | tt / ss_cold / ss_hot / ff_hot | CI run I |
| OTA gain over +/-0.3 V | printed | 71.1 / 62.1 / 62.2 / 71.1 dB | same | CI run I |
| OTA unity-gain bandwidth | >= 70 MHz | 79.3 / 171.5 / 69.3 / 99.4 MHz, missed at ss_hot | same | CI run I |
| OTA phase margin | >= 60 deg | 92.7 / 111.9 / 94.8 / 88.7 deg | same | CI run I |
| CMFB loop phase margin | >= 60 deg | 85.9 / 82.5 / 86.7 / 86.3 deg | same | CI run I |
| OTA supply current | budget 250 uA | 167.7 / 113.0 / 168.1 / 248.3 uA | same | CI run I |
| bias start-up, zero state and PD release | <= 5 us | 0.92 / 1.53 / 0.77 / 0.55 us | same | CI run I |
| power-down current, clock stopped | <= 5 uA | 1.88 uA: VDDA 0.80 uA, VDDD 0.71 uA, reference, VCM and input pins 0.36 uA | ff_hot | signoff sim powerdown on commit 7c8b576 |
| controller outputs more than 10% from a rail through PD release (own row) | 0 | 0 of 408 samples at every corner | all | signoff sim pd_release on commit 7c8b576 (tt on abb654d) |
| first START after release and TIE, error of its edges (own row) | <= 5 ns | 0.93 / 1.51 / 1.36 / 0.63 ns | tt / ss_cold / ss_hot / ff_hot | same |
| output common mode within 5 mV of VCM after PD release | printed | 1.14 / 1.13 / 1.14 us, never at ff_hot (-4.5 mV mean) | tt / ss_cold / ss_hot / ff_hot | signoff sim startup on commit fb31e76 |
| cyclic-ratio error after trim, 30 samples | <= 0.1 % | worst 0.049 / 0.198 / 0.073 / 0.078 %, 16 of 30 samples over at ss_cold | tt / ss_cold / ss_hot / ff_hot | CI run I |
| SNDR, noise, logic, flow | | not built yet | | signoff/pending |

Rows that name a commit come from `signoff sim` of that one bench at the corners given, run on
this machine outside CI. The controller's supply is switched off in power-down since commit
3c6cb42, and no CI run has covered that design yet.

CI run I is a whole `.ci/run` on a clean clone of commit 14c5dee, with an empty HOME, on this
machine's 8 cores. It took 92 minutes of wall time (5496 s), of which about the first 20 minutes
shared the cores with two hand-run ngspice processes of the wake-up bench at ss_cold, and ended
in SIGNOFF OPEN with the rows of signoff/pending open. All 18 of its whole-macro transients ran
to their ends. CI run J, the same on commit c8e6119 (which changes only documents and pending
reasons after 14c5dee) with nothing else running, took 73 minutes (4398 s), ended in SIGNOFF
OPEN and printed every figure of the table above as CI run I did. The run before them, CI run H
on 1e64655, took 84 minutes and stopped the near-full-scale wake-up case at ss_cold at a
comparator strobe while the macro idled after PD release with both comparators on exactly
balanced inputs; since 14c5dee the controller injects the RSD reference into the comparators
while it idles (doc/failures/sim-strobe-stepped-over.md).

One transistor-level conversion at tt (17.2 us simulated, 436 MOSFETs, the controller in
d_cosim) took 1011 and 1015 CPU-seconds (16.9 CPU-minutes) in CI run J, on one thread while 13
ngspice runs shared the 8 cores, and 1190 and 1153 CPU-seconds in CI run I, where two hand runs
shared the cores for their first 7 minutes. That is over the 10-minute budget. The same
conversions took 848 and 806 CPU-seconds in CI run G with trapezoidal integration, so Gear costs
about a fifth to two fifths more; doc/failures/sim-conversion-cpu-time.md gives what was tried. The
cyclic_ratio bench took 35 to 48 CPU-seconds a sample on average over the four corners in CI run
J. The whole CI took 73 minutes in CI run J, over the 60-minute aim.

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
to fall. DOUT
and DRDY change at clock 73 of the conversion that made the code. A conversion stopped by PD or
RST_N never raises DRDY.

## Using the project

You need the tools of the chip machine image (ngspice 45 with d_cosim and Icarus, Yosys with
read_slang, the IHP SG13G2 kit under PDK_ROOT) and the sign-off command `signoff`, which judges
every row of the specification. Only a run whose last line is SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed is on signoff/pending.

Two commands do all the set-up on a fresh machine. This one builds the controller, installs the
Python packages and converts two DC inputs at typical at transistor level, printing each code
against the ideal one:

    make convert

This one builds everything and passes the tests:

    make test

`make signoff` runs the whole sign-off, and `.ci/run` is what CI runs: the tests, `signoff run`
on each configuration in signoff/, and the list of open items.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the core that connects them |
| rtl/ | the controller, its d_cosim wrapper and the Yosys script |
| benches/ | ngspice decks of the sign-off benches and of the block benches |
| hybrid_adc/ | the conversion equations, the command benches and their measurement code |
| signoff/ | the sign-off configuration, the specification's limits and the open items |
| tests/ | pytest tests; tests/cases holds the inputs that the project writes |
| doc/ | the design review table and the notes on each design failure |
