"""Settling measures of the start-up bench on currents with known answers."""

import subprocess
from pathlib import Path

import pytest

from hybrid_adc import readout

ROOT = Path(__file__).resolve().parent.parent
FINAL = 10e-6


def measures():
    """The bias part of the bench's control block, from the settled currents to the settling report."""
    text = (ROOT / "benches/startup.sp").read_text()
    start = text.index("* take the settled currents")
    end = text.index("* find the last exit of the clocked common mode")
    return text[start:end]


def current(ramp, release):
    """PWL points of a bias current: ramp holds (time, amps) from 1 us to 6 us, release from 16 us."""
    points = [(0, 0), (0.99e-6, 0)] + ramp + [(6.0e-6, ramp[-1][1]), (6.1e-6, 0.2e-6), (16.0e-6, 0.2e-6)] + release
    return " ".join(f"{time:g} {value:g}" for time, value in points)


def run(tmp_path, ramp, release):
    deck = tmp_path / "startup_measures.sp"
    deck.write_text("\n".join([
        "* start-up measures on known currents",
        "vddb vddb 0 1.2",
        "vdda vdda 0 1.2",
        f"ibias vddb 0 pwl({current(ramp, release)})",
        "iota vdda 0 1u",
        ".control",
        "tran 2n 26u",
        measures(),
        ".endc",
        ".end",
        "",
    ]))
    print(f"running ngspice on {deck.name}")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return readout.values(done.stdout)


def settles(start, at):
    """Off by 20 % from start until at, then settled."""
    return [(start, 1.2 * FINAL), (at, 1.2 * FINAL), (at + 2e-9, FINAL)]


def test_settling_times_of_both_windows(tmp_path):
    found = run(tmp_path, settles(1e-6, 2.5e-6), settles(16.1e-6, 19e-6))
    assert readout.one(found, "settle_ramp_us") == pytest.approx(1.5, abs=0.01)
    assert readout.one(found, "settle_pd_us") == pytest.approx(3.0, abs=0.01)
    assert readout.one(found, "settle_us") == pytest.approx(3.0, abs=0.01)


def test_worst_window_in_either_order(tmp_path):
    found = run(tmp_path, settles(1e-6, 4.0e-6), settles(16.1e-6, 17.5e-6))
    assert readout.one(found, "settle_us") == pytest.approx(3.0, abs=0.01)
    assert readout.one(found, "settle_pd_us") == pytest.approx(1.5, abs=0.01)


def test_bias_inside_its_band_at_the_window_start_settles_in_zero_time(tmp_path):
    found = run(tmp_path, [(1.0e-6, FINAL)], settles(16.1e-6, 17e-6))
    assert readout.one(found, "settle_ramp_us") == pytest.approx(0, abs=0.01)
    assert readout.one(found, "settle_us") == pytest.approx(1.0, abs=0.01)


def test_bias_still_drifting_at_the_window_end_gets_no_figure(tmp_path):
    found = run(tmp_path, [(1.0e-6, FINAL), (5.0e-6, FINAL), (5.999e-6, 1.1 * FINAL)], settles(16.1e-6, 17e-6))
    assert "settle_ramp_us" not in found and "settle_us" not in found
    assert readout.one(found, "settle_pd_us") == pytest.approx(1.0, abs=0.01)


def test_bias_left_at_zero_current_gets_no_figure(tmp_path):
    found = run(tmp_path, [(1.0e-6, 0.05e-6)], [(16.1e-6, 0.03e-6)])
    assert not {"settle_ramp_us", "settle_pd_us", "settle_us"} & set(found)


def test_bias_settling_elsewhere_after_release_gets_no_figure(tmp_path):
    found = run(tmp_path, settles(1e-6, 2e-6), [(16.1e-6, 0.5 * FINAL)])
    assert not {"settle_ramp_us", "settle_pd_us", "settle_us"} & set(found)
