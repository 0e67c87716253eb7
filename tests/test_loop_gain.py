"""OTA loop gain deck and its reading."""

import math

import numpy
import pytest

from hybrid_adc import loop_gain

FREQUENCY = numpy.logspace(3, 10, 281)


def two_poles(gain, first_hz, second_hz, frequency=FREQUENCY):
    return gain / ((1 + 1j * frequency / first_hz) * (1 + 1j * frequency / second_hz))


def known_crossing(gain, first_hz, second_hz):
    """Crossing and phase margin of two_poles, solved in closed form."""
    a, b = first_hz ** -2 + second_hz ** -2, (first_hz * second_hz) ** -2
    f2 = (-a + math.sqrt(a * a + 4 * b * (gain ** 2 - 1))) / (2 * b)
    f = math.sqrt(f2)
    return f, 180 - math.degrees(math.atan(f / first_hz) + math.atan(f / second_hz))


def write(path, rows, header=" ".join(loop_gain.COLUMNS)):
    path.write_text(header + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


def test_two_pole_loop_reads_its_crossing_and_margin():
    for second_hz in (80e6, 200e6):
        tloop = two_poles(1e4, 10e3, second_hz)
        found_hz, phase = loop_gain.crossing(FREQUENCY, tloop)
        known_hz, margin = known_crossing(1e4, 10e3, second_hz)
        print(f"second pole {second_hz / 1e6:.0f} MHz: crossing {found_hz / 1e6:.2f} MHz, PM {180 + phase:.2f} deg")
        assert found_hz == pytest.approx(known_hz, rel=0.01)
        assert 180 + phase == pytest.approx(margin, abs=0.5)


def test_the_first_falling_crossing_is_taken():
    tloop = two_poles(1e4, 10e3, 1e12)
    # a resonance lifts the gain back above 1 near 1 GHz, after the first crossing near 100 MHz
    tloop = tloop * (1 + 50 / (1 + 1j * (FREQUENCY / 1e9 - 1e9 / FREQUENCY) * 200))
    assert abs(tloop[FREQUENCY == 1e9][0]) > 1
    found_hz, _ = loop_gain.crossing(FREQUENCY, tloop)
    assert found_hz == pytest.approx(known_crossing(1e4, 10e3, 1e12)[0], rel=0.01)
    assert found_hz == pytest.approx(100e6, rel=0.01)


def test_a_gain_that_never_falls_through_0_db_fails():
    with pytest.raises(loop_gain.LoopGainError, match="never falls"):
        loop_gain.crossing(FREQUENCY, two_poles(0.5, 10e3, 1e9))


def test_figures_name_loop_and_open_loop_crossings(tmp_path):
    tloop = two_poles(1e4 * 0.45, 10e3, 150e6)
    aol = two_poles(1e4, 10e3, 150e6)
    rows = numpy.column_stack([FREQUENCY, tloop.real, tloop.imag, aol.real, aol.imag])
    write(tmp_path / "loop_gain.txt", rows)
    figures = loop_gain.figures(*loop_gain.read(tmp_path / "loop_gain.txt"))
    loop_hz, margin = known_crossing(1e4 * 0.45, 10e3, 150e6)
    open_hz, _ = known_crossing(1e4, 10e3, 150e6)
    print(figures)
    assert figures["loop_crossing_mhz"] == pytest.approx(loop_hz / 1e6, rel=0.01)
    assert figures["ugbw_mhz"] == pytest.approx(open_hz / 1e6, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["ugbw_mhz"] > figures["loop_crossing_mhz"]


def test_missing_or_garbled_data_fails(tmp_path):
    tloop = two_poles(1e4, 10e3, 150e6)
    rows = numpy.column_stack([FREQUENCY, tloop.real, tloop.imag, tloop.real, tloop.imag])
    path = tmp_path / "loop_gain.txt"
    with pytest.raises(FileNotFoundError):
        loop_gain.read(path)
    write(path, rows, header="frequency tloop tloop")
    with pytest.raises(loop_gain.LoopGainError, match="columns"):
        loop_gain.read(path)
    write(path, rows[:, :4])
    with pytest.raises(loop_gain.LoopGainError, match="line 2"):
        loop_gain.read(path)
    write(path, rows)
    path.write_text(path.read_text().replace("e+03", "e+0x", 1))
    with pytest.raises(loop_gain.LoopGainError, match="line 2"):
        loop_gain.read(path)
    write(path, rows[::-1])
    with pytest.raises(loop_gain.LoopGainError, match="do not rise"):
        loop_gain.read(path)
    write(path, rows[:5])
    with pytest.raises(loop_gain.LoopGainError, match="holds 5"):
        loop_gain.read(path)


def test_deck_writes_the_loop_gain_after_it_is_computed(tmp_path):
    run = {"header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice"}
    text = loop_gain.deck(run)
    lines = text.splitlines()
    assert lines[0].startswith("* OTA gain")
    assert lines[1] == f'.include "{run["header"]}"'
    written = lines.index(f"wrdata {loop_gain.DATA} tloop aol_loaded")
    assert lines.index("let aol_loaded = ac1.aol") < written
    assert lines[written - 4].startswith("let tloop = ")
    assert text.count("\nac dec") == 4


def test_deck_fails_without_its_loop_gain_line(tmp_path):
    bench = tmp_path / "ota_ac.sp"
    bench.write_text("* OTA\n.control\nac dec 40 1k 10g\n.endc\n.end\n")
    with pytest.raises(loop_gain.LoopGainError, match="tloop"):
        loop_gain.deck({"header": "h", "netlist": "n"}, bench)
