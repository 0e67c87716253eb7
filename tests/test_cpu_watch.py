"""CPU time by bench, from a watcher that polls /proc."""

import signal
import subprocess
import sys
import time
from pathlib import Path

import pytest

from hybrid_adc import cpu_watch

# Burns its own CPU time to the given ticks, then idles so that a poll sees the final figure
BURNER = """#!/bin/bash
target=$1
while :; do
  read -r -a fields < /proc/$$/stat
  (( fields[13] + fields[14] >= target )) && break
done
sleep 1
"""


def burn(tmp_path, jobs):
    """Run one burner a (folder, CPU seconds) under a watcher, and return the watcher's table."""
    script = tmp_path / "burnloop"
    script.write_text(BURNER)
    script.chmod(0o755)
    table = tmp_path / "cpu.csv"
    watcher = subprocess.Popen([sys.executable, "-m", "hybrid_adc.cpu_watch", str(table), "--name", "burnloop",
                                "--interval", "0.2"], cwd=Path(__file__).resolve().parent.parent)
    time.sleep(0.5)
    for folder, seconds in jobs:
        folder.mkdir(parents=True)
        subprocess.run([str(script), str(round(seconds * cpu_watch.TICK))], cwd=folder, check=True)
    watcher.send_signal(signal.SIGTERM)
    assert watcher.wait(timeout=10) == 0
    return table


def test_known_cpu_time(tmp_path):
    root = tmp_path / "signoff"
    table = burn(tmp_path, [(root / "macro/spec/conversion/tt", 1.5)])
    found = cpu_watch.totals(table, root)
    assert list(found) == ["macro/spec/conversion"]
    runs, cpu = found["macro/spec/conversion"]
    assert runs == 1
    assert 1.3 < cpu < 1.9


@pytest.mark.parametrize("order", [(0.4, 1.2), (1.2, 0.4)])
def test_report_puts_the_larger_bench_first_in_either_order(tmp_path, order):
    root = tmp_path / "signoff"
    names = ["macro/spec/first", "macro/spec/second"]
    table = burn(tmp_path, [(root / name / "tt", seconds) for name, seconds in zip(names, order)])
    lines = cpu_watch.report(table, root)
    larger = names[order.index(max(order))]
    assert lines[2].startswith(f"| {larger} | 1 |")
    assert lines[-1].startswith("| total | 2 |")
    total = float(lines[-1].split("|")[3])
    assert total == pytest.approx(sum(order) / 60, abs=0.006)


def test_garbled_table_fails(tmp_path):
    table = tmp_path / "cpu.csv"
    table.write_text("pid,when\n1,2\n")
    with pytest.raises(ValueError, match="not a CPU table"):
        cpu_watch.totals(table, tmp_path)


def test_missing_or_empty_table_fails(tmp_path):
    with pytest.raises(OSError):
        cpu_watch.totals(tmp_path / "absent.csv", tmp_path)
    (tmp_path / "empty.csv").write_text("")
    with pytest.raises(ValueError, match="empty"):
        cpu_watch.totals(tmp_path / "empty.csv", tmp_path)
    done = subprocess.run([sys.executable, "-m", "hybrid_adc.cpu_watch", str(tmp_path / "absent.csv"), "--report", str(tmp_path)],
                          cwd=Path(__file__).resolve().parent.parent, capture_output=True, text=True)
    assert done.returncode == 1
    assert "absent.csv" in done.stderr
