"""Wake-up figures from the printed bits."""

import pytest

from hybrid_adc import readout, wakeup


def printed(case, vin, woken, settled, high=1.2):
    lines = [f"{case}_vin = {vin}"]
    for bit in range(12):
        lines.append(f"{case}_woken_{bit} = {high * ((woken >> bit) & 1)}")
        lines.append(f"{case}_settled_{bit} = {high * ((settled >> bit) & 1)}")
    return "\n".join(lines)


def test_known_answer():
    # 0.49 V is code 4055 and 0.0011 V is code 2052
    text = printed("full", 0.49, 4055, 4055) + "\n" + printed("zero", 0.0011, 2052, 2052)
    assert wakeup.figures(readout.values(text), 1.2)[:2] == (0, 0)


@pytest.mark.parametrize("first, second", [((4050, 4055), (2052, 2049)), ((4055, 4052), (2047, 2052))])
def test_takes_the_larger_case_in_either_order(first, second):
    text = printed("full", 0.49, *first) + "\n" + printed("zero", 0.0011, *second)
    wake, settled_error, _ = wakeup.figures(readout.values(text), 1.2)
    assert wake == max(abs(first[0] - first[1]), abs(second[0] - second[1]))
    assert settled_error == max(abs(first[1] - 4055), abs(second[1] - 2052))


def test_woken_below_settled_counts_as_error():
    text = printed("full", 0.49, 4052, 4055) + "\n" + printed("zero", 0.0011, 2052, 2052)
    assert wakeup.figures(readout.values(text), 1.2)[0] == 3


def test_missing_case_fails():
    with pytest.raises(readout.ReadError, match="zero_vin"):
        wakeup.figures(readout.values(printed("full", 0.49, 4055, 4055)), 1.2)
