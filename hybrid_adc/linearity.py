"""Static and dynamic linearity of a code record."""

import math

import numpy

from . import model


class LinearityError(ValueError):
    pass


def check_codes(codes, full_code=model.FULL_CODE):
    """The codes as an integer array, each between 0 and full_code - 1."""
    values = numpy.asarray(codes, dtype=float)
    if values.ndim != 1 or not len(values):
        raise LinearityError("no codes were given")
    if not numpy.all(numpy.isfinite(values)) or numpy.any(values != numpy.round(values)):
        raise LinearityError("a code is not a whole number")
    if values.min() < 0 or values.max() > full_code - 1:
        raise LinearityError(f"a code lies outside 0 to {full_code - 1}")
    return values.astype(int)


def spectrum_dbfs(codes, full_code=model.FULL_CODE):
    """Amplitude of each bin from DC to Nyquist, in dB against a full-scale sine (full_code / 2 peak)."""
    values = check_codes(codes, full_code)
    if len(values) < 16:
        raise LinearityError(f"{len(values)} codes are too few for a spectrum")
    amplitude = 2 * numpy.abs(numpy.fft.rfft(values - values.mean())) / len(values)
    return 20 * numpy.log10(numpy.maximum(amplitude, 1e-12) / (full_code / 2))


def sfdr_db(codes, cycles, full_code=model.FULL_CODE):
    """Signal bin against the largest other bin but DC, in dB, for a coherent record without a window."""
    levels = spectrum_dbfs(codes, full_code)
    if not 0 < cycles < len(levels) - 1:
        raise LinearityError(f"{len(levels)} bins hold no signal bin {cycles}")
    spurs = numpy.delete(levels[1:], cycles - 1)
    return levels[cycles] - spurs.max()


def transitions(code_of, low, high, lsb, points_per_lsb=16, halvings=10, full_code=model.FULL_CODE):
    """Input levels T[1] to T[full_code - 1] where the code of code_of(x) steps up to k.

    A sweep from low to high places each level where the count of codes below k ends, as a ramp
    histogram does, so that a non-monotonic transfer still gives one level a code. Where the sweep
    steps across k between two neighbouring points, the level is then found by halving that interval."""
    if not high > low or not lsb > 0 or points_per_lsb < 1:
        raise LinearityError(f"no sweep from {low} to {high} in steps of {lsb} / {points_per_lsb}")
    step = lsb / points_per_lsb
    inputs = low + step * numpy.arange(int(math.ceil((high - low) / step)) + 1)
    codes = check_codes([code_of(x) for x in inputs], full_code)
    if codes[0] != 0 or codes[-1] != full_code - 1:
        raise LinearityError(f"the sweep from {low} to {high} gives codes {codes[0]} to {codes[-1]}, "
                             f"not the whole range 0 to {full_code - 1}")

    # Place each level by the count of codes below it
    below = numpy.cumsum(numpy.bincount(codes, minlength=full_code))[:-1]
    levels = inputs[below - 1] + step / 2

    # Refine the levels that the sweep crosses between two points
    for k in range(1, full_code):
        upper = below[k - 1]
        if not codes[upper - 1] < k <= codes[upper]:
            continue
        left, right = inputs[upper - 1], inputs[upper]
        for _ in range(halvings):
            middle = (left + right) / 2
            if code_of(middle) < k:
                left = middle
            else:
                right = middle
        levels[k - 1] = (left + right) / 2
    return levels


def dnl_inl(levels):
    """DNL of codes 1 to N - 2 and endpoint INL of transitions 1 to N - 1, in LSB, from the N - 1 transition levels.

    The LSB is the span from the first to the last transition over N - 2 codes, so INL is zero at
    both ends, and INL at transition k is that level's distance from the line through both ends."""
    levels = numpy.asarray(levels, dtype=float)
    if levels.ndim != 1 or len(levels) < 3:
        raise LinearityError("fewer than three transition levels were given")
    if not numpy.all(numpy.isfinite(levels)):
        raise LinearityError("a transition level is not finite")
    lsb = (levels[-1] - levels[0]) / (len(levels) - 1)
    if not lsb > 0:
        raise LinearityError("the last transition does not lie above the first")
    dnl = numpy.diff(levels) / lsb - 1
    inl = (levels - levels[0]) / lsb - numpy.arange(len(levels))
    return dnl, inl


def worst(values, first_code):
    """The value of largest magnitude, and its code when values[0] belongs to first_code."""
    values = numpy.asarray(values, dtype=float)
    if not len(values) or not numpy.all(numpy.isfinite(values)):
        raise LinearityError("no finite values to pick from")
    index = int(numpy.argmax(numpy.abs(values)))
    return float(values[index]), first_code + index
