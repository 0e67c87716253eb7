"""Conversion bench: DC inputs converted by the whole macro at transistor level."""

import sys

from . import model, readout, transient

# Near negative full scale, where gain and leakage errors move the code most
INPUTS = (-0.49,)


def main():
    try:
        run = transient.settings()
        jobs = [(transient.macro_deck(f"conversion of {vin} V", run, vin, reads=1), run["folder"] / f"conversion{case}.sp")
                for case, vin in enumerate(INPUTS, 1)]
        jobs.append((transient.controller_deck(run), run["folder"] / "controller.sp"))
        *conversions, logic_run = transient.simulate_all(jobs)
        currents = []
        for case, (vin, found) in enumerate(zip(INPUTS, conversions), 1):
            code = readout.code(found, "code1_", run["vdd"])
            ideal = model.ideal_code(vin / transient.VREF)
            print(f"case {case}: vin {vin:+.4f} V, code {code}, ideal {ideal}")
            print(f"code_case{case} = {code}")
            print(f"code_error_lsb = {abs(code - ideal)}")
            print(f"cpu_s_case{case} = {readout.one(found, 'cpu_s'):.0f}")
            currents.append(readout.average_current_ua(found, "i_vdda") + readout.average_current_ua(found, "i_vddd"))
        logic, busy, idle = transient.controller_current_ua(logic_run)
    except (transient.SimulationError, readout.ReadError) as error:
        print(f"conversion: {error}", file=sys.stderr)
        return 1
    print(f"analog core {max(currents):.1f} uA, controller {logic:.1f} uA (busy {busy:.1f}, idle {idle:.1f})")
    print(f"core_ua = {max(currents):.4g}")
    print(f"controller_ua = {logic:.4g}")
    print(f"supply_ua = {max(currents) + logic:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
