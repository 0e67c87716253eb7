"""Wake-up figures from the printed bits."""

import pytest

from hybrid_adc import readout, wakeup


def code_lines(code, high=1.2):
    return readout.values("\n".join(f"code1_{bit} = {high * ((code >> bit) & 1)}" for bit in range(12)))


def printed(woken, settled):
    return code_lines(woken), code_lines(settled)


def test_known_answer():
    # 0.49 V is code 4055 and 0.0011 V is code 2052
    results = [("full", 0.49, *printed(4055, 4055)), ("zero", 0.0011, *printed(2052, 2052))]
    assert wakeup.figures(results, 1.2)[:2] == (0, 0)


@pytest.mark.parametrize("first, second", [((4050, 4055), (2052, 2049)), ((4055, 4052), (2047, 2052))])
def test_takes_the_larger_case_in_either_order(first, second):
    results = [("full", 0.49, *printed(*first)), ("zero", 0.0011, *printed(*second))]
    wake, settled_error, _ = wakeup.figures(results, 1.2)
    assert wake == max(abs(first[0] - first[1]), abs(second[0] - second[1]))
    assert settled_error == max(abs(first[1] - 4055), abs(second[1] - 2052))


def test_woken_below_settled_counts_as_error():
    results = [("full", 0.49, *printed(4052, 4055)), ("zero", 0.0011, *printed(2052, 2052))]
    assert wakeup.figures(results, 1.2)[0] == 3


def test_missing_settled_code_fails():
    woken, settled = printed(4055, 4055)
    del settled["code1_5"]
    with pytest.raises(readout.ReadError, match="code1_5"):
        wakeup.figures([("full", 0.49, woken, settled)], 1.2)


def test_one_case_shows_both_ends():
    # Near zero the transfers sum to 64 Vrc with N = 0, near full scale to 3.2 Vrc with N = 62
    zero, full = wakeup.exposure(0.0011), wakeup.exposure(0.49)
    assert zero[0] == pytest.approx(64, abs=0.1) and zero[2] == 0
    assert full[0] == pytest.approx(3.24, abs=0.05) and full[2] == 62
    (case, vin), = wakeup.CASES
    transfers, largest, count = wakeup.exposure(vin)
    assert transfers >= 0.7 * zero[0]
    assert largest > 1.4 * zero[1]
    assert count >= 0.5 * full[2]


def test_case_sits_inside_its_code():
    (case, vin), = wakeup.CASES
    position = 2048 * (1 + vin / 0.5) % 1
    assert 0.25 < position < 0.75
