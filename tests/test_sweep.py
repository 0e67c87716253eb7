"""Decision readout and the sweep record."""

import csv

import pytest

from hybrid_adc import readout, sweep, transient

HIGH = 1.2


def printed(pairs):
    found = {}
    for k, (above_high, above_low) in enumerate(pairs, 1):
        found[f"dh{k}"] = [HIGH * above_high]
        found[f"dl{k}"] = [HIGH * above_low]
    return found


def test_decisions_read_both_thresholds():
    assert readout.decisions(printed([(1, 1), (0, 0), (0, 1)]), 3, HIGH) == "+-0"


def test_decisions_refuse_an_impossible_pair():
    with pytest.raises(readout.ReadError, match="clock 2"):
        readout.decisions(printed([(1, 1), (1, 0)]), 2, HIGH)


def test_decisions_refuse_a_level_near_mid_supply_and_a_missing_clock():
    found = printed([(1, 1), (0, 0)])
    found["dl2"] = [0.55]
    with pytest.raises(readout.ReadError, match="dl2"):
        readout.decisions(found, 2, HIGH)
    with pytest.raises(readout.ReadError, match="dh3"):
        readout.decisions(printed([(1, 1), (0, 0)]), 3, HIGH)


def test_decision_lines_sample_before_each_edge():
    lines = readout.decision_lines(2.6e-6, 73, 200e-9)
    assert lines[0] == "let t_edge = 2.595e-06"
    assert lines[1].split()[2:4] == ["1", "2"] and lines[1].split()[-1] == "73"
    assert "let t_edge = t_edge + 2e-07" in [line.strip() for line in lines]


def test_macro_deck_prints_decisions_only_when_asked(tmp_path, monkeypatch):
    monkeypatch.setattr(transient, "controller_model", lambda folder: "./adc_ctrl_cosim.vvp")
    run = {"header": tmp_path / "h.spice", "netlist": tmp_path / "n.spice", "folder": tmp_path, "vdd": 1.2}
    plain = transient.macro_deck("plain", run, 0.1, reads=1)
    asked = transient.macro_deck("asked", run, 0.1, reads=1, decisions=True)
    assert "dh$k" not in plain and "dh$k" in asked
    assert "vddd#branch cmph cmpl" in asked and "vddd#branch cmph cmpl" not in plain


def write_table(folder, rows):
    folder.mkdir(parents=True)
    with open(folder / "sweep.csv", "w", newline="") as table:
        writer = csv.DictWriter(table, sweep.FIELDS)
        writer.writeheader()
        writer.writerows(rows)


def row(corner, vin, decisions, status="ended", code="2048", error="0", settings="reference", cpu="100"):
    return {"corner": corner, "vin": vin, "settings": settings, "code": code, "ideal": "2048", "error_lsb": error,
            "cpu_s": cpu, "status": status, "decisions": decisions}


def test_record_keeps_a_stopped_run_and_names_the_worst_error(tmp_path):
    write_table(tmp_path / "tt", [row("tt", "0.49", "+", code="4051", error="-3"),
                                  row("tt", "-0.49", "", status="stopped: timestep too small", code="", error="")])
    text = sweep.record(sweep.read_records([tmp_path]), "test run")
    assert "stopped: timestep too small" in text
    assert "1 of 2 runs ended" in text and "largest code error is 3 LSB" in text


def test_read_records_refuses_a_missing_or_garbled_table(tmp_path):
    with pytest.raises(FileNotFoundError):
        sweep.read_records([tmp_path])
    (tmp_path / "sweep.csv").write_text("vin,code\n0.1,2048\n")
    with pytest.raises(ValueError, match="not a sweep table"):
        sweep.read_records([tmp_path])


def test_a_solver_stop_is_recorded_with_its_time(tmp_path, monkeypatch):
    def stop(deck, path):
        error = transient.SimulationError("ngspice failed on x.sp: Timestep too small")
        error.cpu_s = 321.4
        raise error
    monkeypatch.setattr(transient, "simulate", stop)
    monkeypatch.setattr(transient, "controller_model", lambda folder: "./adc_ctrl_cosim.vvp")
    run = {"header": tmp_path / "h", "netlist": tmp_path / "n", "folder": tmp_path, "vdd": 1.2}
    result = sweep.convert(run, -0.49, tmp_path / "x.sp")
    assert result["status"].startswith("stopped") and result["cpu_s"] == "321" and result["code"] == ""


def test_inputs_span_the_full_scale():
    assert len(sweep.inputs("tt")) == 16 and len(sweep.inputs("ss_cold")) == 4
    assert min(sweep.TYPICAL) == -0.49 and max(sweep.TYPICAL) == 0.49


def test_record_names_its_settings_and_refuses_mixed_ones(tmp_path):
    write_table(tmp_path / "a", [row("tt", "0.1", "+", settings="xtrtol7")])
    assert "'xtrtol7' (`.option method=gear xtrtol=7`), which no bench" in sweep.record(sweep.read_records([tmp_path / "a"]), "r")
    write_table(tmp_path / "b", [row("tt", "0.2", "+")])
    with pytest.raises(ValueError, match="not one"):
        sweep.record(sweep.read_records([tmp_path]), "r")


def test_macro_deck_takes_named_settings_and_refuses_others(tmp_path, monkeypatch):
    monkeypatch.setattr(transient, "controller_model", lambda folder: "./adc_ctrl_cosim.vvp")
    run = {"header": tmp_path / "h.spice", "netlist": tmp_path / "n.spice", "folder": tmp_path, "vdd": 1.2}
    assert "xtrtol" not in transient.macro_deck("ref", run, 0.1, reads=1, settings="reference")
    assert ".option method=gear xtrtol=7" in transient.macro_deck("x", run, 0.1, reads=1, settings="xtrtol7")
    with pytest.raises(transient.SimulationError, match="nokit"):
        transient.macro_deck("x", run, 0.1, reads=1, settings="nokit")


def pair(codes_a, codes_b, status_b="ended"):
    reference = [row("tt", f"{0.1 * k:.1f}", "", code=str(c), cpu="300") for k, c in enumerate(codes_a)]
    other = [row("tt", f"{0.1 * k:.1f}", "", code=str(c), settings="xtrtol7", cpu="200", status=status_b)
             for k, c in enumerate(codes_b)]
    return reference, other


def test_compare_holds_within_one_lsb_in_either_direction():
    assert sweep.compare(*pair([2048, 3000], [2049, 2999]))[1]
    assert not sweep.compare(*pair([2048, 3000], [2048, 3002]))[1]
    assert not sweep.compare(*pair([2050, 3000], [2048, 3000]))[1]


def test_compare_fails_a_stop_or_a_missing_input():
    reference, other = pair([2048], [2048], status_b="stopped: Timestep too small")
    assert not sweep.compare(reference, other)[1]
    reference, other = pair([2048, 3000], [2048])
    rows, holds = sweep.compare(reference, other)
    assert not holds and rows[1][3] is None


def test_comparison_prints_the_cpu_ratio_and_verdict():
    text = sweep.comparison(*pair([2048, 3000], [2048, 3001]), "test runs")
    assert "took 0.67 times the CPU time of 'reference'" in text
    assert text.rstrip().endswith("Verdict: 'xtrtol7' holds.")
    assert "| tt | +0.1000 | 3000 | 3001 | +1 | 300 | 200 |" in text
