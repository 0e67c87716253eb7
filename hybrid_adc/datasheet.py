"""Datasheet curves: the integrator output through one conversion at typical, written to doc/plots."""

import sys

import numpy

from . import model, readout, transient

VIN = 0.1234
PLOTS = transient.ROOT / "doc/plots"


def main():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    try:
        run = transient.settings()
        found = transient.simulate(
            transient.macro_deck("datasheet conversion", run, VIN, reads=1, waves=("xcore.outp", "xcore.outn", "cmph")),
            run["folder"] / "datasheet.sp")
        code = readout.code(found, "code1_", run["vdd"])
        data = numpy.loadtxt(run["folder"] / "waves.txt")
    except (OSError, ValueError, transient.SimulationError, readout.ReadError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    # Plot the integrator output in units of Vrc
    clock0 = transient.SETTLED.clock0
    time = (data[:, 0] - clock0) / transient.CLOCK
    state = (data[:, 1] - data[:, 3]) / (transient.VREF / 2)
    keep = (time > -2) & (time < 75)
    figure, axis = pyplot.subplots(figsize=(8, 3.2), dpi=100)
    axis.plot(time[keep], state[keep], linewidth=0.7)
    for clock, label in ((33, "residue inverted"), (66, "over-range cycle"), (73, "DRDY")):
        axis.axvline(clock, color="grey", linewidth=0.6, linestyle="--")
        axis.text(clock + 0.5, 2.1, label, fontsize=7)
    axis.set_xlabel("clock since the start of the conversion")
    axis.set_ylabel("OUTP - OUTN (Vrc)")
    axis.set_ylim(-2.5, 2.5)
    axis.set_title(f"Integrator output, {VIN} V input, tt: code {code}, ideal {model.ideal_code(VIN / transient.VREF)}", fontsize=9)
    axis.grid(linewidth=0.3)
    figure.tight_layout()
    PLOTS.mkdir(parents=True, exist_ok=True)
    figure.savefig(PLOTS / "conversion_tt.png")
    print(f"code = {code}")
    print(f"datasheet: wrote {PLOTS / 'conversion_tt.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
