"""Spectrum, SFDR, transition levels, INL and DNL."""

import math

import numpy
import pytest

from hybrid_adc import linearity, model

LSB = 2.0 / model.FULL_CODE
IDEAL = (numpy.arange(1, model.FULL_CODE) - model.FULL_CODE / 2) * LSB


def transfer(levels):
    """A code function whose code steps up to k at levels[k - 1]."""
    return lambda x: int(numpy.searchsorted(levels, x, side="right"))


def sine_codes(amplitude_dbfs=-0.5, cycles=67, count=4096, harmonic=None):
    """Codes of a coherent sine, with an optional (order, dBc) harmonic, unrounded."""
    k = numpy.arange(count)
    peak = model.FULL_CODE / 2 * 10 ** (amplitude_dbfs / 20)
    wave = peak * numpy.sin(2 * math.pi * cycles * k / count + 0.1)
    if harmonic:
        order, level_dbc = harmonic
        wave += peak * 10 ** (level_dbc / 20) * numpy.sin(2 * math.pi * order * cycles * k / count + 0.3)
    return model.FULL_CODE / 2 + wave


def test_spectrum_reads_the_sine_in_dbfs():
    codes = numpy.round(sine_codes(-6.0))
    levels = linearity.spectrum_dbfs(codes)
    print(f"signal bin {levels[67]:.3f} dBFS")
    assert levels[67] == pytest.approx(-6.0, abs=0.01)
    assert numpy.argmax(levels[1:]) + 1 == 67


def test_sfdr_of_a_known_harmonic():
    for order in (2, 3):
        codes = numpy.round(sine_codes(harmonic=(order, -60.0)))
        found = linearity.sfdr_db(codes, 67)
        print(f"harmonic {order} at -60 dBc: SFDR {found:.2f} dB")
        assert found == pytest.approx(60.0, abs=0.3)


def test_sfdr_picks_the_largest_spur_in_either_order():
    k = numpy.arange(4096)
    wave = 1500 * numpy.sin(2 * math.pi * 67 * k / 4096)
    for larger, smaller in ((300, 900), (900, 300)):
        spurs = 1.5 * numpy.sin(2 * math.pi * larger * k / 4096) + 0.47 * numpy.sin(2 * math.pi * smaller * k / 4096)
        found = linearity.sfdr_db(numpy.round(2048 + wave + spurs), 67)
        print(f"spurs at -60 dBc (bin {larger}) and -70 dBc (bin {smaller}): SFDR {found:.2f} dB")
        assert found == pytest.approx(60.0, abs=0.3)


def test_spectrum_and_sfdr_fail_on_garbled_codes():
    codes = numpy.round(sine_codes())
    for garbled, reason in ((codes[:8], "too few"), (numpy.append(codes[:-1], numpy.nan), "whole number"),
                            (numpy.append(codes[:-1], 2047.5), "whole number"),
                            (numpy.append(codes[:-1], 4096), "outside"), ([], "no codes")):
        with pytest.raises(linearity.LinearityError, match=reason):
            linearity.sfdr_db(garbled, 67)
    with pytest.raises(linearity.LinearityError, match="no signal bin"):
        linearity.sfdr_db(codes, 2048)


def test_ideal_transfer_has_no_inl_or_dnl():
    levels = linearity.transitions(model.ideal_code, -1.01, 1.01, LSB)
    dnl, inl = linearity.dnl_inl(levels)
    print(f"ideal: DNL {numpy.abs(dnl).max():.2e}, INL {numpy.abs(inl).max():.2e} LSB")
    assert len(levels) == model.FULL_CODE - 1
    assert numpy.abs(levels - IDEAL).max() < 0.01 * LSB
    assert numpy.abs(dnl).max() < 0.01
    assert numpy.abs(inl).max() < 0.01


def widened(pairs):
    """Ideal levels with code k widened by w LSB for each (k, w), the codes above it kept in place."""
    levels = IDEAL.copy()
    for code, width in pairs:
        levels[code] += width * LSB
    return levels


@pytest.mark.parametrize("wide, narrow", [(1000, 3000), (3000, 1000)])
def test_widened_code_gives_its_dnl_and_inl_step(wide, narrow):
    levels = linearity.transitions(transfer(widened([(wide, 0.5), (narrow, -0.3)])), -1.01, 1.01, LSB)
    dnl, inl = linearity.dnl_inl(levels)
    print(f"code {wide} widened 0.5 LSB, code {narrow} narrowed 0.3 LSB")
    assert dnl[wide - 1] == pytest.approx(0.5, abs=0.01)
    assert dnl[wide] == pytest.approx(-0.5, abs=0.01)
    assert dnl[narrow - 1] == pytest.approx(-0.3, abs=0.01)
    assert dnl[narrow] == pytest.approx(0.3, abs=0.01)
    assert inl[wide] == pytest.approx(0.5, abs=0.01)
    assert inl[narrow] == pytest.approx(-0.3, abs=0.01)
    assert numpy.abs(numpy.delete(inl, [wide, narrow])).max() < 0.01
    value, code = linearity.worst(dnl, 1)
    assert abs(value) == pytest.approx(0.5, abs=0.01)
    assert code == (wide if value > 0 else wide + 1)
    value, code = linearity.worst(inl, 1)
    assert value == pytest.approx(0.5, abs=0.01) and code == wide + 1


@pytest.mark.parametrize("values, picked", [([0.2, -0.7, 0.5], (-0.7, 11)), ([0.5, 0.7, -0.2], (0.7, 11)),
                                            ([-0.5, 0.3], (-0.5, 10)), ([0.3, -0.5], (-0.5, 11))])
def test_worst_keeps_the_sign_and_code_in_either_order(values, picked):
    assert linearity.worst(values, 10) == pytest.approx(picked)


def test_missing_code_reads_dnl_of_minus_one():
    levels = IDEAL.copy()
    levels[2000] = levels[1999]
    dnl, _ = linearity.dnl_inl(linearity.transitions(transfer(levels), -1.01, 1.01, LSB))
    assert dnl[1999] == pytest.approx(-1.0, abs=0.01)
    assert dnl[2000] == pytest.approx(1.0, abs=0.01)


def test_transitions_fail_on_a_short_sweep_or_a_garbled_code():
    with pytest.raises(linearity.LinearityError, match="not the whole range"):
        linearity.transitions(model.ideal_code, -0.5, 1.01, LSB)
    with pytest.raises(linearity.LinearityError, match="whole number"):
        linearity.transitions(lambda x: float("nan") if x > 0.5 else model.ideal_code(x), -1.01, 1.01, LSB)
    with pytest.raises(linearity.LinearityError, match="no sweep"):
        linearity.transitions(model.ideal_code, 1.01, -1.01, LSB)


def test_dnl_inl_fail_on_missing_or_garbled_levels():
    with pytest.raises(linearity.LinearityError, match="fewer than three"):
        linearity.dnl_inl(IDEAL[:2])
    with pytest.raises(linearity.LinearityError, match="not finite"):
        linearity.dnl_inl(numpy.append(IDEAL[:-1], numpy.nan))
    with pytest.raises(linearity.LinearityError, match="does not lie above"):
        linearity.dnl_inl(IDEAL[::-1])
    with pytest.raises(linearity.LinearityError, match="no finite"):
        linearity.worst([], 1)
