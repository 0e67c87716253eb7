"""Controller logic bench."""

import os
import random
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import agreement, model

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ("rtl/adc_ctrl.sv", "rtl/pdlogic.sv", "rtl/adc_ctrl_cosim.sv", "benches/logic/tb_logic.sv")
TOP = "tb_logic"
CLOCKS = 80
SEED = 2048
RANDOM_INPUTS = 96
RANDOM_CENTRES = 6
TRANSITIONS = 12
SWEEP_STEP = 1.0 / 4096
# Inputs are placed this far either side of a first-stage transition, 0.002 LSB
TRANSITION_SIDE = 1e-6
LONGEST_GAP = 3
BACK_TO_BACK = 4

# A stage with a few mV of offset, shifted thresholds and gain errors of a few tenths of a
# percent, so that the decisions and digits differ from the ideal stage's (1 Vrc is 0.25 V)
STAGE = model.Stage(alpha=0.002, beta=-0.001, gamma=0.003, delta=0.002, leak=0.001, offset=0.012,
                    comparator_offset=0.02, threshold_high=0.28, threshold_low=-0.22, feedforward=0.9)

# Conversions stopped mid-way: the pin, the clock it is asserted in, and whether START is held
# through the power-down and release so that the next conversion follows at once
STOPS = [("pd", 0, True), ("reset", 1, True), ("pd", 17, False), ("reset", 33, False), ("pd", 40, True),
         ("reset", 70, True), ("pd", 66, False), ("pd", 72, True), ("reset", 72, False)]

# Comparator outputs (CMPH, CMPL): both decide at zero in the incremental clocks and at
# clock 72, and at +Vrc/4 and -Vrc/4 in the cyclic clocks
IDLE = (0, 1)
SIGN = {1: (1, 1), -1: (0, 0)}
DIGIT = {1: (1, 1), 0: (0, 1), -1: (0, 0)}

SUMMARY = re.compile(r"summary failures (\d+) records (\d+) codes (\d+)")
PROGRESS = re.compile(r"(record \d+ of \d+: .*|fail at .*)")


class BenchError(Exception):
    pass


@dataclass
class Record:
    x: float
    begin: str
    gap: int
    stop: str
    clock: int
    conversion: model.Conversion


def clock_decisions(conversion, rng):
    """CMPH and CMPL for each of the 80 clocks of a conversion, as strings of bits."""
    if len(conversion.decisions) != 2 * model.INTEGRATIONS or len(conversion.digits) != model.DOUBLINGS + 1:
        raise BenchError("the conversion does not hold 64 decisions and 6 digits")
    pairs = [IDLE]
    pairs += [SIGN[decision] for decision in conversion.decisions[:model.INTEGRATIONS]]

    # Clock 33 inverts the residue and its decision is not used, so any pair will do
    pairs.append((rng.randrange(2), rng.randrange(2)))

    pairs += [SIGN[decision] for decision in conversion.decisions[model.INTEGRATIONS:]]
    pairs += [DIGIT[digit] for digit in conversion.digits]
    pairs.append(SIGN[1 if conversion.final else -1])
    pairs += [IDLE] * (CLOCKS - len(pairs))
    if len(pairs) != CLOCKS:
        raise BenchError(f"a conversion has {len(pairs)} clocks, not {CLOCKS}")
    return "".join(str(pair[0]) for pair in pairs), "".join(str(pair[1]) for pair in pairs)


def count_transitions(stage, number):
    """number inputs, spread over the full scale, at which the stage's count N steps."""
    def count(x):
        return model.convert(x, stage).count
    found = [agreement.transition(x - SWEEP_STEP, x, count)
             for x in model.first_stage_transitions(-1.0, 1.0, SWEEP_STEP, stage)]
    if len(found) < number:
        raise BenchError(f"the stage's count steps at {len(found)} inputs, fewer than {number}")
    return [found[round(index * (len(found) - 1) / (number - 1))] for index in range(number)]


def inputs(rng, stage=STAGE):
    """Full-scale ends, code centres, first-stage transitions and random inputs, shuffled."""
    values = [-1.01, -1.0, -0.9999, -0.999, 0.999, 0.9999, 1.0, 1.01, 0.0]
    centres = [0, 1, 2047, 2048, 4094, 4095] + [rng.randrange(model.FULL_CODE) for _ in range(RANDOM_CENTRES)]
    values += [(code + 0.5) / (model.FULL_CODE / 2) - 1 for code in centres]
    for transition in count_transitions(stage, TRANSITIONS):
        values += [transition - TRANSITION_SIDE, transition + TRANSITION_SIDE]
    values += [rng.uniform(-1, 1) for _ in range(RANDOM_INPUTS)]
    rng.shuffle(values)
    return values


def plan(rng, stage=STAGE):
    """The records in order: single conversions, back-to-back runs and stopped conversions."""
    converted = inputs(rng, stage)
    spacing = len(converted) // (len(STOPS) + 1)
    stops = iter(STOPS)
    records, held = [], False
    for index, x in enumerate(converted):
        if index and index % spacing == 0 and (stopped := next(stops, None)):
            pin, clock, hold = stopped
            x_stopped = rng.uniform(-1, 1)
            records.append(Record(x_stopped, "held" if held else "pulse", 0 if held else rng.randrange(LONGEST_GAP + 1),
                                  pin, clock, model.convert(x_stopped, stage)))
            held = hold
        records.append(Record(x, "held" if held else "pulse", 0 if held else rng.randrange(LONGEST_GAP + 1),
                              "done", 0, model.convert(x, stage)))
        held = (index + 1) % (2 * BACK_TO_BACK) in range(1, BACK_TO_BACK)
    return records


def write_stimulus(path, records, rng):
    """One line a record: begin, idle clocks, stop, its clock, code, CMPH and CMPL of clocks 0 to 79, x."""
    lines = []
    for record in records:
        high, low = clock_decisions(record.conversion, rng)
        lines.append(f"{record.begin} {record.gap} {record.stop} {record.clock} {record.conversion.code} {high} {low} {record.x:.9f}")
    Path(path).write_text("\n".join(lines) + "\n")


def parse(lines, records):
    """Failures from the testbench's printed lines, which must all be known and end in its summary."""
    summary = None
    for line in lines:
        if summary is not None:
            raise BenchError(f"a line follows the summary: '{line}'")
        if match := SUMMARY.fullmatch(line):
            summary = match
        elif not PROGRESS.fullmatch(line):
            raise BenchError(f"unknown line from the testbench: '{line}'")
    if summary is None:
        raise BenchError("the testbench printed no summary")
    failures, begun, codes = (int(value) for value in summary.groups())
    if begun != len(records):
        raise BenchError(f"the testbench converted {begun} records of {len(records)}")
    expected_codes = sum(record.stop == "done" for record in records)
    if codes != expected_codes:
        raise BenchError(f"the testbench checked {codes} codes of {expected_codes}")
    return failures


def compile_testbench(root, folder, sources, top, label, include=None):
    """The vvp image of the testbench top from sources under root, built in folder."""
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise BenchError(f"{tool} is not installed")
    image = Path(folder) / f"{top}.vvp"
    print(f"{label}: compiling {', '.join(sources)}", flush=True)
    includes = ["-I", str(include)] if include else []
    built = subprocess.run(["iverilog", "-g2012", *includes, "-o", str(image), "-s", top,
                            *(str(Path(root) / source) for source in sources)], capture_output=True, text=True)
    if built.returncode or not image.is_file():
        raise BenchError(f"iverilog failed:\n{built.stdout}{built.stderr}")
    return image


def simulate(root, folder, records):
    """Failures of the testbench on the controller under root, run in folder."""
    folder = Path(folder)
    image = compile_testbench(root, folder, SOURCES, TOP, "logic")

    lines = []
    with subprocess.Popen(["vvp", "-n", str(image), "+stimulus=stimulus.txt"], cwd=folder, stdout=subprocess.PIPE,
                          stderr=subprocess.PIPE, text=True) as run:
        for line in run.stdout:
            line = line.rstrip("\n")
            print(line, flush=True)
            lines.append(line)
        errors = run.stderr.read()
    if run.returncode:
        raise BenchError(f"vvp stopped with exit code {run.returncode}:\n{errors}")
    if errors.strip():
        raise BenchError(f"vvp reported:\n{errors}")
    return parse(lines, records)


def run(root, folder, seed=SEED, stage=STAGE):
    """Write the stimulus into folder and simulate; returns the failures."""
    rng = random.Random(seed)
    records = plan(rng, stage)
    write_stimulus(Path(folder) / "stimulus.txt", records, rng)
    stopped = sum(record.stop != "done" for record in records)
    print(f"logic: {len(records)} records, {len(records) - stopped} to convert and {stopped} stopped by PD or RST_N",
          flush=True)
    return simulate(root, folder, records)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        print("logic: SIGNOFF_DIR is not a folder", file=sys.stderr)
        return 1
    try:
        failures = run(ROOT, folder)
    except (BenchError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
