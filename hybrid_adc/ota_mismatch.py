"""OTA load current over mismatch samples."""

import argparse
import re
import statistics
import sys
from pathlib import Path

from . import readout, transient

SIDES = (("load_p_ua", "OUTP"), ("load_n_ua", "OUTN"))
SAMPLE = re.compile(r"^(?P<corner>\w+?)_sample_(?P<index>\d+)$")


class RecordError(Exception):
    pass


def read_corner(folder):
    """(corner, [(sample, load on OUTP, load on OUTN)]) from one signoff sim run of ota_op with samples."""
    runs = {}
    for log in sorted(Path(folder).glob("spec/ota_op/*/run.log")):
        match = SAMPLE.match(log.parent.name)
        if not match:
            raise RecordError(f"{log.parent}: not a sample's folder")
        text = log.read_text(errors="replace")
        if transient.ERRORS.search(text):
            raise RecordError(f"{log}: ngspice reported an error")
        try:
            found = readout.values(text)
            loads = tuple(readout.one(found, name) for name, _ in SIDES)
        except readout.ReadError as error:
            raise RecordError(f"{log}: {error}") from error
        runs.setdefault(match["corner"], []).append((int(match["index"]), *loads))
    if len(runs) != 1:
        raise RecordError(f"{folder}: expected the samples of one corner, found {sorted(runs) or 'none'}")
    corner, samples = runs.popitem()
    return corner, sorted(samples)


def summary(samples, floor):
    """{side: (mean, sigma, sigma/mean, least, samples below floor)} and the samples with a side below floor."""
    if len(samples) < 2:
        raise RecordError("a sigma needs at least two samples")
    result = {}
    for column, (_, side) in enumerate(SIDES, start=1):
        values = [sample[column] for sample in samples]
        mean, sigma = statistics.mean(values), statistics.stdev(values)
        if mean <= 0:
            raise RecordError(f"the mean load current on {side} is not positive")
        result[side] = (mean, sigma, sigma / mean, min(values), sum(value < floor for value in values))
    misses = [sample for sample in samples if min(sample[1:]) < floor]
    return result, misses


def worst(stats):
    """The side with the larger sigma/mean, and its figures."""
    return max(stats.items(), key=lambda item: item[1][2])


def record(corners, floor, limit, command, commit):
    lines = [
        "# OTA load current with mismatch",
        "",
        "Each folding sink carries half the tail current plus the load current by drawn ratios, so the load "
        "current of a side is the current of its NMOS cascode. This record holds that current for every mismatch "
        "sample of the OTA's operating point (bench ota_op, the extracted OTA with the bias block and the "
        "integrator's capacitors) at the corners where the bias current is least and where the gain has least "
        "room.",
        "",
        f"It was written by `{command}` on commit {commit} (hybrid_adc/ota_mismatch.py). You regenerate it with "
        "the same command, and you do not edit it by hand.",
        "",
        f"A sample misses when either side carries less than {floor:g} uA. A corner misses when sigma/mean of a "
        f"side exceeds {limit:.0%}. Sigma is the sample standard deviation.",
        "",
        "## Summary",
        "",
        "| Corner | Side | Mean (uA) | Sigma (uA) | Sigma/mean | Least (uA) | Samples below the floor | Result |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner, samples in corners:
        stats, misses = summary(samples, floor)
        for side, (mean, sigma, ratio, least, below) in stats.items():
            verdict = "met" if ratio <= limit and not below else "missed"
            lines.append(f"| {corner} | {side} | {mean:.2f} | {sigma:.2f} | {ratio:.1%} | {least:.2f} | "
                         f"{below} of {len(samples)} | {verdict} |")
    for corner, samples in corners:
        stats, misses = summary(samples, floor)
        side, (_, _, ratio, _, _) = worst(stats)
        lines += [
            "",
            f"## {corner}",
            "",
            f"The wider spread is on {side}, with sigma/mean {ratio:.1%}.",
            "",
            "| Sample | OUTP side (uA) | OUTN side (uA) | Result |",
            "|---|---|---|---|",
        ]
        lines += [f"| {index} | {load_p:.2f} | {load_n:.2f} | {'missed' if min(load_p, load_n) < floor else 'met'} |"
                  for index, load_p, load_n in samples]
        lines.append("")
        if misses:
            lines.append(f"Samples below {floor:g} uA: " + ", ".join(str(sample[0]) for sample in misses) + ".")
        else:
            lines.append(f"No sample is below {floor:g} uA.")
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m hybrid_adc.ota_mismatch")
    parser.add_argument("out", help="Markdown record to write")
    parser.add_argument("command", help="the command that made the runs, for the record")
    parser.add_argument("commit", help="the commit that the runs simulated")
    parser.add_argument("runs", nargs="+", help="signoff sim output folders, one corner each")
    parser.add_argument("--floor", type=float, default=15.0, help="least load current of a side, uA")
    parser.add_argument("--limit", type=float, default=0.10, help="largest sigma/mean of a side")
    args = parser.parse_args(argv)
    try:
        corners = [read_corner(folder) for folder in args.runs]
        text = record(corners, args.floor, args.limit, args.command, args.commit)
    except RecordError as error:
        print(f"ota_mismatch: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    for corner, samples in corners:
        stats, misses = summary(samples, args.floor)
        side, (mean, _, ratio, _, _) = worst(stats)
        print(f"ota_mismatch: {corner}: {len(samples)} samples, worst side {side} at {mean:.2f} uA, "
              f"sigma/mean {ratio:.1%}, {len(misses)} below {args.floor:g} uA")
    print(f"ota_mismatch: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
