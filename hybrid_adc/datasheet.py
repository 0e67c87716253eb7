"""Datasheet curves."""

import math
import os
import subprocess
import sys

import numpy

from . import blocks, linearity, loop_gain, model, model_bench, readout, stage, transient

BENCH = "datasheet"
VIN = 0.1234
PLOTS = transient.ROOT / "doc/plots"
AMPLITUDES_DBFS = numpy.arange(-60, 1, 3)
LSB_X = 2.0 / model.FULL_CODE
# The static sweep runs 20 LSB past both ends so that gain and offset errors keep codes 0 and 4095 in it
SWEEP_END = 1 + 20 * LSB_X
# Largest difference allowed between the plot's reading of the loop gain and the bench's own measures
PM_AGREEMENT_DEG = 1.0
UGBW_AGREEMENT = 0.02


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot as module
    return module


def run_name():
    """Bench, corner and commit, for the footer of every plot."""
    corner = os.environ.get("SIGNOFF_CORNER", "no corner")
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=transient.ROOT, check=True,
                                capture_output=True, text=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":!doc/plots"],
                                 cwd=transient.ROOT, check=True, capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return f"{BENCH} bench, {corner}, uncommitted"
    return f"{BENCH} bench, {corner}, commit {commit}{' with local changes' if changed else ''}"


def save(figure, name, footer):
    figure.text(0.995, 0.008, footer, ha="right", va="bottom", fontsize=7, color="dimgrey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    PLOTS.mkdir(parents=True, exist_ok=True)
    figure.savefig(PLOTS / name, dpi=100)
    pyplot().close(figure)
    print(f"datasheet: wrote {PLOTS / name}", flush=True)


def conversion_plot(run, footer):
    """Integrator output through one transistor-level conversion."""
    found = transient.simulate(
        transient.macro_deck("datasheet conversion", run, VIN, reads=1, waves=("xcore.outp", "xcore.outn", "cmph")),
        run["folder"] / "datasheet.sp")
    code = readout.code(found, "code1_", run["vdd"])
    data = numpy.loadtxt(run["folder"] / "waves.txt")

    # Plot the integrator output in units of Vrc
    clock0 = transient.SETTLED.clock0
    time = (data[:, 0] - clock0) / transient.CLOCK
    state = (data[:, 1] - data[:, 3]) / (transient.VREF / 2)
    keep = (time > -2) & (time < 75)
    figure, axis = pyplot().subplots(figsize=(8, 3.2), dpi=100)
    axis.plot(time[keep], state[keep], linewidth=0.7)
    for clock, label in ((33, "residue inverted"), (66, "over-range cycle"), (73, "DRDY")):
        axis.axvline(clock, color="grey", linewidth=0.6, linestyle="--")
        axis.text(clock + 0.5, 2.1, label, fontsize=7)
    axis.set_xlabel("clock since the start of the conversion")
    axis.set_ylabel("OUTP - OUTN (Vrc)")
    axis.set_ylim(-2.5, 2.5)
    axis.set_title(f"Integrator output, {VIN} V input, tt: code {code}, ideal {model.ideal_code(VIN / transient.VREF)}", fontsize=9)
    axis.grid(linewidth=0.3)
    save(figure, "conversion_tt.png", footer)
    print(f"code = {code}")


def model_parameters(run, temp_c):
    """The model's stage and input-referred noise a sample (units of Vref) from the block runs, as the model bench."""
    _, parameters, kt_c, ota_sample, cpu = model_bench.stage_and_noise(run, temp_c, stage.WORD)
    print("model parameters:")
    blocks.print_stage(parameters)
    sample = math.hypot(kt_c, ota_sample)
    print(f"  sample_noise_uv = {sample * 1e6:.2f}")
    print(f"block runs: {cpu:.0f} CPU seconds", flush=True)
    return parameters, sample / model.VREF


def spectrum_plot(parameters, sigma_x, footer):
    """Output spectrum of the model bench's sine, with its noise and seed."""
    cycles, amplitude = model_bench.CYCLES, model_bench.AMPLITUDE_DBFS
    sndr, codes = model.sine_sndr(parameters, sigma_x, model_bench.SEED, cycles=cycles, amplitude_dbfs=amplitude)
    sfdr = linearity.sfdr_db(codes, cycles)
    levels = linearity.spectrum_dbfs(codes)
    frequency = numpy.arange(len(levels)) * model.RATE / len(codes)

    figure, axis = pyplot().subplots(figsize=(8, 4), dpi=100)
    axis.plot(frequency[1:] / 1e3, levels[1:], linewidth=0.6)
    axis.text(0.98, 0.95, f"SNDR {sndr:.1f} dB\nSFDR {sfdr:.1f} dB", transform=axis.transAxes,
              ha="right", va="top", fontsize=8, bbox={"facecolor": "white", "edgecolor": "grey", "linewidth": 0.5})
    axis.set_xlim(0, model.RATE / 2e3)
    axis.set_ylim(-140, 5)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("dBFS")
    axis.set_title(f"Output spectrum, {frequency[cycles]:.1f} Hz sine at {amplitude} dBFS, {len(codes)} conversions, "
                   "model with the block parameters and noise", fontsize=9)
    axis.grid(linewidth=0.3)
    save(figure, "spectrum_tt.png", footer)
    return sndr, sfdr


def sndr_amplitude_plot(parameters, sigma_x, footer):
    """SNDR of the model bench's sine against its amplitude."""
    cycles = model_bench.CYCLES
    sndr = [model.sine_sndr(parameters, sigma_x, model_bench.SEED, cycles=cycles, amplitude_dbfs=amplitude)[0]
            for amplitude in AMPLITUDES_DBFS]

    # Draw ideal 12-bit quantization for comparison
    ideal = 6.02 * model.BITS + 1.76 + AMPLITUDES_DBFS
    figure, axis = pyplot().subplots(figsize=(8, 3.6), dpi=100)
    axis.plot(AMPLITUDES_DBFS, ideal, color="grey", linewidth=0.7, linestyle="--", label="ideal 12-bit quantization")
    axis.plot(AMPLITUDES_DBFS, sndr, marker="o", markersize=3, linewidth=0.8, label="model")
    axis.set_xlabel("input amplitude (dBFS)")
    axis.set_ylabel("SNDR (dB)")
    axis.set_title(f"SNDR against amplitude, {cycles * model.RATE / 4096:.1f} Hz sine, "
                   "model with the block parameters and noise", fontsize=9)
    axis.legend(fontsize=8, loc="upper left")
    axis.grid(linewidth=0.3)
    save(figure, "sndr_amplitude_tt.png", footer)
    for amplitude, value in zip(AMPLITUDES_DBFS, sndr):
        print(f"  {amplitude:4.0f} dBFS: SNDR {value:.2f} dB")


def inl_dnl_plot(parameters, footer):
    """Endpoint INL and DNL of the model without noise, from transitions found by an input sweep."""
    levels = linearity.transitions(lambda x: model.convert(x, parameters).code, -SWEEP_END, SWEEP_END, LSB_X)
    dnl, inl = linearity.dnl_inl(levels)
    codes = numpy.arange(1, model.FULL_CODE)

    figure, (upper, lower) = pyplot().subplots(2, 1, figsize=(8, 5), dpi=100, sharex=True)
    upper.plot(codes[:-1], dnl, linewidth=0.5)
    upper.set_ylabel("DNL (LSB)")
    upper.set_title("DNL and endpoint INL, model with the block parameters, noise off, "
                    "transitions from an input sweep of 1/16 LSB", fontsize=9)
    lower.plot(codes, inl, linewidth=0.5)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    for axis in (upper, lower):
        axis.grid(linewidth=0.3)
    lower.set_xlim(0, model.FULL_CODE)
    save(figure, "inl_dnl_tt.png", footer)
    return linearity.worst(inl, 1), linearity.worst(dnl, 1)


def model_plots(run, temp_c, footer):
    parameters, sigma_x = model_parameters(run, temp_c)
    sndr, sfdr = spectrum_plot(parameters, sigma_x, footer)
    sndr_amplitude_plot(parameters, sigma_x, footer)
    (inl, inl_code), (dnl, dnl_code) = inl_dnl_plot(parameters, footer)
    print(f"sndr_db = {sndr:.2f}")
    print(f"sfdr_db = {sfdr:.2f}")
    print(f"inl_lsb = {inl:.3f} at code {inl_code}")
    print(f"dnl_lsb = {dnl:.3f} at code {dnl_code}")


def loop_gain_plot(run, footer):
    """Loop gain of the OTA in its cyclic transfer state, from the ota_ac bench on the run's cells."""
    folder = run["folder"]
    (folder / loop_gain.DATA).unlink(missing_ok=True)
    found = transient.simulate(loop_gain.deck(run), folder / "datasheet_loop_gain.sp")
    frequency, tloop, aol = loop_gain.read(folder / loop_gain.DATA)
    figures = loop_gain.figures(frequency, tloop, aol)

    # Check the reading against the bench's own measures
    for name, allowed in (("pm_deg", PM_AGREEMENT_DEG), ("ugbw_mhz", UGBW_AGREEMENT * figures["ugbw_mhz"])):
        printed = readout.one(found, name)
        if abs(printed - figures[name]) > allowed:
            raise loop_gain.LoopGainError(f"{name} reads {figures[name]:.3f} from the data and {printed:.3f} from the bench")

    crossing, margin, ugbw = figures["loop_crossing_mhz"] * 1e6, figures["pm_deg"], figures["ugbw_mhz"] * 1e6
    # Draw magnitude and phase with the crossings marked
    phase = numpy.degrees(numpy.unwrap(numpy.angle(tloop)))
    figure, (upper, lower) = pyplot().subplots(2, 1, figsize=(8, 5), dpi=100, sharex=True)
    upper.semilogx(frequency, 20 * numpy.log10(numpy.abs(tloop)), linewidth=0.8, label="loop gain T")
    upper.semilogx(frequency, 20 * numpy.log10(numpy.abs(aol)), linewidth=0.8, linestyle="--",
                   label="open-loop gain A, loaded")
    upper.axhline(0, color="grey", linewidth=0.6)
    upper.plot([crossing, ugbw], [0, 0], "o", color="black", markersize=3)
    upper.annotate(f"loop crossing {crossing / 1e6:.1f} MHz", (crossing, 0), (-10, -22), textcoords="offset points",
                   ha="right", fontsize=7)
    upper.annotate(f"UGBW {ugbw / 1e6:.1f} MHz", (ugbw, 0), (8, 8), textcoords="offset points", fontsize=7)
    upper.set_ylabel("magnitude (dB)")
    upper.legend(fontsize=8, loc="lower left")
    upper.set_title("OTA loop gain in the cyclic transfer state, extracted OTA, both comparators as load", fontsize=9)
    lower.semilogx(frequency, phase, linewidth=0.8)
    lower.axhline(-180, color="grey", linewidth=0.6)
    lower.axvline(crossing, color="grey", linewidth=0.6, linestyle="--")
    lower.annotate("", (crossing, margin - 180), (crossing, -180),
                   arrowprops={"arrowstyle": "<->", "linewidth": 0.7})
    lower.text(crossing * 1.15, -180 + margin / 2, f"PM {margin:.1f} deg", fontsize=7, va="center")
    lower.set_ylabel("phase of T (deg)")
    lower.set_xlabel("frequency (Hz)")
    lower.set_xlim(frequency[0], frequency[-1])
    for axis in (upper, lower):
        axis.grid(linewidth=0.3)
        axis.grid(linewidth=0.2, which="minor", alpha=0.4)
    save(figure, "ota_loop_gain_tt.png", footer)
    print(f"loop_crossing_mhz = {figures['loop_crossing_mhz']:.2f}")
    print(f"pm_deg = {margin:.2f}")
    print(f"ugbw_mhz = {figures['ugbw_mhz']:.2f}")


PARTS = ("loop_gain", "model", "conversion")


def main(parts=PARTS):
    unknown = [part for part in parts if part not in PARTS]
    if unknown:
        print(f"datasheet: no part {', '.join(unknown)}: one of {', '.join(PARTS)}", file=sys.stderr)
        return 2
    try:
        run = transient.settings()
        temp_c = float(os.environ["SIGNOFF_TEMP"])
        footer = run_name()
        print(f"datasheet: {footer}", flush=True)

        # Run the short parts first and the transistor conversion last
        if "loop_gain" in parts:
            loop_gain_plot(run, footer)
        if "model" in parts:
            model_plots(run, temp_c, footer)
        if "conversion" in parts:
            conversion_plot(run, footer)
    except KeyError as missing:
        print(f"datasheet: {missing} is not set: run this bench through signoff", file=sys.stderr)
        return 1
    except (OSError, ValueError, transient.SimulationError, readout.ReadError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:] or PARTS))
