"""Conversion bench: DC inputs converted by the whole macro at transistor level."""

import sys

from . import model, readout, transient

INPUTS = (-0.49, 0.1234)
STOP = transient.FIRST_CLOCK0 + 73 * transient.CLOCK + 0.15e-6


def main():
    try:
        run = transient.settings()
        currents = []
        for case, vin in enumerate(INPUTS, 1):
            found = transient.simulate(
                transient.macro_deck(f"conversion of {vin} V", run, vin, STOP, reads=1),
                run["folder"] / f"conversion{case}.sp")
            code = readout.code(found, "code1_", run["vdd"])
            ideal = model.ideal_code(vin / transient.VREF)
            print(f"case {case}: vin {vin:+.4f} V, code {code}, ideal {ideal}")
            print(f"code_case{case} = {code}")
            print(f"code_error_lsb = {abs(code - ideal)}")
            currents.append(readout.average_current_ua(found, "i_vdda") + readout.average_current_ua(found, "i_vddd"))
        logic, busy, idle = transient.controller_current_ua(run)
        print(f"analog core {max(currents):.1f} uA, controller {logic:.1f} uA (busy {busy:.1f}, idle {idle:.1f})")
        print(f"core_ua = {max(currents):.4g}")
        print(f"controller_ua = {logic:.4g}")
        print(f"supply_ua = {max(currents) + logic:.4g}")
    except (transient.SimulationError, readout.ReadError) as error:
        print(f"conversion: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
