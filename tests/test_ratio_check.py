"""Reading the doubling ratio of the whole macro."""

import pytest

from hybrid_adc import ratio_check, readout, transient


def test_ratio_from_both_signs():
    positive = {"out_before": [0.032], "out_after": [0.064 + 0.0001]}
    negative = {"out_before": [-0.030], "out_after": [-0.060 + 0.0001]}
    assert ratio_check.macro_ratio(positive, negative) == pytest.approx(2.0)


def test_swapped_runs_give_the_same_ratio():
    positive = {"out_before": [0.032], "out_after": [0.0641]}
    negative = {"out_before": [-0.032], "out_after": [-0.0639]}
    assert ratio_check.macro_ratio(positive, negative) == pytest.approx(ratio_check.macro_ratio(negative, positive))


def test_inputs_that_did_not_land_apart_or_a_missing_value_fail():
    with pytest.raises(readout.ReadError, match="differ by"):
        ratio_check.macro_ratio({"out_before": [0.010], "out_after": [0.02]}, {"out_before": [0.0], "out_after": [0.0]})
    with pytest.raises(readout.ReadError, match="far outside"):
        ratio_check.macro_ratio({"out_before": [0.03], "out_after": [0.03]}, {"out_before": [-0.03], "out_after": [-0.03]})
    with pytest.raises(readout.ReadError, match="out_after"):
        ratio_check.macro_ratio({"out_before": [0.03]}, {"out_before": [-0.03], "out_after": [-0.06]})


def test_probes_read_in_the_sampling_phases_around_the_first_doubling():
    lines = ratio_check.probe_lines(transient.SETTLED)
    before = transient.SETTLED.clock0 + 67 * transient.CLOCK + 90e-9
    assert f"at={before:g}" in lines[1] and f"at={before + transient.CLOCK:g}" in lines[2]


def test_digits_of_the_over_range_cycle_and_the_first_doubling():
    found = {}
    pattern = ["+"] * transient.DECISION_CLOCKS
    pattern[66], pattern[67] = "0", "-"
    for k, mark in enumerate(pattern, 1):
        found[f"dh{k}"] = [1.2 if mark == "+" else 0.0]
        found[f"dl{k}"] = [0.0 if mark == "-" else 1.2]
    assert ratio_check.first_doubling_digits(found, 1.2) == ("0", "-")


def test_record_needs_a_run(tmp_path):
    with pytest.raises(FileNotFoundError):
        ratio_check.record(tmp_path, "no run")
    log = tmp_path / "tt" / "spec" / "ratio_check" / "tt"
    log.mkdir(parents=True)
    (log / "run.log").write_text("ratio_macro = 1.9990\nratio_short = 1.9994\ndifference_pct = 0.02001\n")
    text = ratio_check.record(tmp_path, "a test run")
    assert "| tt | 1.999000 | 1.999400 | 0.0200 | no |" in text
