"""Results shared between the runs of one bench."""

import pytest

from hybrid_adc import agreement, readout, shared

HEADER = "* tt case 1\n.lib models mos_tt\n.temp 27\n.param vdd=1.2\n.param case=1\n"


def refuse_odd(result):
    if result.get("value", 1) % 2 == 0:
        raise readout.ReadError("not a result")


def test_key_ignores_title_and_case_only():
    other_case = HEADER.replace("* tt case 1", "* tt case 2").replace("case=1", "case=7")
    assert shared.key(HEADER, "cells") == shared.key(other_case, "cells")
    assert shared.key(HEADER, "cells") != shared.key(HEADER.replace("27", "105"), "cells")
    assert shared.key(HEADER, "cells") != shared.key(HEADER, "other cells")


def test_once_computes_for_the_first_run_and_reads_for_the_next(tmp_path):
    calls = []

    def compute():
        calls.append(1)
        return {"value": 3}
    first = tmp_path / "case1"
    second = tmp_path / "case2"
    assert shared.once(first, "store", "k", compute, refuse_odd) == ({"value": 3}, False)
    assert shared.once(second, "store", "k", compute, refuse_odd) == ({"value": 3}, True)
    assert shared.once(second, "store", "other", compute, refuse_odd) == ({"value": 3}, False)
    assert len(calls) == 2


def test_once_refuses_a_garbled_or_wrong_store(tmp_path):
    (tmp_path / "store").mkdir()
    (tmp_path / "store" / "k.json").write_text("{not json")
    with pytest.raises(readout.ReadError, match="not a stored result"):
        shared.once(tmp_path / "case1", "store", "k", lambda: {"value": 3}, refuse_odd)
    (tmp_path / "store" / "k.json").write_text('{"value": 4}')
    with pytest.raises(readout.ReadError, match="not a result"):
        shared.once(tmp_path / "case1", "store", "k", lambda: {"value": 3}, refuse_odd)


def test_agreement_refuses_incomplete_block_parameters():
    transfers = {"alpha": 0.0, "beta": 0.0, "gamma": 0.0, "delta": 0.0, "leak": 0.0, "offset": 0.0}
    comparator = {"threshold_zero_mv": 0.5, "threshold_ref_mv": 62.0, "feedforward_gain": 0.49}
    agreement.check_parameters({"transfers": transfers, "comparator": comparator, "cpu_s": 1.0})
    with pytest.raises(readout.ReadError, match="incomplete"):
        agreement.check_parameters({"transfers": transfers, "comparator": {"threshold_zero_mv": 0.5}, "cpu_s": 1.0})
    with pytest.raises(readout.ReadError, match="incomplete"):
        agreement.check_parameters({"comparator": comparator, "cpu_s": 1.0})
