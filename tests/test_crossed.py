"""Judging the crossed-corner runs."""

import pytest

from hybrid_adc import crossed


def write_run(folder, corner, bench, text):
    path = folder / f"{corner}-{bench}" / "spec" / bench / corner
    path.mkdir(parents=True)
    (path / "run.log").write_text(text)


@pytest.mark.parametrize("value, verdict", [(59.9, "missed"), (60.0, "met"), (120.0, "met"), (float("nan"), "no figure"),
                                            (None, "no figure")])
def test_a_lower_bound(value, verdict):
    assert crossed.judge(value, 60, None) == verdict


@pytest.mark.parametrize("value, verdict", [(9.9, "missed"), (10.0, "met"), (20.0, "met"), (20.1, "missed")])
def test_a_window(value, verdict):
    assert crossed.judge(value, 10, 20) == verdict


def test_rows_read_each_run_and_mark_a_missing_one(tmp_path):
    write_run(tmp_path, "ff_cold", "ota_ac", "gain_db = 65.2\nugbw_mhz = 52\n")
    table = {(corner, figure): (value, verdict) for corner, _, figure, value, _, verdict, _ in crossed.rows(tmp_path)}
    assert table[("ff_cold", "gain_db")] == (65.2, "met")
    assert table[("ff_cold", "ugbw_mhz")] == (52, "missed")
    assert table[("ff_cold", "settle_us")] == (None, "no figure")
    assert table[("ss_hot_bcs", "gain_db")] == (None, "no figure")


def test_the_record_lists_every_miss(tmp_path):
    write_run(tmp_path, "ff_cold", "startup", "settle_us = 7.5\n")
    text = crossed.record(crossed.rows(tmp_path), "a test run")
    assert "| ff_cold | startup | settle_us | 7.5 | <= 5 | missed | row startup |" in text
    assert "startup settle_us at ff_cold" in text


def test_main_fails_when_a_figure_is_missing(tmp_path):
    assert crossed.main([str(tmp_path / "out.md"), "a test run", str(tmp_path)]) == 1
    assert (tmp_path / "out.md").is_file()


def test_a_run_that_stopped_gives_no_figure_even_where_it_printed_one(tmp_path):
    write_run(tmp_path, "ff_cold", "capnet_tr", "dbl_ratio = 1.999\ndoAnalyses: TRAN:  Timestep too small; time = 7.6e-06\n")
    table = {(corner, figure): verdict for corner, _, figure, _, _, verdict, _ in crossed.rows(tmp_path)}
    assert table[("ff_cold", "dbl_ratio")] == "no figure"
