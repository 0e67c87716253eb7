"""Controller logic bench and reset test."""

import random
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from hybrid_adc import logic, logic_reset, model

ROOT = Path(__file__).resolve().parent.parent
IDLE_CLOCKS = "0" * 7, "1" * 7


def copy_tree(tmp_path):
    """A root with the RTL and the logic testbenches, to be changed by a test."""
    root = tmp_path / "root"
    shutil.copytree(ROOT / "rtl", root / "rtl")
    shutil.copytree(ROOT / "benches/logic", root / "benches/logic")
    run = tmp_path / "run"
    run.mkdir()
    return root, run


def change(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, f"'{old}' is not in {path.name} exactly once"
    path.write_text(text.replace(old, new))


def decode(high, low):
    """The code that the controller's rules give for one conversion's comparator bits."""
    count = sum(1 if high[clock] == "1" else -1 for clock in range(1, 33))
    count -= sum(1 if high[clock] == "1" else -1 for clock in range(34, 66))
    cyclic = 0
    for clock in range(66, 72):
        digit = 1 if high[clock] == "1" else (-1 if low[clock] == "0" else 0)
        cyclic = 2 * cyclic + digit
    return min(max(2048 + 32 * count - cyclic - int(high[72]), 0), 4095)


def bits(x, stage=None):
    return logic.clock_decisions(model.convert(x, stage), random.Random(1))


# Stimulus writer
def test_half_scale_decisions():
    high, low = bits(0.5)
    print(f"x = 0.5: CMPH {high}")

    # The state cycles through 0, -0.5, 1, 0.5 and back in the first half, and through
    # 0, 0.5, 1, -0.5 against -x in the second
    assert high[1:33] == low[1:33] == "1011" * 8
    assert high[34:66] == low[34:66] == "0010" * 8
    assert (high[66:72], low[66:72]) == ("000000", "111111"), "zero residue: every RSD digit is 0"
    assert (high[72], low[72]) == ("0", "0"), "final decision on a zero residue"
    assert (high[0], low[0]) == ("0", "1")
    assert (high[73:], low[73:]) == IDLE_CLOCKS
    assert decode(high, low) == model.convert(0.5).code == 3072


def test_full_scale_decisions():
    high, low = bits(-1.0)
    print(f"x = -1: CMPH {high}")
    assert high[1:33] == low[1:33] == "0" * 32
    assert high[34:66] == low[34:66] == "1" * 32
    assert decode(high, low) == 0

    high, low = bits(1.0)
    print(f"x = +1: CMPH {high}")
    assert high[1:33] == low[1:33] == "1" * 32
    assert high[34:66] == low[34:66] == "0" * 32
    assert model.convert(1.0).count == 64
    assert decode(high, low) == 4095, "2048 + 32 * 64 is clamped to 4095"


def test_transition_decisions():
    # N steps from 0 to 2 at x = 1/64, where the over-range digit and the final sign take the step back
    below, above = bits(1 / 64 - 1e-6), bits(1 / 64 + 1e-6)
    print(f"x = 1/64 - 1e-6: CMPH {below[0]}")
    print(f"x = 1/64 + 1e-6: CMPH {above[0]}")
    assert (below[0][66], below[1][66], below[0][72]) == ("0", "0", "1"), "d0 = -1 and r6 > 0 below the transition"
    assert (above[0][66], above[1][66], above[0][72]) == ("1", "1", "0"), "d0 = +1 and r6 < 0 above it"
    assert decode(*below) == 2079
    assert decode(*above) == 2080


def test_every_record_decodes_to_its_code():
    rng = random.Random(logic.SEED)
    records = logic.plan(rng)
    decoded = [decode(*logic.clock_decisions(record.conversion, rng)) for record in records]
    print(f"{len(records)} records, {sum(code != model.ideal_code(record.x) for code, record in zip(decoded, records))} "
          "codes away from the ideal transfer")
    assert decoded == [record.conversion.code for record in records]
    assert any(code != model.ideal_code(record.x) for code, record in zip(decoded, records)), "the stage is not ideal"
    assert {0, 4095} <= set(decoded)
    assert {record.stop for record in records} == {"done", "pd", "reset"}
    assert not records[0].begin == "held"


def test_stimulus_lines(tmp_path):
    rng = random.Random(logic.SEED)
    records = logic.plan(rng)[:3]
    logic.write_stimulus(tmp_path / "stimulus.txt", records, rng)
    lines = (tmp_path / "stimulus.txt").read_text().splitlines()
    assert len(lines) == 3
    for line, record in zip(lines, records):
        words = line.split()
        assert words[:5] == [record.begin, str(record.gap), record.stop, str(record.clock), str(record.conversion.code)]
        assert len(words[5]) == len(words[6]) == 80
        assert float(words[7]) == pytest.approx(record.x, abs=1e-9)


# Logic bench
def test_bench_passes_on_the_rtl(tmp_path):
    root, run = copy_tree(tmp_path)
    failures = logic.run(root, run)
    print(f"clean RTL: {failures} failures")
    assert failures == 0


@pytest.mark.parametrize("old, new", [
    ("14'sd2048 +", "14'sd2047 +"),
    ("drdy <= busy && step == 7'd72;", "drdy <= busy && step == 7'd73;"),
    ("step >= 7'd66 && step <= 7'd71", "step >= 7'd67 && step <= 7'd71"),
])
def test_bench_catches_a_wrong_controller(tmp_path, old, new):
    root, run = copy_tree(tmp_path)
    change(root / "rtl/adc_ctrl.sv", old, new)
    failures = logic.run(root, run)
    print(f"'{new}': {failures} failures")
    assert failures > 0


def test_bench_without_summary_fails(tmp_path):
    root, run = copy_tree(tmp_path)
    change(root / "benches/logic/tb_logic.sv", '$display("summary', '$display("summery')
    with pytest.raises(logic.BenchError, match="unknown line"):
        logic.run(root, run)


def test_rtl_that_does_not_compile_fails(tmp_path):
    root, run = copy_tree(tmp_path)
    change(root / "rtl/adc_ctrl.sv", "endmodule", "")
    with pytest.raises(logic.BenchError, match="iverilog failed"):
        logic.run(root, run)


def test_garbled_stimulus_stops_the_bench(tmp_path):
    root, run = copy_tree(tmp_path)
    rng = random.Random(logic.SEED)
    records = logic.plan(rng)[:2]
    (run / "stimulus.txt").write_text("pulse 0 done 0 2048 0101\n")
    with pytest.raises(logic.BenchError, match="exit code"):
        logic.simulate(root, run, records)


def test_summary_is_read_strictly():
    records = logic.plan(random.Random(logic.SEED))
    done = sum(record.stop == "done" for record in records)
    good = [f"summary failures 3 records {len(records)} codes {done}"]
    assert logic.parse(["record 1 of 2: x +0.5, code 3072", *good], records) == 3
    for lines in ([], ["record 1 of 2: x +0.5, code 3072"], ["summary failures x records 1 codes 1"], [*good, "fail at 1 ns"],
                  [f"summary failures 0 records {len(records) - 1} codes {done}"],
                  [f"summary failures 0 records {len(records)} codes {done - 1}"], ["WARNING: bad", *good]):
        with pytest.raises(logic.BenchError):
            logic.parse(lines, records)


def test_missing_simulator_fails(tmp_path):
    done = subprocess.run([sys.executable, "-m", "hybrid_adc.logic"], cwd=ROOT, env={"SIGNOFF_DIR": str(tmp_path), "PATH": ""},
                          capture_output=True, text=True)
    print(done.stderr.strip())
    assert done.returncode != 0
    assert "not installed" in done.stderr
    assert "failures =" not in done.stdout


def test_bench_without_its_folder_fails():
    done = subprocess.run([sys.executable, "-m", "hybrid_adc.logic"], cwd=ROOT, env={"PATH": ""}, capture_output=True, text=True)
    assert done.returncode != 0


# Reset test
def test_output_ports_are_read():
    text = """module m (
    input  logic       a,  // a comment, with a comma
    output logic [2:0] y,
    output logic       z, w,
    inout  wire  [0:1] p
);"""
    assert logic_reset.output_bits(text, "m") == ["y[2]", "y[1]", "y[0]", "z", "w"]
    with pytest.raises(logic_reset.BenchError):
        logic_reset.output_bits(text, "other")
    with pytest.raises(logic_reset.BenchError):
        logic_reset.output_bits("module m (output logic [2:0 y);", "m")
    with pytest.raises(logic_reset.BenchError):
        logic_reset.output_bits("module m (input logic a);", "m")


def test_every_controller_output_is_checked():
    controller = logic_reset.output_bits((ROOT / "rtl/adc_ctrl.sv").read_text(), "adc_ctrl")
    clamps = logic_reset.output_bits((ROOT / "rtl/pdlogic.sv").read_text(), "pdlogic")
    print(f"{len(controller)} controller bits, {len(clamps)} clamp bits")
    assert len(controller) == 24 and {"drdy", "tie", "awake", "dout[11]", "dout[0]"} <= set(controller)
    assert len(clamps) == 24 and {"rstc", "tiec", "drdy", "dout[11]", "dout[0]"} <= set(clamps)
    include = logic_reset.checks_include(ROOT)
    assert include.count("$isunknown(") == 48


def test_reset_passes_on_the_rtl(tmp_path):
    root, run = copy_tree(tmp_path)
    unknown = logic_reset.simulate(root, run)
    print(f"clean RTL: unknown {sorted(unknown)}")
    assert unknown == set()


def test_reset_catches_a_register_without_reset(tmp_path):
    root, run = copy_tree(tmp_path)
    change(root / "rtl/adc_ctrl.sv", "      dout <= '0;\n      drdy <= 1'b0;\n", "      dout <= '0;\n")
    unknown = logic_reset.simulate(root, run)
    print(f"DRDY without reset: unknown {sorted(unknown)}")
    assert unknown == {"adc_ctrl.drdy"}


def test_reset_catches_a_floating_clamp(tmp_path):
    root, run = copy_tree(tmp_path)
    change(root / "rtl/pdlogic.sv", "assign tiec  = tie | ~run;", "assign tiec  = 1'bz;")
    assert logic_reset.simulate(root, run) == {"pdlogic.tiec"}


def test_reset_output_is_read_strictly():
    good = ["check a", "unknown a adc_ctrl.drdy", "summary checks 1 unknown 1"]
    assert logic_reset.parse(good) == {"adc_ctrl.drdy"}
    for lines in ([], good[:2], ["check a", "summary checks 2 unknown 0"], ["check a", "summary checks 1 unknown 1"],
                  ["check a", "x", "summary checks 1 unknown 0"], [*good, "check b"], ["summary checks 0 unknown 0"]):
        with pytest.raises(logic_reset.BenchError):
            logic_reset.parse(lines)


def test_reset_without_summary_fails(tmp_path):
    root, run = copy_tree(tmp_path)
    change(root / "benches/logic/tb_reset.sv", '$display("summary', '$display("summery')
    with pytest.raises(logic_reset.BenchError):
        logic_reset.simulate(root, run)


def test_reset_missing_simulator_fails(tmp_path):
    done = subprocess.run([sys.executable, "-m", "hybrid_adc.logic_reset"], cwd=ROOT,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": ""}, capture_output=True, text=True)
    assert done.returncode != 0
    assert "not installed" in done.stderr
    assert "unknown_outputs =" not in done.stdout
