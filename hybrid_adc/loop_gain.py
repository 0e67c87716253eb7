"""OTA loop gain for the datasheet."""

import math
import re
from pathlib import Path

import numpy

from . import readout, transient

DATA = "loop_gain.txt"
COLUMNS = ["frequency", "tloop", "tloop", "aol_loaded", "aol_loaded"]
TLOOP = re.compile(r"(?m)^let tloop = .*$")


class LoopGainError(readout.ReadError):
    pass


def deck(run, bench=transient.ROOT / "benches/ota_ac.sp"):
    """The ota_ac bench on the run's header and cells, writing its loop gain and loaded open-loop gain to DATA."""
    text = Path(bench).read_text()
    title, body = text.split("\n", 1)
    found = TLOOP.findall(body)
    if len(found) != 1:
        raise LoopGainError(f"{bench} does not compute tloop on one line")

    # Copy the open-loop gain into the plot that holds tloop before writing both
    body = body.replace(found[0], "\n".join([
        found[0],
        "let aol_loaded = ac1.aol",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {DATA} tloop aol_loaded",
    ]))
    return "\n".join([title, f'.include "{run["header"]}"', f'.include "{run["netlist"]}"', body])


def read(path):
    """Frequencies, complex loop gain and complex loaded open-loop gain from the wrdata file."""
    lines = Path(path).read_text().splitlines()
    if not lines or lines[0].split() != COLUMNS:
        raise LoopGainError(f"{path} does not begin with the columns {' '.join(COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            row = []
        if len(row) != len(COLUMNS) or not all(map(math.isfinite, row)):
            raise LoopGainError(f"{path} line {number} is not {len(COLUMNS)} numbers: {line.strip()!r}")
        rows.append(row)
    data = numpy.array(rows)
    if len(data) < 10:
        raise LoopGainError(f"{path} holds {len(data)} frequencies")
    frequency = data[:, 0]
    if frequency[0] <= 0 or numpy.any(numpy.diff(frequency) <= 0):
        raise LoopGainError(f"the frequencies of {path} do not rise from above zero")
    return frequency, data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4]


def crossing(frequency, gain):
    """Frequency where |gain| first falls through 1, interpolated in log frequency and dB, and the
    continuous phase there in degrees, counted from the phase at the lowest frequency."""
    decibels = 20 * numpy.log10(numpy.abs(gain))
    phase = numpy.degrees(numpy.unwrap(numpy.angle(gain)))
    falls = numpy.nonzero((decibels[:-1] > 0) & (decibels[1:] <= 0))[0]
    if not len(falls):
        raise LoopGainError("the gain never falls through 0 dB")
    index = falls[0]
    share = decibels[index] / (decibels[index] - decibels[index + 1])
    log_f = numpy.log10(frequency[index]) + share * (numpy.log10(frequency[index + 1]) - numpy.log10(frequency[index]))
    return 10 ** log_f, phase[index] + share * (phase[index + 1] - phase[index])


def figures(frequency, tloop, aol):
    """Loop crossing and phase margin of tloop, and the unity-gain frequency of the loaded open-loop gain.

    The bench's loop gain is positive at low frequency, so the phase margin is 180 degrees plus
    its phase at the crossing, as the bench's own pm_deg."""
    loop_hz, loop_phase = crossing(frequency, tloop)
    ugbw_hz, _ = crossing(frequency, aol)
    return {"loop_crossing_mhz": loop_hz / 1e6, "pm_deg": 180 + loop_phase, "ugbw_mhz": ugbw_hz / 1e6}
