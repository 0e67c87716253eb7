"""Timing, trim and current arithmetic of the transistor-level runs."""

import pytest

from hybrid_adc import transient, trim


def test_drdy_edges_follow_the_schedule():
    assert transient.SETTLED.drdy(1) == pytest.approx(1.6e-6 + 73 * 200e-9)
    assert transient.WOKEN.drdy(2) == pytest.approx(5.2e-6 + 153 * 200e-9)


def test_wake_up_keeps_start_low_for_five_microseconds():
    timing = transient.WOKEN
    assert timing.start - timing.pd_release >= 4.9e-6
    assert timing.clock0 - timing.pd_release == pytest.approx(5e-6)
    assert timing.clock_start == timing.pd_release


def test_conversions_begin_on_a_clock_edge_after_tie():
    for timing in (transient.SETTLED, transient.WOKEN):
        edges = (timing.clock0 - timing.clock_start) / 200e-9
        assert edges == pytest.approx(round(edges))
        assert timing.start < timing.clock0 < timing.start_stop
    # TIE falls at the fifth edge after the reset release
    assert transient.SETTLED.clock0 - 5 * 200e-9 - transient.SETTLED.reset >= 0.5e-6


def test_trim_word_bits():
    assert transient.trim_params(16) == "trim0=0 trim1=0 trim2=0 trim3=0 trim4=1"
    assert transient.trim_params(1) == "trim0=1 trim1=0 trim2=0 trim3=0 trim4=0"


def test_controller_current_weights_busy_and_idle_clocks():
    total, busy, idle = transient.controller_current_ua({"i_busy": [-10e-6], "i_idle": [-2e-6]})
    assert (busy, idle) == pytest.approx((10.0, 2.0))
    assert total == pytest.approx((66 * 10 + 14 * 2) / 80)


def test_decision_pattern_is_fixed_and_mixed():
    first = transient.sequence(0xACE1, 32)
    assert first == transient.sequence(0xACE1, 32)
    assert 8 < sum(first) < 24


def test_settings_need_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(transient.SimulationError, match="SIGNOFF_HEADER"):
        transient.settings()


def test_simulate_reads_a_known_answer(tmp_path):
    deck = "* divider\nv1 a 0 1.2\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nlet vb = v(b)\necho \"vb = $&vb\"\n.endc\n.end\n"
    found = transient.simulate(deck, tmp_path / "divider.sp")
    assert found["vb"] == [pytest.approx(0.9)]
    assert found["cpu_s"][0] >= 0


def test_simulate_fails_on_an_ngspice_error(tmp_path):
    with pytest.raises(transient.SimulationError, match="nokit"):
        transient.simulate("* broken\nv1 a 0 1\nx1 a 0 nokit\n.control\nop\n.endc\n.end\n", tmp_path / "broken.sp")


def test_simulate_fails_on_a_failed_measure(tmp_path):
    deck = "* no crossing\nv1 a 0 1\nr1 a 0 1k\n.control\ntran 1n 10n\nmeas tran t1 when v(a)=2 rise=1\n.endc\n.end\n"
    with pytest.raises(transient.SimulationError):
        transient.simulate(deck, tmp_path / "nomeas.sp")


def test_a_stalled_run_fails_and_is_not_run_again(tmp_path):
    deck = "* stall\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho \"doAnalyses: TRAN:  Timestep too small; time = 1e-06\"\n.endc\n.end\n"
    with pytest.raises(transient.SimulationError, match="Timestep too small"):
        transient.simulate(deck, tmp_path / "stall.sp")
    assert sorted(path.name for path in tmp_path.iterdir()) == ["stall.log", "stall.sp"]


def test_macro_deck_limits_the_step_and_reads_both_conversions(tmp_path):
    run = {"header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice", "folder": tmp_path, "vdd": 1.2}
    deck = transient.macro_deck("wake-up", run, 0.49, reads=2, timing=transient.WOKEN)
    tran = [line for line in deck.splitlines() if line.startswith("tran ")]
    assert tran == [f"tran 1n {transient.WOKEN.drdy(2) + 0.15e-6:g} 0 5e-10"]
    assert deck.index(".option method=gear") < deck.index(".control")
    assert ".option klu" not in deck
    assert ".param vin=0.49 pd0=1 tpd=2e-07" in deck
    assert (tmp_path / "adc_ctrl_cosim.vvp").is_symlink()


def test_macro_deck_holds_the_committed_trim_word_unless_given(tmp_path):
    run = {"header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice", "folder": tmp_path, "vdd": 1.2}
    nominal = trim.nominal_word()
    assert transient.trim_params(nominal) in transient.macro_deck("nominal", run, 0.1, reads=1)
    other = nominal ^ 0b10101
    assert transient.trim_params(other) in transient.macro_deck("other", run, 0.1, reads=1, trim=other)
    assert transient.trim_params(nominal) not in transient.macro_deck("other", run, 0.1, reads=1, trim=other)


def test_decks_include_the_committed_trim_word():
    for name in ("ota_ac", "powerdown"):
        text = (transient.ROOT / f"benches/{name}.sp").read_text()
        assert ".include circuits/trim_word.spice" in text, name
        assert "trim4=" not in text and "code 16" not in text, name
