"""The power-down logic's level twin against its transistors."""

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from hybrid_adc import readout

ROOT = Path(__file__).resolve().parent.parent
ENABLES = ("rstf", "integ", "swap", "xcf", "dbl", "ref_en", "tern", "ff", "rf", "tie")
OUTPUTS = ("rstc", "rstfc", "intc", "swapc", "xcfc", "dblc", "refc", "ternc", "ffc", "rfc", "tiec", "drdy",
           *(f"dout{bit}" for bit in range(12)))
SEGMENT = 100e-9
VDD = 1.2

# pd, rst_n, awake, enables (one bit a name of ENABLES), cdrdy, cdout
VECTORS = [
    (0, 1, 1, 0b1010101010, 1, 0xA5C),
    (0, 1, 1, 0b0101010101, 0, 0x5A3),
    (0, 1, 0, 0b1111111111, 1, 0xFFF),
    (0, 0, 1, 0b0000000000, 1, 0x001),
    (0, 1, 1, 0b1111111111, 1, 0xFFF),
    (1, 1, 1, 0b1111111111, 1, 0xFFF),
    (1, 1, 0, 0b0000000000, 0, 0x000),
    (0, 1, 1, 0b0000000000, 0, 0x000),
]


def inputs(vector):
    pd, rst_n, awake, enables, cdrdy, cdout = vector
    levels = {"pd": pd, "rst_n": rst_n, "awake": awake, "cdrdy": cdrdy}
    levels |= {name: (enables >> (len(ENABLES) - 1 - index)) & 1 for index, name in enumerate(ENABLES)}
    levels |= {f"cdout{bit}": (cdout >> bit) & 1 for bit in range(12)}
    return levels


def logic_levels(tmp_path):
    """Outputs of rtl/pdlogic.sv for each vector, from Icarus."""
    if not shutil.which("iverilog"):
        pytest.fail("iverilog is not installed")
    lines = ["`timescale 1ns / 1ps", "module tb;"]
    lines.append("  logic pd, rst_n, awake, cdrdy, " + ", ".join(ENABLES) + ";")
    lines.append("  logic [11:0] cdout;")
    lines.append("  logic " + ", ".join(name for name in OUTPUTS if not name.startswith("dout")) + ";")
    lines.append("  logic [11:0] dout;")
    lines.append("  pdlogic dut (.*);")
    lines.append("  initial begin")
    for vector in VECTORS:
        levels = inputs(vector)
        lines.append("    " + " ".join(f"{name} = {levels[name]};" for name in ("pd", "rst_n", "awake", "cdrdy", *ENABLES)))
        lines.append(f"    cdout = 12'd{vector[5]};")
        lines.append("    #10 $display(\"" + " ".join("%b" for _ in OUTPUTS) + "\", "
                     + ", ".join(name if not name.startswith("dout") else f"dout[{name[4:]}]" for name in OUTPUTS) + ");")
    lines += ["  end", "endmodule"]
    bench = tmp_path / "tb_pdlogic.sv"
    bench.write_text("\n".join(lines) + "\n")
    image = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "tb", str(ROOT / "rtl/pdlogic.sv"), str(bench)],
                   check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True)
    return [[int(bit) for bit in line.split()] for line in done.stdout.splitlines() if line.strip()]


def source(name, values):
    points = ["0", f"{values[0] * VDD:g}"]
    for index in range(1, len(values)):
        if values[index] != values[index - 1]:
            time = index * SEGMENT
            points += [f"{time:g}", f"{values[index - 1] * VDD:g}", f"{time + 1e-9:g}", f"{values[index] * VDD:g}"]
    return [f"v{name} {name}_src 0 pwl({' '.join(points)})", f"r{name} {name}_src {name} 1k"]


def transistor_levels(tmp_path):
    """Outputs of circuits/pdlogic.spice at the end of each vector's segment, at typical."""
    models = Path(os.environ.get("PDK_ROOT", "/nokit")) / "ihp-sg13g2/libs.tech/ngspice"
    if not models.is_dir():
        pytest.fail(f"the kit's ngspice models are not under {models}")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n"
                                         + "".join(f"osdi {models}/osdi/{name}.osdi\n" for name in ("psp103", "psp103_nqs")))
    columns = {name: [inputs(vector)[name] for vector in VECTORS] for name in inputs(VECTORS[0])}
    names = {"ref_en": "ref"}
    lines = ["* power-down logic levels", f".lib {models}/models/cornerMOSlv.lib mos_tt",
             f".lib {models}/models/cornerCAP.lib cap_typ", ".temp 27", f'.include "{ROOT / "circuits/pdlogic.spice"}"',
             f"vdd vdd 0 {VDD}"]
    for name, values in columns.items():
        lines += source(names.get(name, name), values)
    lines.append("xpdl rstf integ swap xcf dbl ref tern ff rf tie awake cdrdy " + " ".join(f"cdout{bit}" for bit in range(12))
                 + " rstfc intc swapc xcfc dblc refc ternc ffc rfc tiec drdy " + " ".join(f"dout{bit}" for bit in range(12))
                 + " pd rst_n rstc vddc vdd 0 pdlogic")
    lines += [".option method=gear", ".control", f"tran 0.2n {len(VECTORS) * SEGMENT:g} 0 1n"]
    for index in range(len(VECTORS)):
        time = (index + 0.9) * SEGMENT
        lines += [f"meas tran v{index}_{name} find v({name}) at={time:g}" for name in OUTPUTS]
    lines += [".endc", ".end"]
    deck = tmp_path / "pdlogic.sp"
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    found = readout.values(done.stdout)
    levels = []
    for index in range(len(VECTORS)):
        row = []
        for name in OUTPUTS:
            volts = readout.one(found, f"v{index}_{name}")
            assert volts < 0.1 * VDD or volts > 0.9 * VDD, f"{name} is {volts:.3f} V in vector {index}"
            row.append(int(volts > VDD / 2))
        levels.append(row)
    return levels


def test_twin_matches_the_transistors(tmp_path):
    print("running the level twin in Icarus and the transistors in ngspice")
    logic = logic_levels(tmp_path)
    transistors = transistor_levels(tmp_path)
    assert len(logic) == len(transistors) == len(VECTORS)
    for index, (expected, found) in enumerate(zip(logic, transistors)):
        differ = [name for name, a, b in zip(OUTPUTS, expected, found) if a != b]
        assert not differ, f"vector {index}: {differ} differ"


def test_clamps_hold_the_idle_levels_in_power_down(tmp_path):
    logic = dict(zip(OUTPUTS, logic_levels(tmp_path)[5]))
    idle = {name: 0 for name in OUTPUTS} | {"rstfc": 1, "rfc": 1, "tiec": 1}
    assert logic == idle


def test_running_passes_the_levels(tmp_path):
    logic = dict(zip(OUTPUTS, logic_levels(tmp_path)[0]))
    levels = inputs(VECTORS[0])
    assert [logic[name] for name in ("rstfc", "intc", "swapc", "xcfc", "dblc", "refc", "ternc", "ffc", "rfc", "tiec")] == \
        [levels[name] for name in ENABLES]
    assert sum(logic[f"dout{bit}"] << bit for bit in range(12)) == 0xA5C
