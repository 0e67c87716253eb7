"""Wake-up bench: a conversion 5 us after power-down release against a settled conversion."""

import sys

from . import model, readout, transient

# Half scale, one case a corner. Near zero every transfer is a full Vrc and the reference
# charges cancel, near full scale the transfers cancel and the reference charges add up. At
# 0.2504 V the incremental transfers still sum to three quarters of the near-zero case, a
# quarter of them are 1.5 Vrc, larger than any near zero, and the count N is half of full
# scale's (exposure() from the conversion equations, checked in the tests).
CASES = (("half", 0.2504),)


def exposure(vin):
    """What a wake-up error can act on in the incremental part: the sum of the transfer magnitudes,
    the largest transfer (both in Vrc), and the net reference count N."""
    transfers = []
    count = model.convert(vin / transient.VREF, transfers=transfers).count
    return sum(map(abs, transfers)), max(map(abs, transfers)), abs(count)


def figures(results, high):
    """Wake error (woken against settled) and settled code error, the larger of the cases, with each case's codes.

    results holds (case, vin, woken run's printed values, settled run's printed values) for each case."""
    wake, settled_error, rows = 0, 0, []
    for case, vin, woken_found, settled_found in results:
        woken = readout.code(woken_found, "code1_", high)
        settled = readout.code(settled_found, "code1_", high)
        ideal = model.ideal_code(vin / transient.VREF)
        wake = max(wake, abs(woken - settled))
        settled_error = max(settled_error, abs(settled - ideal))
        rows.append((case, vin, woken, settled, ideal))
    return wake, settled_error, rows


def main():
    try:
        run = transient.settings()

        # Run each woken and each settled conversion as a job of its own
        jobs = []
        for case, vin in CASES:
            jobs.append((transient.macro_deck(f"woken conversion, {case} scale", run, vin, reads=1, timing=transient.WOKEN),
                         run["folder"] / f"woken_{case}.sp"))
            jobs.append((transient.macro_deck(f"settled conversion, {case} scale", run, vin, reads=1),
                         run["folder"] / f"settled_{case}.sp"))
        printed = transient.simulate_all(jobs)
        pairs = [(case, vin, printed[2 * index], printed[2 * index + 1]) for index, (case, vin) in enumerate(CASES)]
        wake, settled_error, rows = figures(pairs, run["vdd"])
    except (transient.SimulationError, readout.ReadError) as error:
        print(f"wakeup: {error}", file=sys.stderr)
        return 1
    for (case, vin, woken, settled, ideal), (_, _, woken_found, settled_found) in zip(rows, pairs):
        print(f"case {case}: vin {vin:+.4f} V, woken code {woken}, settled code {settled}, ideal {ideal}")
        print(f"cpu_s_woken_{case} = {readout.one(woken_found, 'cpu_s'):.0f}")
        print(f"cpu_s_settled_{case} = {readout.one(settled_found, 'cpu_s'):.0f}")
    print(f"wake_error_lsb = {wake}")
    print(f"code_error_lsb = {settled_error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
