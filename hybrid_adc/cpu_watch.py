"""CPU time of every ngspice process of a sign-off run, by bench."""

import argparse
import csv
import os
import signal
import sys
import time
from collections import defaultdict
from pathlib import Path

TICK = os.sysconf("SC_CLK_TCK")
FIELDS = ("pid", "start", "folder", "cpu_s")


def processes(name):
    """{(pid, start tick): (folder, CPU seconds)} of the running processes called name."""
    found = {}
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            stat = (entry / "stat").read_text()
            folder = os.readlink(entry / "cwd")
        except OSError:
            continue

        # The command name sits in parentheses and may hold spaces
        comm = stat[stat.index("(") + 1:stat.rindex(")")]
        if comm != name:
            continue
        fields = stat[stat.rindex(")") + 2:].split()
        cpu = (int(fields[11]) + int(fields[12])) / TICK
        found[(int(entry.name), int(fields[19]))] = (folder, cpu)
    return found


def watch(out, name, interval):
    """Poll until SIGTERM or SIGINT, then write the largest CPU time seen for each process."""
    seen = {}
    stopping = []
    for signum in (signal.SIGTERM, signal.SIGINT):
        signal.signal(signum, lambda *_: stopping.append(True))
    while not stopping:
        for key, (folder, cpu) in processes(name).items():
            if cpu >= seen.get(key, ("", -1))[1]:
                seen[key] = (folder, cpu)
        time.sleep(interval)
    with open(out, "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(FIELDS)
        for (pid, start), (folder, cpu) in sorted(seen.items()):
            writer.writerow((pid, start, folder, f"{cpu:.2f}"))


def bench_of(folder, root):
    """The run's folder below root, cut to its configuration, kind and bench."""
    try:
        parts = Path(folder).resolve().relative_to(Path(root).resolve()).parts
    except ValueError:
        return "outside " + str(root)
    return "/".join(parts[:3]) or "."


def totals(path, root):
    """{bench: (runs, CPU seconds)} from a table that watch wrote."""
    with open(path, newline="") as table:
        rows = list(csv.DictReader(table))
    if not rows and os.path.getsize(path) == 0:
        raise ValueError(f"{path} is empty")
    result = defaultdict(lambda: [0, 0.0])
    for row in rows:
        if set(row) != set(FIELDS):
            raise ValueError(f"{path} is not a CPU table")
        entry = result[bench_of(row["folder"], root)]
        entry[0] += 1
        entry[1] += float(row["cpu_s"])
    return {bench: tuple(entry) for bench, entry in result.items()}


def report(path, root):
    """Lines of a Markdown table, most CPU first, with the total."""
    found = totals(path, root)
    lines = ["| Runs below | ngspice runs | CPU-minutes |", "|---|---|---|"]
    for bench, (runs, cpu) in sorted(found.items(), key=lambda item: -item[1][1]):
        lines.append(f"| {bench} | {runs} | {cpu / 60:.2f} |")
    total_runs = sum(runs for runs, _ in found.values())
    total = sum(cpu for _, cpu in found.values())
    lines.append(f"| total | {total_runs} | {total / 60:.2f} |")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", help="CSV file that the watcher writes and the report reads")
    parser.add_argument("--report", metavar="ROOT", help="print the CPU time by bench, folders taken below ROOT")
    parser.add_argument("--name", default="ngspice", help="process name to watch")
    parser.add_argument("--interval", type=float, default=2.0, help="seconds between polls")
    options = parser.parse_args()
    if options.report:
        try:
            print("\n".join(report(options.table, options.report)))
        except (OSError, ValueError) as error:
            print(f"cpu_watch: {error}", file=sys.stderr)
            return 1
        return 0
    print(f"cpu_watch: polling {options.name} every {options.interval:g} s into {options.table}", flush=True)
    watch(options.table, options.name, options.interval)
    return 0


if __name__ == "__main__":
    sys.exit(main())
