"""Doubling-ratio cross-check of the stage bench against cyclic_ratio."""

import pytest

from hybrid_adc import ratio_check, readout


def test_difference_known_answer_and_sign():
    assert ratio_check.difference_pct(2.0, 2.0004) == pytest.approx(0.02)
    assert ratio_check.difference_pct(2.0, 1.9996) == pytest.approx(0.02)
    assert ratio_check.difference_pct(1.998, 1.998) == 0


def test_difference_is_taken_against_the_stage_bench():
    # a factor of 2 or the two ratios swapped would show here
    assert ratio_check.difference_pct(1.996, 2.0) == pytest.approx(abs(2.0 / 1.996 - 1) * 100)
    assert ratio_check.difference_pct(2.0, 1.996) == pytest.approx(0.2)


def test_difference_of_values_that_are_not_doubling_ratios_fails():
    with pytest.raises(readout.ReadError, match="not doubling ratios"):
        ratio_check.difference_pct(1.0, 2.0)
    with pytest.raises(readout.ReadError, match="not doubling ratios"):
        ratio_check.difference_pct(2.0, 4.0)


def write_log(folder, corner, text):
    log = folder / corner / "spec" / "ratio_check" / corner
    log.mkdir(parents=True)
    (log / "command.log").write_text(text)


def test_record_needs_a_run(tmp_path):
    with pytest.raises(FileNotFoundError):
        ratio_check.record(tmp_path, "no run")


def test_record_rows_and_a_stopped_run(tmp_path):
    write_log(tmp_path, "tt", "ratio_stage = 1.9990\nratio_cyclic = 1.9994\ndifference_pct = 0.02001\n")
    write_log(tmp_path, "ss_cold", "ngspice stage_pos.sp ...\nratio_check: ngspice failed on stage_pos.sp\n")
    text = ratio_check.record(tmp_path, "a test run")
    assert "| tt | 1.999000 | 1.999400 | 0.0200 | no |" in text
    assert "| ss_cold | | | | no figure: no value 'ratio_stage' was printed |" in text


def test_record_command_exits_non_zero_on_a_miss(tmp_path):
    write_log(tmp_path, "tt", "ratio_stage = 1.9990\nratio_cyclic = 1.9990\ndifference_pct = 0.0\n")
    out = tmp_path / "record.md"
    assert ratio_check.main(["--record", str(out), "runs", str(tmp_path)]) == 0
    write_log(tmp_path, "ss_cold", "ratio_stage = 1.9990\nratio_cyclic = 1.9999\ndifference_pct = 0.045\n")
    assert ratio_check.main(["--record", str(out), "runs", str(tmp_path)]) == 1
    assert "| ss_cold | 1.999000 | 1.999900 | 0.0450 | no |" in out.read_text()
