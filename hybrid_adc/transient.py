"""Transistor-level runs of the whole macro and of the kit-cell controller."""

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import readout
from .trim import nominal_word

ROOT = Path(__file__).resolve().parent.parent
VREF = 0.5
CLOCK = 200e-9
# Longest time step of a macro transient. The kit's MOS models are compiled Verilog-A, which
# ngspice evaluates at the last Newton iterate; an iterate that runs off to NaN on a long step
# into a strobe edge is never left again, and the run stops on "timestep too small". Longer
# steps, with or without KLU, stopped 2 of 7 sweep conversions at tt at the strobe edge
# (doc/failures/sim-conversion-cpu-time.md).
MAX_STEP = 0.5e-9
# Gear integration, because trapezoidal runs still stopped at strobe edges
SOLVER = (".option method=gear",)
# Solver settings that a whole conversion can take. make sweep runs its inputs at any of them, so
# that a setting is compared code by code with the reference before a bench takes it
# (doc/sweep-compare.md). CONVERSION names the one that the conversion, agreement and wake-up benches use.
CONVERSION_SETTINGS = {
    "reference": SOLVER,
    # The local truncation error is allowed 7 times the default: fewer time points at the edges
    "xtrtol7": (".option method=gear xtrtol=7",),
}
CONVERSION = "reference"
# Clocks 1 to 73 read a decision of the conversion
DECISION_CLOCKS = 73
ERRORS = re.compile(r"(?m)^\s*(Error|ERROR|Fatal)\b.*|Timestep too small.*|simulation\(s\) aborted.*|no such vector.*")


@dataclass(frozen=True)
class Timing:
    """When PD falls, CLK starts, RST_N rises and START is high, and where clock 0 of the first conversion falls."""

    powered_down: int
    pd_release: float
    clock_start: float
    reset: float
    start: float
    start_stop: float
    clock0: float

    def params(self):
        return (f"pd0={self.powered_down} tpd={self.pd_release:g} tclk={self.clock_start:g} trst={self.reset:g} "
                f"tstart={self.start:g} tstop={self.start_stop:g}")

    def drdy(self, conversion=1):
        """Time of the rising CLK edge that raises DRDY of the given conversion."""
        return self.clock0 + ((conversion - 1) * 80 + 73) * CLOCK


# A powered macro: the operating point with PD low and RST_N low, where the clamps hold TIE high
# and so the CMFB node on its replica's gate. Reset is released at 0.1 us, TIE falls at the fifth
# edge (1.0 us), and the conversion begins 0.6 us later, after the output common mode has settled.
SETTLED = Timing(powered_down=0, pd_release=1e-9, clock_start=0, reset=0.1e-6, start=1.55e-6, start_stop=1.95e-6, clock0=1.6e-6)

# Wake-up: the operating point in power-down with CLK stopped, PD released and CLK started at
# 0.2 us, and the conversion begun at the edge 5 us after the release
WOKEN = Timing(powered_down=1, pd_release=0.2e-6, clock_start=0.2e-6, reset=0.1e-6, start=5.15e-6, start_stop=5.55e-6, clock0=5.2e-6)


class SimulationError(Exception):
    cpu_s = None


def settings():
    """What signoff passes to a command: header, cell netlist, run folder, supply."""
    try:
        return {
            "header": Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
        }
    except KeyError as missing:
        raise SimulationError(f"{missing} is not set: run this bench through signoff") from None


def trim_params(word):
    return " ".join(f"trim{bit}={(word >> bit) & 1}" for bit in range(5))


def controller_model(folder):
    """The Icarus image of the controller, linked into the run folder because ngspice lowers the case of sim_args."""
    image = ROOT / "build/rtl/adc_ctrl_cosim.vvp"
    if not image.is_file():
        raise SimulationError(f"{image} is missing: run make first")
    link = Path(folder) / "adc_ctrl_cosim.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(image)
    return "./adc_ctrl_cosim.vvp"


def macro_deck(title, run, vin, reads, timing=SETTLED, trim=None, waves=(), decisions=False,
               probes=(), measures=(), settings=CONVERSION):
    """A deck that converts vin (differential volts) and prints the codes of the first reads DRDY pulses,
    and the average supply currents over the first conversion. waves names vectors to write to waves.txt.
    decisions prints the comparator outputs before clocks 1 to 73 of the first conversion.
    probes are more vectors to save, and measures more .control lines after the run.
    settings names the solver settings, one of CONVERSION_SETTINGS. trim is the trim word, the
    committed nominal one unless given."""
    if settings not in CONVERSION_SETTINGS:
        raise SimulationError(f"unknown solver settings {settings!r}: one of {', '.join(CONVERSION_SETTINGS)}")
    cosim = (ROOT / "benches/include/ctrl_cosim.spice").read_text()
    cosim = cosim.replace("$ROOT/build/rtl/adc_ctrl_cosim.vvp", controller_model(run["folder"]))
    nodes = " ".join(["drdy", *(f"dout{bit}" for bit in range(readout.BITS)), "vdda#branch", "vddd#branch", *waves])
    lines = [
        f"* {title}",
        f'.include "{run["header"]}"',
        f'.include "{run["netlist"]}"',
        f'.include "{ROOT / "circuits/adc_core.spice"}"',
        f".param vin={vin:.9g} {timing.params()} {trim_params(nominal_word() if trim is None else trim)}",
        (ROOT / "benches/include/macro.spice").read_text(),
        cosim,
        *CONVERSION_SETTINGS[settings],
        ".control",
        f"save {' '.join([nodes, *(['cmph', 'cmpl'] if decisions else []), *probes])}",
        f"tran 1n {timing.drdy(reads) + 0.15e-6:g} 0 {MAX_STEP:g}",
        *readout.measure_lines(reads, run["vdd"]),
        *(readout.decision_lines(timing.clock0 + CLOCK, DECISION_CLOCKS, CLOCK) if decisions else []),
        *measures,
        *(f"meas tran i_{name} avg i({name}) from={timing.clock0:g} to=$&t_drdy1" for name in ("vdda", "vddd")),
        *([f"wrdata waves.txt {' '.join(f'v({name})' for name in waves)}"] if waves else []),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(deck, path):
    """Write the deck, run ngspice on it in its folder, and return the printed values,
    with the run's CPU seconds under cpu_s. Any ngspice error fails."""
    path = Path(path)
    path.write_text(deck)
    print(f"ngspice {path.name} ...", flush=True)
    process = subprocess.Popen(["ngspice", "-b", path.name], cwd=path.parent, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True)
    output = process.stdout.read()
    _, status, usage = os.wait4(process.pid, 0)
    returncode = os.waitstatus_to_exitcode(status)
    log = path.with_suffix(".log")
    log.write_text(output)
    found = ERRORS.search(output)
    cpu = usage.ru_utime + usage.ru_stime
    if returncode != 0 or found:
        error = SimulationError(f"ngspice failed on {path.name}: {found[0].strip() if found else f'exit {returncode}'}; see {log}")
        error.cpu_s = cpu
        raise error
    print(f"ngspice {path.name}: {cpu:.0f} CPU seconds", flush=True)
    return readout.values(output) | {"cpu_s": [cpu]}


def simulate_all(jobs):
    """simulate() for each (deck, path), side by side, one ngspice process and thread each."""
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        futures = [pool.submit(simulate, deck, path) for deck, path in jobs]
    return [future.result() for future in futures]


def sequence(seed, count):
    """Pseudo-random decisions from a 16-bit LFSR, so every run sees the same pattern."""
    state, bits = seed & 0xFFFF or 1, []
    for _ in range(count):
        bit = (state ^ (state >> 2) ^ (state >> 3) ^ (state >> 5)) & 1
        state = (state >> 1) | (bit << 15)
        bits.append(state & 1)
    return bits


def controller_deck(run, clocks=2, seed=0xACE1):
    """The kit-cell controller with its power-down logic, idle for a clock, then converting for a few
    clocks, as a current bench.

    Reset is released at 50 ns and START rises at 250 ns, so the controller idles ready
    from 400 to 600 ns and clock 0 of the conversion begins at 600 ns."""
    vdd, edge, clock0 = run["vdd"], 1e-9, 3 * CLOCK
    points = ["0 0"]
    for index, bit in enumerate(sequence(seed, clocks + 4)):
        time = index * CLOCK + CLOCK / 2
        points += [f"{time:g} {points[-1].split()[1]}", f"{time + edge:g} {bit * vdd:g}"]
    enables = "rstf integ swap xcf dbl ref tern ff rf tie awake"
    codes = " ".join(f"cdout{bit}" for bit in range(readout.BITS))
    clamped = "rstfc intc swapc xcfc dblc refc ternc ffc rfc tiec drdy " + " ".join(f"dout{bit}" for bit in range(readout.BITS))
    stop = clock0 + (clocks + 1) * CLOCK
    lines = [
        "* controller in kit cells behind its power-down logic, current while converting",
        f'.include "{run["header"]}"',
        f'.include "{run["netlist"]}"',
        f'.include "{Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"}"',
        f'.include "{ROOT / "build/flow/adc_ctrl.spice"}"',
        # KLU: about ten times faster than the default solver on the routed controller's kit-cell transistors
        ".option klu",
        f"vddd vddd 0 {vdd:g}",
        f"vclk clk_src 0 pulse(0 {vdd:g} 0 1n 1n 99n 200n)",
        # Drive CLK through 500 ohm, about the kit's smallest buffer. Behind 50 ohm the synthesized
        # netlist's unbuffered clock net stalled the time step at its first busy edge.
        "rclk clk_src clk 500",
        f"vrst rst_src 0 pwl(0 0 50n 0 {50e-9 + edge:g} {vdd:g})",
        "rrst rst_src rst_n 50",
        f"vstart start_src 0 pwl(0 0 250n 0 {250e-9 + edge:g} {vdd:g})",
        "rstart start_src start 50",
        "vpd pd 0 0",
        f"vcmp cmp_src 0 pwl({' '.join(points)})",
        "rcmph cmp_src cmph 50",
        "rcmpl cmp_src cmpl 50",
        # The controller draws from vddd, not through the header, which passes the same current:
        # a run behind the header's 15 pF rail had not ended after 1.5 times the CPU time of this
        # whole run, and the rail needs the stiff options of the pd_release bench.
        f"xctrl clk rstc pd start cmph cmpl {enables} {codes} cdrdy vddd 0 adc_ctrl",
        f"xpdl {enables} cdrdy {codes} {clamped} pd rst_n rstc vddc vddd 0 pdlogic",
        "xwvddc vddc 0 cparasitic c=20f",
        "xwrstc rstc 0 cparasitic c=5f",
        *(f"xload{index} {name} 0 cparasitic c=5f" for index, name in enumerate(clamped.split())),
        ".control",
        "save vddd#branch",
        f"tran 1n {stop:g} 0 2n",
        f"meas tran i_idle avg i(vddd) from={clock0 - CLOCK:g} to={clock0:g}",
        f"meas tran i_busy avg i(vddd) from={clock0 + CLOCK:g} to={stop:g}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def controller_current_ua(found):
    """Controller supply current over one conversion, from the printed values of controller_deck:
    66 busy clocks and 14 clocks counted as idle."""
    busy = readout.average_current_ua(found, "i_busy")
    idle = readout.average_current_ua(found, "i_idle")
    return (66 * busy + 14 * idle) / 80, busy, idle
