"""Wake-up bench figures, from the DOUT bits that benches/wakeup.sp printed."""

import os
import sys
from pathlib import Path

from . import model, readout

CASES = ("full", "zero")
VREF = 0.5


def figures(found, high):
    """Wake error (woken against settled) and settled code error, the larger of the cases, with each case's codes."""
    wake, settled_error, rows = 0, 0, []
    for case in CASES:
        vin = readout.one(found, f"{case}_vin")
        woken = readout.code(found, f"{case}_woken_", high)
        settled = readout.code(found, f"{case}_settled_", high)
        ideal = model.ideal_code(vin / VREF)
        wake = max(wake, abs(woken - settled))
        settled_error = max(settled_error, abs(settled - ideal))
        rows.append((case, vin, woken, settled, ideal))
    return wake, settled_error, rows


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        high = float(os.environ["SIGNOFF_VDD"])
        found = readout.values((folder / "run.log").read_text())
        wake, settled_error, rows = figures(found, high)
    except KeyError as missing:
        print(f"wakeup: {missing} is not set: run this through signoff", file=sys.stderr)
        return 1
    except (OSError, readout.ReadError) as error:
        print(f"wakeup: {error}", file=sys.stderr)
        return 1
    for case, vin, woken, settled, ideal in rows:
        print(f"case {case}: vin {vin:+.4f} V, woken code {woken}, settled code {settled}, ideal {ideal}")
    print(f"wake_error_lsb = {wake}")
    print(f"code_error_lsb = {settled_error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
