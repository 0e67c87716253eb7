"""Agreement bench: the model against one transistor-level conversion at a residue transition."""

import os
import sys

from . import model, readout, transient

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
