"""Agreement bench: the model against one transistor-level conversion at a first-stage residue transition."""

import os
import sys

from . import model, readout, transient

CASES = 8
LSB = 1.0 / 2048


def transition(low, high, steps=40):
    """The input where the ideal count N steps, between low and high, by bisection."""
    below = model.convert(low).count
    for _ in range(steps):
        middle = (low + high) / 2
        if model.convert(middle).count == below:
            low = middle
        else:
            high = middle
    return high


def inputs():
    """Eight inputs a quarter LSB above first-stage transitions spread over the range."""
    found = model.first_stage_transitions()
    chosen = [found[round(index * (len(found) - 1) / (CASES - 1))] for index in range(CASES)]
    step = 1.0 / 8192
    return [transition(x - step, x) + LSB / 4 for x in chosen]


def main():
    try:
        run = transient.settings()
        case = int(float(os.environ["SIGNOFF_CASE"]))
        if not 1 <= case <= CASES:
            raise ValueError(f"case {case} is not 1 to {CASES}")
        x = inputs()[case - 1]
        vin = x * transient.VREF
        found = transient.simulate(transient.macro_deck(f"agreement case {case}", run, vin, reads=1),
                                   run["folder"] / f"agreement{case}.sp")
        code = readout.code(found, "code1_", run["vdd"])
        predicted = model.convert(x)
    except KeyError as missing:
        print(f"agreement: {missing} is not set: run this bench through signoff", file=sys.stderr)
        return 1
    except (ValueError, transient.SimulationError, readout.ReadError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1
    print(f"case {case}: vin {vin:+.6f} V, transistors {code}, model {predicted.code} (N {predicted.count})")
    print(f"code = {code}")
    print(f"model_code = {predicted.code}")
    print(f"error_lsb = {abs(code - predicted.code)}")
    print(f"cpu_s = {readout.one(found, 'cpu_s'):.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
