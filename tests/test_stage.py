"""Integrator stage bench: sequence, deck, reading and parameters."""

import re

import pytest

from hybrid_adc import readout, stage

KNOWN = {"alpha": -1.1e-3, "beta": -4.9e-4, "gamma": 2.3e-3, "delta": -9.7e-4, "leak": 5.4e-4, "offset": -2.4e-5}


def simulated(sign, alpha=0.0, beta=0.0, gamma=0.0, delta=0.0, leak=0.0, offset=0.0):
    """States and digits of a stage that follows the model's equations, as read_run returns them."""
    keep = 1 - leak
    state, states, digits = 0.0, {}, {}
    for item in stage.SEQUENCE[:-1]:
        x = sign * item.x
        digit = stage.ideal_digit(item.kind, state, x)
        if item.kind == "idle":
            state = 0.0
        elif item.kind in ("load", "step", "inc"):
            state = keep * state + (1 + alpha) * x - (1 + beta) * digit + offset
        elif item.kind == "hold":
            state = keep * state + offset
        elif item.kind == "cross":
            state = -state
        elif item.kind == "over":
            state = keep * state - (1 + delta) * digit + offset
        elif item.kind == "double":
            state = keep * 2 * (1 + gamma) * state - (1 + delta) * digit + offset
        states[item.name], digits[item.name] = state, digit
    return states, digits


def printed(states, digits, high=1.2, common=0.6):
    """What ngspice prints for one run with these states, before the sign turn of read_run."""
    found = {}
    names = [item.name for item in stage.SEQUENCE]
    for index, name in enumerate(names[:-1]):
        turned = -1 if stage.SEQUENCE[index + 1].kind == "cross" else 1
        found[f"out_{name}"] = [turned * states[name] * stage.VRC]
        found[f"common_{name}"] = [common]
        digit = digits[name]
        found[f"dh_{name}"] = [high if digit > 0 else 0.0]
        found[f"dl_{name}"] = [0.0 if digit < 0 else high]
    return found


# Sequence

def test_ideal_run_reaches_the_planned_states():
    states, digits = stage.ideal_states()
    names = [item.name for item in stage.SEQUENCE]
    after = dict(zip(names, states))
    assert after["load"] == pytest.approx(-0.98)
    assert after["step"] == pytest.approx(1.0)
    assert after["inc3"] == pytest.approx(-0.335)
    assert after["double2"] == pytest.approx(0.34)
    assert dict(zip(names, digits))["step"] == -1


def test_step_moves_the_output_by_full_scale():
    states, _ = stage.ideal_states()
    names = [item.name for item in stage.SEQUENCE]
    assert (states[names.index("step")] - states[names.index("load")]) * stage.VRC == pytest.approx(0.495)


def test_every_decision_keeps_twenty_millivolts_from_its_threshold():
    assert min(stage.margins().values()) * stage.VRC > 0.02


def test_mirrored_run_mirrors_every_digit():
    _, positive = stage.ideal_states(sign=1)
    _, negative = stage.ideal_states(sign=-1)
    assert negative == [-digit for digit in positive]


def test_doublings_decide_d_not_zero_at_two_swings():
    states, digits = stage.ideal_states()
    names = [item.name for item in stage.SEQUENCE]
    swings = [abs(states[index - 1]) for index, item in enumerate(stage.SEQUENCE)
              if item.kind == "double" and digits[index]]
    assert len(swings) == 2 and abs(swings[0] - swings[1]) > 0.3
    assert names[-1] == "final"


# Deck

def test_clock_stretches_only_the_step_transfer():
    times, end = stage.starts()
    gaps = [later - earlier for earlier, later in zip(times, times[1:] + [end])]
    stretched = [item.name for item, gap in zip(stage.SEQUENCE, gaps) if gap > stage.CLOCK * 1.01]
    assert stretched == ["step"]
    assert gaps[[item.name for item in stage.SEQUENCE].index("step")] == pytest.approx(stage.CLOCK + stage.STRETCH)


NEW_PORTS = ("VINP VINN VREFP VREFN VCM CLK PD T0 T1 T2 T3 T4 RSTFC INTC SWAPC XCFC DBLC REFC TERNC FFC RFC TIEC "
             "CMPH CMPL VDDA VDDD VSS").split()


def test_core_ports_reach_the_bench_sources():
    nodes = stage.core_nodes(NEW_PORTS)
    assert len(nodes) == len(NEW_PORTS)
    assert set(stage.ENABLES) <= set(nodes)
    assert nodes[NEW_PORTS.index("VSS")] == "0"
    assert nodes[NEW_PORTS.index("INTC")] == "integ"
    assert nodes[NEW_PORTS.index("RSTFC")] == "rstf"
    assert nodes[NEW_PORTS.index("REFC")] == "ref"


def test_deck_reads_the_ports_of_the_committed_core():
    ports = stage.core_ports((stage.transient.ROOT / "circuits/adc_core.spice").read_text())
    assert len(stage.core_nodes(ports)) == len(ports)


def test_unknown_or_missing_core_port_fails():
    with pytest.raises(stage.StageError, match="no place"):
        stage.core_nodes(NEW_PORTS + ["SPARE"])
    with pytest.raises(stage.StageError, match="no port for tie"):
        stage.core_nodes([port for port in NEW_PORTS if port != "TIEC"])
    with pytest.raises(stage.StageError, match="no .subckt"):
        stage.core_ports("* nothing here\n")


def test_deck_enables_follow_the_sequence(tmp_path):
    core = tmp_path / "core.spice"
    core.write_text(".subckt adc_core " + " ".join(NEW_PORTS[:10]) + "\n+ " + " ".join(NEW_PORTS[10:]) + "\n.ends\n")
    text = stage.deck("header.spice", "cells.spice", core, 1, 1.2)
    times, _ = stage.starts()
    sources = {match[1]: [float(value) for value in match[2].split()] for match in
               re.finditer(r"(?m)^ven(\w+) \S+ 0 pwl\(([^)]*)\)", text)}
    assert set(sources) == set(stage.ENABLES)
    for name, values in sources.items():
        points = list(zip(values[::2], values[1::2]))
        assert all(later[0] > earlier[0] for earlier, later in zip(points, points[1:])), name
        for time, item in zip(times, stage.SEQUENCE):
            after = [value for point_time, value in points if point_time <= time + stage.ENABLE_DELAY + stage.EDGE][-1]
            assert after == (1.2 if name in item.enables else 0.0), (name, item.name)
    assert "xcore " in text and text.startswith("* integrator stage")


def test_negative_deck_mirrors_the_input(tmp_path):
    core = tmp_path / "core.spice"
    core.write_text(".subckt adc_core " + " ".join(NEW_PORTS) + "\n.ends\n")
    positive = stage.deck("h", "c", core, 1, 1.2)
    negative = stage.deck("h", "c", core, -1, 1.2)
    source = re.compile(r"(?m)^vinp \S+ 0 pwl\(([^)]*)\)")
    high = max(float(value) for value in source.search(positive)[1].split()[1::2])
    low = min(float(value) for value in source.search(negative)[1].split()[1::2])
    assert high == pytest.approx(0.6 + 0.98 * 0.25)
    assert low == pytest.approx(0.6 - 0.98 * 0.25)


# Reading

def test_read_run_turns_the_state_before_the_cross():
    states, digits = simulated(1)
    read, read_digits = stage.read_run(printed(states, digits), 1.2, 1)
    assert read["inc3"] == pytest.approx(states["inc3"])
    assert read["inc3"] < 0 < read["cross"]
    assert read_digits == digits


def test_read_run_fails_on_an_unplanned_digit():
    states, digits = simulated(1)
    found = printed(states, digits)
    found["dh_double2"] = [1.2]
    found["dl_double2"] = [1.2]
    with pytest.raises(stage.StageError, match="double2"):
        stage.read_run(found, 1.2, 1)


def test_read_run_fails_on_a_level_near_mid_supply_or_a_missing_value():
    states, digits = simulated(1)
    found = printed(states, digits)
    found["dh_inc1"] = [0.6]
    with pytest.raises(stage.StageError, match="neither 0 nor 1"):
        stage.read_run(found, 1.2, 1)
    found = printed(states, digits)
    del found["out_hold"]
    with pytest.raises(readout.ReadError, match="out_hold"):
        stage.read_run(found, 1.2, 1)


def test_read_run_fails_on_an_unsettled_common_mode():
    states, digits = simulated(1)
    with pytest.raises(stage.StageError, match="common mode"):
        stage.read_run(printed(states, digits, common=0.52), 1.2, 1)


def test_read_run_fails_when_cmph_alone_is_high():
    states, digits = simulated(1)
    found = printed(states, digits)
    found["dh_over"], found["dl_over"] = [1.2], [0.0]
    with pytest.raises(stage.StageError, match="CMPH is high"):
        stage.read_run(found, 1.2, 1)


# Parameters

def test_parameters_of_an_ideal_stage():
    result = stage.parameters(simulated(1), simulated(-1))
    for name in ("alpha", "beta", "gamma", "delta", "leak", "offset"):
        assert result[name] == pytest.approx(0.0, abs=1e-12), name
    assert result["ratio"] == pytest.approx(2.0)


def test_parameters_known_answer():
    result = stage.parameters(simulated(1, **KNOWN), simulated(-1, **KNOWN))
    for name, value in KNOWN.items():
        assert result[name] == pytest.approx(value, rel=1e-6, abs=1e-12), name
    assert result["ratio"] == pytest.approx(2 * (1 + KNOWN["gamma"]) * (1 - KNOWN["leak"]), rel=1e-9)


@pytest.mark.parametrize("name", ["alpha", "beta", "gamma", "delta", "leak"])
def test_each_parameter_is_read_alone_with_its_sign(name):
    for value in (1e-3, -1e-3):
        result = stage.parameters(simulated(1, **{name: value}), simulated(-1, **{name: value}))
        assert result[name] == pytest.approx(value, rel=1e-6)
        for other in ("alpha", "beta", "gamma", "delta"):
            if other != name and name != "leak":
                assert result[other] == pytest.approx(0.0, abs=1e-9), other


def test_leakage_beyond_one_percent_fails():
    with pytest.raises(stage.StageError, match="leakage"):
        stage.parameters(simulated(1, leak=0.02), simulated(-1, leak=0.02))


def test_swapped_runs_fail():
    with pytest.raises(stage.StageError):
        stage.parameters(simulated(-1, **KNOWN), simulated(1, **KNOWN))


def test_runs_that_did_not_mirror_fail():
    positive = simulated(1)
    states, digits = simulated(-1)
    digits = dict(digits, inc1=1)
    with pytest.raises(stage.StageError, match="not mirrored"):
        stage.parameters(positive, (states, digits))


def test_least_squares_known_answer_and_a_singular_system():
    assert stage.least_squares([[1, 0], [0, 2], [1, 1]], [1, 4, 3]) == pytest.approx([1, 2])
    with pytest.raises(stage.StageError, match="separate"):
        stage.least_squares([[1, 2], [2, 4]], [1, 2])
    with pytest.raises(stage.StageError, match="unknowns"):
        stage.least_squares([[1, 2]], [1])


# Settling

def test_settling_known_answer():
    found = {"step_end": [0.250030], "step_middle": [0.250050], "step_settled": [0.250050], "out_load": [-0.244950]}
    volts, relative = stage.settling(found)
    assert volts == pytest.approx(-20e-6)
    assert relative == pytest.approx(-20e-6 / 0.495)


def test_settling_takes_out_a_linear_drift():
    # settled at 0.250050 V at the end of the normal phase, drifting up 10 uV every 100 ns
    half = stage.STRETCH / 2
    found = {"step_end": [0.250030], "step_middle": [0.250050 + 10e-6 * half / 100e-9],
             "step_settled": [0.250050 + 10e-6 * (stage.STRETCH - stage.EDGE) / 100e-9], "out_load": [-0.244950]}
    volts, _ = stage.settling(found)
    assert volts == pytest.approx(-20e-6, abs=1e-9)


def test_settling_of_a_falling_step_keeps_its_sign():
    found = {"step_end": [-0.250030], "step_middle": [-0.250050], "step_settled": [-0.250050], "out_load": [0.244950]}
    volts, relative = stage.settling(found)
    assert volts == pytest.approx(20e-6)
    assert relative == pytest.approx(-20e-6 / 0.495)


def test_settling_without_a_full_scale_step_or_a_value_fails():
    with pytest.raises(stage.StageError, match="not a full-scale step"):
        stage.settling({"step_end": [0.1], "step_middle": [0.1], "step_settled": [0.1], "out_load": [0.0]})
    with pytest.raises(readout.ReadError, match="step_middle"):
        stage.settling({"step_end": [0.25], "step_settled": [0.25], "out_load": [-0.245]})


def test_worst_settling_in_both_orders():
    small, large = (-10e-6, -20e-6), (30e-6, 61e-6)
    assert stage.worst_settling([small, large]) == large
    assert stage.worst_settling([large, small]) == large
    with pytest.raises(stage.StageError):
        stage.worst_settling([])
