"""Model bench: block runs at the row's corner give the model its parameters, then SNDR and noise."""

import math
import os
import sys
from pathlib import Path

from . import blocks, model, readout, stage, transient

SEED = 20261
CYCLES = 67
AMPLITUDE_DBFS = -0.5


def run_blocks(run, word):
    """OTA and comparator runs first, because they are short, then the two stage runs side by side."""
    sizes = blocks.capacitor_sizes(Path(run["netlist"]).read_text())
    folder = Path(run["folder"])
    ota = transient.simulate(blocks.ota_deck(run, sizes), folder / "model_ota.sp")
    comparator = transient.simulate(blocks.comparator_deck(run), folder / "model_comparator.sp")
    printed, _, transfers = stage.measure(run, word)
    cpu = ota["cpu_s"][0] + comparator["cpu_s"][0] + sum(found["cpu_s"][0] for found in printed)
    ota_log = (folder / "model_ota.log").read_text()
    return blocks.ota_figures(ota, ota_log), blocks.comparator_figures(comparator), transfers, cpu


def stage_and_noise(run, temp_c, word):
    """The block runs' figures, the model's stage, the kT/C and OTA noise of one sample in V, and the CPU seconds."""
    ota, comparator, transfers, cpu = run_blocks(run, word)
    parameters = blocks.model_stage(transfers, comparator)
    kt_c, ota_sample = blocks.sample_noise_v(temp_c, ota["cin_ff"] * 1e-15, ota["cr_ff"] * 1e-15,
                                             ota["ota_noise_uv"] * 1e-6)
    return {**ota, **comparator}, parameters, kt_c, ota_sample, cpu


def main():
    try:
        run = transient.settings()
        temp = float(os.environ["SIGNOFF_TEMP"])
        word = stage.WORD
        figures, parameters, kt_c, ota_sample, cpu = stage_and_noise(run, temp, word)
        sample = math.hypot(kt_c, ota_sample)
        print(f"sine of {CYCLES} periods in 4096 conversions ({CYCLES * model.RATE / 4096:.1f} Hz) "
              f"at {AMPLITUDE_DBFS} dBFS, noise seed {SEED}", flush=True)
        sndr, _ = model.sine_sndr(parameters, sample / model.VREF, SEED, cycles=CYCLES, amplitude_dbfs=AMPLITUDE_DBFS)
    except KeyError as missing:
        print(f"model: {missing} is not set: run this bench through signoff", file=sys.stderr)
        return 1
    except (ValueError, transient.SimulationError, readout.ReadError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"trim word {word}, held from typical")
    print("block figures:")
    for name, value in figures.items():
        print(f"  {name} = {value:.6g}")
    print("model parameters (relative, leak a clock, offsets and thresholds in Vrc):")
    blocks.print_stage(parameters)
    print(f"over-range step (Table I, gamma 3 2^(n-2)) = {model.over_range_step(parameters):.4f} LSB")
    print("Clocked noise is an estimate: kT/C of Cin and Cr in both phases plus the OTA's noise at the")
    print("summing nodes from .noise in the incremental transfer state, each sample weighed 1/64.")
    print(f"  sample_ktc_uv = {kt_c * 1e6:.2f}")
    print(f"  sample_ota_uv = {ota_sample * 1e6:.2f}")
    print(f"ktc_uv = {blocks.conversion_noise_v(kt_c) * 1e6:.2f}")
    print(f"ota_uv = {blocks.conversion_noise_v(ota_sample) * 1e6:.2f}")
    print(f"noise_uv = {blocks.conversion_noise_v(sample) * 1e6:.2f}")
    print(f"sndr_db = {sndr:.2f}")
    print(f"cpu_s = {cpu:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
