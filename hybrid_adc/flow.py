"""Controller through the stock OpenROAD flow."""

import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
PLATFORM = "ihp-sg13g2"
DESIGN = "adc_ctrl"
CORNERS = ("slow", "fast")
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish", "drc")
FOLDERS = ("logs", "objects", "reports", "results")

# Chip-level density rules of the kit's DRC deck
# They judge the whole die or 800 um tiles of it, and the top level's fill meets them, so the
# controller alone misses them whatever it holds. They are printed apart from the violations.
DENSITY_RULES = frozenset({
    "AFil.g/g1", "AFil.g2/g3", "GFil.g", "LBE.i", "TM1.c/d", "TM2.c/d",
    *(f"M{layer}.j/k" for layer in range(1, 6)),
    *(f"M{layer}Fil.h/k" for layer in range(1, 6)),
})


class FlowError(Exception):
    pass


def stage_folder(work, kind):
    return Path(work) / kind / PLATFORM / DESIGN / "base"


def metric(path, key):
    """One number from a metrics file of the flow."""
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"metrics {path}: {error}") from error
    if key not in metrics:
        raise FlowError(f"metric {key} is not in {path}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"metric {key} in {path} is not a number: {value!r}")
    return float(value)


def route_violations(path):
    """Violations listed in the detailed router's report."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FlowError(f"routing report {path}: {error}") from error
    return len(re.findall(r"(?m)^\s*violation type:", text))


def drc_items(path):
    """{rule: items} from KLayout's report database."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise FlowError(f"DRC report {path}: {error}") from error
    items = root.find("items")
    if root.tag != "report-database" or root.find("categories") is None or items is None:
        raise FlowError(f"DRC report {path} has no categories or items")
    counts = {}
    for item in items.iter("item"):
        category = item.findtext("category")
        if not category:
            raise FlowError(f"DRC report {path} holds an item without a rule")
        rule = category.strip().strip("'")
        counts[rule] = counts.get(rule, 0) + 1
    return counts


def check_corners(path):
    """The final report must have timed every corner."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FlowError(f"final report {path}: {error}") from error
    for corner in CORNERS:
        if not re.search(rf"(?m)^Corner: {corner}\s*$", text):
            raise FlowError(f"corner {corner} is not in {path}")


def figures(work):
    """Slack and violation figures of a finished flow in work."""
    logs, reports = stage_folder(work, "logs"), stage_folder(work, "reports")

    # Slack after routing, worst over both corners
    check_corners(reports / "6_finish.rpt")
    setup = metric(logs / "6_report.json", "finish__timing__setup__ws")
    hold = metric(logs / "6_report.json", "finish__timing__hold__ws")

    # Detailed routing: the report and the metric must agree
    routed = route_violations(reports / "5_route_drc.rpt")
    counted = metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
    if routed != counted:
        raise FlowError(f"the router reports {routed} violations and its metric {counted:g}")
    antenna = metric(logs / "5_2_route.json", "detailedroute__antenna__violating__nets")

    # Layout DRC of the final GDS
    rules = drc_items(reports / "6_drc.lyrdb")
    density = sum(count for rule, count in rules.items() if rule in DENSITY_RULES)
    layout = sum(count for rule, count in rules.items() if rule not in DENSITY_RULES)

    return {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "route_violations": routed,
        "antenna_nets": int(antenna),
        "drc_violations": layout,
        "density_items": density,
        "violations": routed + int(antenna) + layout,
        "cells": int(metric(logs / "6_report.json", "finish__design__instance__count__stdcell")),
    }


def run(work):
    """Every stage of the flow from RTL to the final report and DRC, into work."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow's Makefile")
    for name in FOLDERS:
        shutil.rmtree(work / name, ignore_errors=True)
    log = work / "flow.log"
    log.write_text("")
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]
    # Keep the caller's make options and variables out of the flow's own make
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    began = time.monotonic()
    for stage in STAGES:
        print(f"flow: {stage}", flush=True)
        with log.open("a") as stream:
            done = subprocess.run([*command, stage], stdout=stream, stderr=subprocess.STDOUT, cwd=work,
                                  env=environment)
        if done.returncode != 0:
            tail = log.read_text().splitlines()[-15:]
            raise FlowError(f"stage {stage} failed (exit {done.returncode}); the end of {log}:\n" + "\n".join(tail))
        print(f"flow: {stage} done at {time.monotonic() - began:.0f} s", flush=True)
    return time.monotonic() - began


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="work folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.work:
        print("flow: no work folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    work = Path(args.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        wall = run(work)
        found = figures(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    found["wall_s"] = round(wall)
    found["cpu_s"] = round(usage.ru_utime + usage.ru_stime)
    for name, value in found.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
