"""Agreement bench: the model with block parameters against one transistor-level conversion at a residue transition."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import blocks, model, model_bench, readout, shared, stage, transient

CASES = 8
LSB = 1.0 / 2048
FIRST_STAGE = (0, 2, 5, 7)


def transition(low, high, key=lambda x: model.convert(x).count, steps=40):
    """The input where key of the ideal conversion changes, between low and high, by bisection."""
    below = key(low)
    if key(high) == below:
        raise ValueError(f"nothing changes between x = {low:.6f} and {high:.6f}")
    for _ in range(steps):
        middle = (low + high) / 2
        if key(middle) == below:
            low = middle
        else:
            high = middle
    return high


def over_range_digit(x):
    return model.convert(x).digits[0]


def over_range_transitions(low=-0.98, high=0.98, step=1.0 / 8192):
    """Inputs where the ideal over-range digit d0 changes by one while the count N stays, by a sweep of x."""
    found, x = [], low
    last = model.convert(x)
    while x < high:
        x += step
        now = model.convert(x)
        if abs(now.digits[0] - last.digits[0]) == 1 and now.count == last.count:
            found.append(x)
        last = now
    return found


def spread(found, count):
    return [found[round(index * (len(found) - 1) / (count - 1))] for index in range(count)]


def inputs():
    """Eight inputs, each a quarter LSB above a transition: cases 1 to 4 at first-stage transitions
    (four of eight spread over the range), cases 5 to 8 at transitions of the over-range digit,
    where the doubling error of the cyclic stage moves the code."""
    step = 1.0 / 8192
    first_stage = [spread(model.first_stage_transitions(), 8)[index] for index in FIRST_STAGE]
    over_range = spread(over_range_transitions(), CASES - len(FIRST_STAGE))
    return ([transition(x - step, x) + LSB / 4 for x in first_stage]
            + [transition(x - step, x, over_range_digit) + LSB / 4 for x in over_range])


def check_parameters(result):
    """Refuse a stored result that does not hold every figure that the model takes."""
    try:
        transfers, comparator = result["transfers"], result["comparator"]
        blocks.model_stage(transfers, comparator)
        float(result["cpu_s"])
    except (KeyError, TypeError, ValueError) as error:
        raise readout.ReadError(f"the stored block parameters are incomplete: {error}") from None


def block_parameters(run):
    """The model's parameters from the model bench's block runs at this corner, run once for all
    eight cases of a sign-off run (they share header and cells), beside the case folders."""
    sources = [Path(module.__file__).read_text() for module in (blocks, model_bench, stage)]
    run_key = shared.key(Path(run["header"]).read_text(), Path(run["netlist"]).read_text(), *sources)

    def compute():
        print("running the model's block runs for every case", flush=True)
        _, comparator, transfers, cpu = model_bench.run_blocks(run, stage.WORD)
        return {"transfers": transfers, "comparator": comparator, "cpu_s": cpu}
    result, read = shared.once(run["folder"], "block_parameters", run_key, compute, check_parameters)
    if read:
        print("block parameters read from the run of another case", flush=True)
    return blocks.model_stage(result["transfers"], result["comparator"]), 0.0 if read else result["cpu_s"]


def main():
    try:
        run = transient.settings()
        case = int(float(os.environ["SIGNOFF_CASE"]))
        if not 1 <= case <= CASES:
            raise ValueError(f"case {case} is not 1 to {CASES}")
        x = inputs()[case - 1]
        vin = x * transient.VREF

        # the conversion and the block runs side by side
        with ThreadPoolExecutor(max_workers=2) as pool:
            conversion = pool.submit(transient.simulate, transient.macro_deck(f"agreement case {case}", run, vin, reads=1),
                                     run["folder"] / f"agreement{case}.sp")
            parameters = pool.submit(block_parameters, run)
        found = conversion.result()
        stage_parameters, block_cpu = parameters.result()
        code = readout.code(found, "code1_", run["vdd"])
        predicted = model.convert(x, stage_parameters)
        ideal = model.convert(x)
    except KeyError as missing:
        print(f"agreement: {missing} is not set: run this bench through signoff", file=sys.stderr)
        return 1
    except (ValueError, OSError, transient.SimulationError, readout.ReadError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1
    print(f"case {case}: vin {vin:+.6f} V, transistors {code}, model {predicted.code} (N {predicted.count}), "
          f"ideal equations {ideal.code}")
    blocks.print_stage(stage_parameters)
    print(f"code = {code}")
    print(f"model_code = {predicted.code}")
    print(f"ideal_code = {ideal.code}")
    print(f"error_lsb = {abs(code - predicted.code)}")
    print(f"cpu_s = {readout.one(found, 'cpu_s') + block_cpu:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
