"""Integrator stage bench."""

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import readout, transient, trim

CLOCK = 200e-9
HALF = 100e-9
EDGE = 1e-9
# The controller's outputs move about 0.5 to 1.5 ns after the CLK edge starts
ENABLE_DELAY = 0.5e-9
READ = 90e-9
EARLY = 5e-9
STRETCH = 200e-9
VCM = 0.6
VREF = transient.VREF
VRC = VREF / 2
# The committed nominal trim word, which every macro bench and the model use at every corner
WORD = trim.nominal_word()
RELTOL = 1e-4
ENABLES = ("rstf", "integ", "swap", "xcf", "dbl", "ref", "tern", "ff", "rf", "tie")
ENABLE_SOURCE = 1000
COMMON_LIMIT = 0.05
RUNS = (("pos", 1), ("neg", -1))


@dataclass(frozen=True)
class Clock:
    name: str
    kind: str
    enables: frozenset
    x: float = 0.0
    stretch: float = 0.0


def clock(name, kind, enables, x=0.0, stretch=0.0):
    return Clock(name, kind, frozenset(enables.split()), x, stretch)


INCREMENTAL = "integ ref ff"
CYCLIC = "xcf ref tern rf"

# The loaded state of -0.98 Vrc makes the zero comparator choose d = -1 against an input of
# +0.98 with the feed-forward off, so the step transfer moves the output by 1.98 Vrc (0.495 V),
# the largest transfer of the incremental mode. Its transfer phase is stretched by STRETCH to
# give the settled value in the same run.
SEQUENCE = (
    clock("tie", "idle", "rstf rf tie"),
    clock("load", "load", "integ", x=-0.98),
    clock("step", "step", "integ ref", x=0.98, stretch=STRETCH),
    clock("hold", "hold", ""),
    clock("inc1", "inc", INCREMENTAL, x=-0.5),
    clock("inc2", "inc", INCREMENTAL, x=0.98),
    clock("inc3", "inc", INCREMENTAL, x=-0.815),
    clock("cross", "cross", "xcf"),
    clock("over", "over", CYCLIC),
    clock("double1", "double", CYCLIC + " dbl"),
    clock("double2", "double", CYCLIC + " dbl"),
    clock("final", "final", "xcf"),
)


class StageError(readout.ReadError):
    pass


def starts(sequence=SEQUENCE):
    """Time of the rising CLK edge that begins each clock, and the end of the run's last clock."""
    times, time = [], 0.0
    for item in sequence:
        times.append(time)
        time += CLOCK + item.stretch
    return times, time


def ideal_digit(kind, state, x):
    """The decision that an ideal stage takes in a clock of this kind."""
    if kind == "inc":
        return 1 if state + x > 0 else -1
    if kind == "step":
        return 1 if state > 0 else -1
    if kind in ("over", "double"):
        return 1 if state > 0.25 else (-1 if state < -0.25 else 0)
    return 0


def ideal_states(sequence=SEQUENCE, sign=1):
    """States (Vrc) after each clock and the digits of an ideal stage, for inputs times sign."""
    state, states, digits = 0.0, [], []
    for item in sequence:
        x = sign * item.x
        digit = ideal_digit(item.kind, state, x)
        if item.kind == "idle":
            state = 0.0
        elif item.kind in ("load", "inc", "step"):
            state = state + x - digit
        elif item.kind == "cross":
            state = -state
        elif item.kind == "over":
            state = state - digit
        elif item.kind == "double":
            state = 2 * state - digit
        states.append(state)
        digits.append(digit)
    return states, digits


def margins(sequence=SEQUENCE):
    """Distance (Vrc) of each comparator input from its nearest threshold in the ideal run."""
    states, _ = ideal_states(sequence)
    result, state = {}, 0.0
    for item, after in zip(sequence, states):
        if item.kind == "inc":
            result[item.name] = abs(state + item.x)
        elif item.kind == "step":
            result[item.name] = abs(state)
        elif item.kind in ("over", "double"):
            result[item.name] = abs(abs(state) - 0.25)
        state = after
    return result


def core_ports(text):
    """Port names of adc_core, from its .subckt line."""
    joined = re.sub(r"\n\+", " ", text)
    found = re.search(r"(?im)^\.subckt\s+adc_core\s+([^\n]*)", joined)
    if not found:
        raise StageError("no .subckt adc_core in the core netlist")
    return found[1].split()


def core_nodes(ports):
    """The bench node of each adc_core port."""
    direct = {"VINP", "VINN", "VREFP", "VREFN", "VCM", "CLK", "PD", "VDDA", "VDDD", "CMPH", "CMPL",
              *(f"T{bit}" for bit in range(5))}
    enables = {f"{name.upper()}C": name for name in ENABLES} | {"INTC": "integ"}
    nodes = []
    for port in ports:
        name = port.upper()
        if name == "VSS":
            nodes.append("0")
        elif name in direct:
            nodes.append(name.lower())
        elif name in enables:
            nodes.append(enables[name])
        else:
            raise StageError(f"adc_core port {port} has no place in the stage bench")
    missing = set(ENABLES) - set(nodes)
    if missing:
        raise StageError(f"adc_core has no port for {', '.join(sorted(missing))}")
    return nodes


def steps_pwl(levels, times, delay, first):
    """PWL points for a level held from each time on, with EDGE-long ramps that begin delay after it."""
    points, level = [f"0 {first:.6g}"], first
    for time, value in zip(times, levels):
        if value != level:
            points += [f"{time + delay:.6g} {level:.6g}", f"{time + delay + EDGE:.6g} {value:.6g}"]
            level = value
    return " ".join(points)


def deck(header, netlist, core, sign, vdd, sequence=SEQUENCE, word=WORD):
    """The integrator with its real neighbours, its enables from bench sources timed like the controller."""
    times, end = starts(sequence)
    ports = core_ports(Path(core).read_text())
    nodes = core_nodes(ports)

    # clock with a stretched transfer phase where asked
    clock_points = ["0 0"]
    for time, item in zip(times, sequence):
        clock_points += [f"{time:.6g} 0", f"{time + EDGE:.6g} {vdd:g}", f"{time + HALF:.6g} {vdd:g}",
                         f"{time + HALF + EDGE:.6g} 0"]
    clock_points += [f"{end:.6g} 0", f"{end + EDGE:.6g} {vdd:g}"]

    # inputs and enables
    inputs = [VCM + sign * item.x * VREF / 2 for item in sequence]
    enable_lines = []
    for name in ENABLES:
        levels = [vdd if name in item.enables else 0.0 for item in sequence]
        enable_lines += [f"ven{name} {name}_source 0 pwl({steps_pwl(levels, times, ENABLE_DELAY, levels[0])})",
                         f"ren{name} {name}_source {name} {ENABLE_SOURCE}",
                         f"xwen{name} {name} 0 cparasitic c=5f"]

    stop = times[-1] + READ + 5e-9
    lines = [
        f"* integrator stage, {'positive' if sign > 0 else 'negative'} inputs",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{core}"',
        *transient.SOLVER,
        f".option reltol={RELTOL:g}",
        "",
        "* supplies and bench reference",
        f"vdda vdda 0 {vdd:g}",
        f"vddd vddd 0 {vdd:g}",
        "vrefp refp_source 0 0.85",
        "vrefn refn_source 0 0.35",
        "vcm cm_source 0 0.6",
        "rrefp refp_source vrefp 20",
        "rrefn refn_source vrefn 20",
        "rcm cm_source vcm 20",
        "",
        "* input, 50 ohm a side",
        f"vinp inp_source 0 pwl({steps_pwl(inputs, times, 0.0, inputs[0])})",
        f"vinn inn_source 0 pwl({steps_pwl([2 * VCM - level for level in inputs], times, 0.0, 2 * VCM - inputs[0])})",
        "rinp inp_source vinp 50",
        "rinn inn_source vinn 50",
        "",
        "* clock and power-down pin",
        f"vclk clk_source 0 pwl({' '.join(clock_points)})",
        "rclk clk_source clk 50",
        "vpd pd_source 0 0",
        "rpd pd_source pd 50",
        "",
        "* trim word",
        *(f"vt{bit} t{bit} 0 {vdd * ((word >> bit) & 1):g}" for bit in range(5)),
        "",
        "* enables from the controller's side, each through a gate's output resistance",
        *enable_lines,
    ]
    lines += [
        "",
        "* analog core",
        f"xcore {' '.join(nodes)} adc_core",
        "",
        ".control",
        "save xcore.outp xcore.outn cmph cmpl",
        f"tran 1n {stop:.6g} 0 {transient.MAX_STEP:g}",
        *measure_lines(sequence),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def measure_lines(sequence=SEQUENCE):
    """Held output after each clock, both comparator outputs before the next edge, and the step's settling."""
    times, _ = starts(sequence)
    lines = ["let out = v(xcore.outp) - v(xcore.outn)", "let common = (v(xcore.outp) + v(xcore.outn)) / 2"]
    for index, item in enumerate(sequence[:-1]):
        following = times[index + 1]
        lines += [
            f"meas tran out_{item.name} find out at={following + READ:.6g}",
            f"meas tran common_{item.name} find common at={following + READ:.6g}",
            f"meas tran dh_{item.name} find v(cmph) at={following - EARLY:.6g}",
            f"meas tran dl_{item.name} find v(cmpl) at={following - EARLY:.6g}",
        ]
    for index, item in enumerate(sequence):
        if item.kind == "step":
            lines += [
                f"meas tran step_end find out at={times[index] + CLOCK:.6g}",
                f"meas tran step_middle find out at={times[index] + CLOCK + item.stretch / 2:.6g}",
                f"meas tran step_settled find out at={times[index + 1] - EDGE:.6g}",
            ]
    return lines


def digit(found, item, high):
    """The decision that swdrv applied in this clock, from the held comparator outputs."""
    if item.kind not in ("inc", "step", "over", "double"):
        return 0
    levels = []
    for name in (f"dh_{item.name}", f"dl_{item.name}"):
        volts = readout.one(found, name)
        if abs(volts - high / 2) < 0.3 * high:
            raise StageError(f"{name} is {volts:.3g} V, neither 0 nor 1")
        levels.append(volts > high / 2)
    above_high, above_low = levels
    if item.kind in ("inc", "step"):
        return 1 if above_high else -1
    if above_high and not above_low:
        raise StageError(f"{item.name}: CMPH is high while CMPL is low")
    return 1 if above_high else (0 if above_low else -1)


def read_run(found, high, sign, sequence=SEQUENCE):
    """States (Vrc), common modes (V) and digits after each clock of one run, checked against the ideal digits.

    The plates of Cf cross in the sampling phase of a cross clock, so the state held before one
    is read there with its sign turned back."""
    _, expected = ideal_states(sequence, sign)
    states, commons, digits = {}, {}, {}
    for index, (item, wanted) in enumerate(zip(sequence[:-1], expected)):
        turned = -1 if sequence[index + 1].kind == "cross" else 1
        states[item.name] = turned * readout.one(found, f"out_{item.name}") / VRC
        commons[item.name] = readout.one(found, f"common_{item.name}")
        digits[item.name] = digit(found, item, high)
        if digits[item.name] != wanted:
            raise StageError(f"{item.name}: the {'positive' if sign > 0 else 'negative'} run decided "
                             f"{digits[item.name]:+d} where an ideal stage decides {wanted:+d}")
    for name, common in commons.items():
        if abs(common - VCM) > COMMON_LIMIT:
            raise StageError(f"the output common mode is {common:.3f} V after {name}, more than "
                             f"{COMMON_LIMIT * 1e3:.0f} mV from VCM, so the OTA has not settled")
    return states, digits


def least_squares(rows, values):
    """Solution of the overdetermined linear system rows . p = values."""
    size = len(rows[0])
    if len(rows) < size:
        raise StageError(f"{len(rows)} equations for {size} unknowns")
    normal = [[sum(row[i] * row[j] for row in rows) for j in range(size)] for i in range(size)]
    right = [sum(row[i] * value for row, value in zip(rows, values)) for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(normal[row][column]))
        if abs(normal[pivot][column]) < 1e-12:
            raise StageError("the clocks do not separate the parameters")
        normal[column], normal[pivot] = normal[pivot], normal[column]
        right[column], right[pivot] = right[pivot], right[column]
        for row in range(size):
            if row != column:
                factor = normal[row][column] / normal[column][column]
                normal[row] = [a - factor * b for a, b in zip(normal[row], normal[column])]
                right[row] -= factor * right[column]
    return [right[index] / normal[index][index] for index in range(size)]


def parameters(positive, negative, sequence=SEQUENCE):
    """The model's stage parameters from the states and digits of the two mirrored runs.

    positive and negative are (states, digits) from read_run. Differences of the two runs
    cancel offsets, and their means give the offset."""
    states_pos, digits = positive
    states_neg, digits_neg = negative
    for name, value in digits.items():
        if digits_neg[name] != -value:
            raise StageError(f"{name}: the runs decided {value:+d} and {digits_neg[name]:+d}, not mirrored")
    names = [item.name for item in sequence[:-1]]
    difference = {name: (states_pos[name] - states_neg[name]) / 2 for name in names}
    common = {name: (states_pos[name] + states_neg[name]) / 2 for name in names}
    kinds = {item.name: item for item in sequence}

    # leakage over one clock that injects nothing
    holds = [index for index, name in enumerate(names) if kinds[name].kind == "hold"]
    if not holds:
        raise StageError("the sequence has no hold clock")
    before = difference[names[holds[0] - 1]]
    if abs(before) < 0.5:
        raise StageError(f"the held state is {before:.3f} Vrc, too small to read the leakage")
    keep = difference[names[holds[0]]] / before

    # input and reference gains of the incremental clocks
    rows, values = [], []
    for index, name in enumerate(names):
        if kinds[name].kind == "inc":
            rows.append([kinds[name].x, -digits[name]])
            values.append(difference[name] - keep * difference[names[index - 1]])
    input_gain, reference_gain = least_squares(rows, values)

    # doubling and cyclic reference gains
    rows, values = [], []
    for index, name in enumerate(names):
        previous = difference[names[index - 1]]
        if kinds[name].kind == "over":
            rows.append([0.0, -digits[name]])
            values.append(difference[name] - keep * previous)
        elif kinds[name].kind == "double":
            rows.append([previous, -digits[name]])
            values.append(difference[name])
    if sum(1 for name in names if kinds[name].kind == "double" and digits[name]) < 2:
        raise StageError("fewer than two doublings with d not zero")
    doubling, cyclic_gain = least_squares(rows, values)

    # offset added in each clock of the model
    offsets = []
    for index, name in enumerate(names):
        kind = kinds[name].kind
        if kind in ("inc", "hold", "over", "double"):
            gain = doubling if kind == "double" else keep
            offsets.append(common[name] - gain * common[names[index - 1]])

    result = {
        "alpha": input_gain - 1,
        "beta": reference_gain - 1,
        "gamma": doubling / (2 * keep) - 1,
        "delta": cyclic_gain - 1,
        "leak": 1 - keep,
        "offset": sum(offsets) / len(offsets),
        "ratio": doubling,
    }
    for name, value in result.items():
        if not math.isfinite(value):
            raise StageError(f"{name} is not finite")
    if not 1.8 < doubling < 2.2:
        raise StageError(f"the doubling ratio {doubling:.5g} is far outside the trim range")
    if not abs(result["alpha"]) < 0.1 or not abs(result["beta"]) < 0.1 or not abs(result["delta"]) < 0.1:
        raise StageError("an input or reference gain is more than 10% off, so a transfer failed")
    if not abs(result["leak"]) < 0.01:
        raise StageError(f"the leakage {result['leak']:.3g} a clock is more than 1% either way")
    return result


def settling(found, stretch=STRETCH):
    """Settling error at the end of the step's transfer phase: (error in V, error over the step).

    The settled value is extrapolated back to the end of the normal phase along the line through
    the middle and the end of the stretched phase, so that a slow drift (junction leakage at
    105 C) is not taken for settling."""
    end = readout.one(found, "step_end")
    middle = readout.one(found, "step_middle")
    late = readout.one(found, "step_settled")
    before = readout.one(found, "out_load")
    span = stretch - EDGE - stretch / 2
    settled = middle - (late - middle) * (stretch / 2) / span
    step = settled - before
    if abs(step) < 0.4:
        raise StageError(f"the step moved the output by {step * 1e3:.0f} mV, not a full-scale step")
    return end - settled, (end - settled) / step


def worst_settling(errors):
    """The (volts, relative) error of largest relative size among the runs."""
    if not errors:
        raise StageError("no settling error was read")
    return max(errors, key=lambda error: abs(error[1]))


def measure(run, word=WORD):
    """Both mirrored runs on one header: the printed values of each, and the stage parameters."""
    core = transient.ROOT / "circuits/adc_core.spice"
    jobs = [(deck(run["header"], run["netlist"], core, sign, run["vdd"], word=word), run["folder"] / f"stage_{name}.sp")
            for name, sign in RUNS]
    printed = transient.simulate_all(jobs)
    runs = [read_run(found, run["vdd"], sign) for found, (_, sign) in zip(printed, RUNS)]
    return printed, runs, parameters(*runs)


def main():
    try:
        printed, runs, result = measure(transient.settings())
        errors = [settling(found) for found in printed]
        error_volts, error_relative = worst_settling(errors)
    except (transient.SimulationError, readout.ReadError, OSError) as error:
        print(f"stage: {error}", file=sys.stderr)
        return 1

    states, digits = runs[0]
    for item in SEQUENCE[:-1]:
        print(f"{item.name:8s} x {item.x:+.3f}  d {digits[item.name]:+d}  state {states[item.name]:+.5f} Vrc", flush=True)
    for (name, _), (volts, relative) in zip(RUNS, errors):
        print(f"{name} step: settling error {volts * 1e6:+.1f} uV, {relative * 1e6:+.1f} ppm of the step")
    print(f"word = {WORD}")
    for name in ("alpha", "beta", "gamma", "delta", "leak", "offset"):
        print(f"{name} = {result[name]:.4e}")
    print(f"ratio = {result['ratio']:.7f}")
    print(f"offset_mv = {result['offset'] * VRC * 1e3:.4f}")
    print(f"settling_error_uv = {abs(error_volts) * 1e6:.2f}")
    print(f"settling_error_ppm = {abs(error_relative) * 1e6:.2f}")
    print(f"cpu_s = {sum(readout.one(found, 'cpu_s') for found in printed):.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
