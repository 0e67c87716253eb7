"""Controller RTL against the conversion equations, in Icarus."""

import shutil
import subprocess
from pathlib import Path

import pytest

from hybrid_adc import model

ROOT = Path(__file__).resolve().parent.parent


def run_bench(tmp_path, inputs):
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not installed")
    (tmp_path / "inputs.txt").write_text("".join(f"{x:.6f}\n" for x in inputs))
    image = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "rtl/adc_ctrl.sv"), str(ROOT / "tests/rtl/tb_adc_ctrl.sv")],
                   check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(image)], cwd=tmp_path, check=True, capture_output=True, text=True)
    lines = [line.split() for line in done.stdout.splitlines()]
    idle = [words for words in lines if words[:1] == ["idle"]]
    assert idle == [["idle", "rstf", "1", "rf", "1"]], "while idle, Cf is held in reset and the comparators decide on the RSD thresholds"
    return lines


def codes(lines):
    return [(float(words[1]), int(words[2])) for words in lines if words[:1] == ["code"]]


def test_codes_match_the_ideal_transfer(tmp_path):
    inputs = [float(line) for line in (ROOT / "tests/cases/controller_inputs.txt").read_text().split()]
    found = codes(run_bench(tmp_path, inputs))
    assert len(found) == len(inputs)
    for x, code in found:
        assert code == model.ideal_code(round(x, 6)), x


def test_tie_holds_for_five_clocks_after_each_reset(tmp_path):
    lines = run_bench(tmp_path, [0.25])
    print(f"tie lines: {[line for line in lines if 'tie' in line]}")
    assert ["reset", "tie", "1", "awake", "0"] in lines
    assert ["powered", "down", "tie", "1", "awake", "0", "drdy", "0"] in lines
    assert [words for words in lines if words[:1] == ["tie"]] == [["tie", "5"], ["tie", "5"]]
    assert ["tie", "rose", "outside", "reset"] not in [words[:4] for words in lines]


def test_start_waits_for_the_tie(tmp_path):
    lines = run_bench(tmp_path, [0.25])
    assert ["start", "as", "tie", "falls", "rstf", "1"] in lines, "no conversion begins while TIE is high"
    assert ["start", "after", "tie", "rstf", "0"] in lines, "START held through TIE begins a conversion at the next edge"


def test_awake_rises_at_the_second_edge_after_reset(tmp_path):
    lines = run_bench(tmp_path, [0.25])
    assert ["one", "edge", "awake", "0"] in lines
    assert ["two", "edges", "awake", "1"] in lines, "the clamps on swdrv's side open two clock edges after the reset is released"
