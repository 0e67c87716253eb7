"""Wake-up bench: a conversion 5 us after power-down release against the settled conversion after it."""

import sys

from . import model, readout, transient

# Near full scale, and near zero where the transfers alternate between +Vrc and -Vrc
CASES = (("full", 0.49), ("zero", 0.0011))


def figures(results, high):
    """Wake error (woken against settled) and settled code error, the larger of the cases, with each case's codes.

    results holds (case, vin, printed values) for each case."""
    wake, settled_error, rows = 0, 0, []
    for case, vin, found in results:
        woken = readout.code(found, "code1_", high)
        settled = readout.code(found, "code2_", high)
        ideal = model.ideal_code(vin / transient.VREF)
        wake = max(wake, abs(woken - settled))
        settled_error = max(settled_error, abs(settled - ideal))
        rows.append((case, vin, woken, settled, ideal))
    return wake, settled_error, rows


def main():
    try:
        run = transient.settings()
        jobs = [(transient.macro_deck(f"wake-up, {case} scale", run, vin, reads=2, timing=transient.WAKEUP),
                 run["folder"] / f"wakeup_{case}.sp") for case, vin in CASES]
        printed = transient.simulate_all(jobs)
        wake, settled_error, rows = figures([(case, vin, found) for (case, vin), found in zip(CASES, printed)], run["vdd"])
    except (transient.SimulationError, readout.ReadError) as error:
        print(f"wakeup: {error}", file=sys.stderr)
        return 1
    for (case, vin, woken, settled, ideal), found in zip(rows, printed):
        print(f"case {case}: vin {vin:+.4f} V, woken code {woken}, settled code {settled}, ideal {ideal}")
        print(f"cpu_s_{case} = {readout.one(found, 'cpu_s'):.0f}")
    print(f"wake_error_lsb = {wake}")
    print(f"code_error_lsb = {settled_error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
