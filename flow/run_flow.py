#!/usr/bin/env python3
# =============================================================================
# run_flow.py  OpenROAD flow of sar_ctrl and its figures
# =============================================================================

import json
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
PLATFORM = "ihp-sg13g2"
DESIGN = "sar_ctrl"
CORNERS = ("slow", "fast")
THREADS = 2


class FlowError(Exception):
    pass


# -----------------------------------------------------------------------------
# Report readers
# -----------------------------------------------------------------------------

def read_metrics(path):
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"{path}: {error}")
    if not isinstance(metrics, dict):
        raise FlowError(f"{path}: not a metrics object")
    return metrics


def metric(metrics, key, path):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{path}: no number for {key}")
    return value


def corner_power(report_text):
    """Total power in W of each corner in the report_power section."""
    section = report_text.split("finish report_power", 1)
    if len(section) != 2:
        raise FlowError("no report_power section in the finish report")
    powers = {}
    corner = None
    for line in section[1].splitlines():
        header = re.match(r"Corner:\s*(\S+)\s*$", line)
        if header:
            corner = header.group(1)
            continue
        if line.startswith("Total") and corner is not None:
            fields = line.split()
            try:
                if len(fields) != 6 or not fields[5].endswith("%"):
                    raise ValueError
                powers[corner] = float(fields[4])
            except ValueError:
                raise FlowError(f"unreadable power total: {line.strip()}")
            corner = None
        if line.startswith("=" * 20):
            break
    missing = [name for name in CORNERS if name not in powers]
    if missing:
        raise FlowError(f"no power total for corner {', '.join(missing)}")
    return powers


def drc_count(path):
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise FlowError(f"{path}: {error}")
    if root.tag != "report-database" or root.find("categories") is None:
        raise FlowError(f"{path}: not a KLayout report database")
    items = root.find("items")
    return 0 if items is None else len(items.findall("item"))


def figures(work):
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"

    final_path = logs / "6_report.json"
    final = read_metrics(final_path)
    route_path = logs / "5_2_route.json"
    route = read_metrics(route_path)

    # Worst slack over every corner, so both corners are judged at once
    setup = metric(final, "finish__timing__setup__ws", final_path)
    hold = metric(final, "finish__timing__hold__ws", final_path)

    counts = {
        "route_drc": metric(route, "detailedroute__route__drc_errors", route_path),
        "antenna_nets": metric(route, "detailedroute__antenna__violating__nets", route_path),
        "antenna_pins": metric(route, "detailedroute__antenna__violating__pins", route_path),
        "max_slew": metric(final, "finish__timing__drv__max_slew", final_path),
        "max_cap": metric(final, "finish__timing__drv__max_cap", final_path),
        "max_fanout": metric(final, "finish__timing__drv__max_fanout", final_path),
        "klayout_drc": drc_count(reports / "6_drc_flow.lyrdb"),
    }

    try:
        finish_text = (reports / "6_finish.rpt").read_text()
    except OSError as error:
        raise FlowError(str(error))
    powers = corner_power(finish_text)

    return {
        "violations": int(sum(counts.values())),
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "logic_power_uw": max(powers.values()) * 1e6,
    }, counts, powers


# -----------------------------------------------------------------------------
# Flow
# -----------------------------------------------------------------------------

def run(command, log, env):
    with open(log, "w") as stream:
        status = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env).returncode
    if status != 0:
        tail = Path(log).read_text().splitlines()[-20:]
        raise FlowError(f"{command[0]} ended with status {status}, log {log}:\n" + "\n".join(tail))


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")

    # Yosys's abc hangs with TERM unset or a long TMPDIR.
    env = dict(os.environ, TMPDIR="/tmp", NUM_CORES=str(THREADS))
    env.setdefault("TERM", "dumb")

    work.mkdir(parents=True, exist_ok=True)
    run(["make", "-C", flow_home,
         f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
         f"WORK_HOME={work}",
         "finish"],
        work / "flow.log", env)

    # The kit's global and 800 um window density rules hold for the finished
    # chip, whose fill covers this block, so they are left out here. Every
    # other rule of the larger deck is checked.
    deck = Path(flow_home, "platforms", PLATFORM, "drc", "sg13g2_maximal.lydrc")
    gds = work / "results" / PLATFORM / DESIGN / "base" / "6_final.gds"
    report = work / "reports" / PLATFORM / DESIGN / "base" / "6_drc_flow.lyrdb"
    report.unlink(missing_ok=True)
    run(["klayout", "-zz",
         "-rd", f"in_gds={gds}",
         "-rd", f"report_file={report}",
         "-rd", "densityRules=false",
         "-rd", "threads=1",
         "-r", str(deck)],
        work / "drc.log", env)


def main(argv):
    if len(argv) != 2:
        print("usage: run_flow.py WORK_FOLDER", file=sys.stderr)
        return 2
    work = Path(argv[1]).resolve()
    sources = FLOW_DIR.parent
    inside = [work, *work.parents]
    if sources in inside and sources / "build" not in inside:
        print("run_flow.py: the work folder must lie outside the sources", file=sys.stderr)
        return 2

    try:
        run_flow(work)
        results, counts, powers = figures(work)
    except FlowError as error:
        print(f"run_flow.py: {error}", file=sys.stderr)
        return 1

    for name, count in counts.items():
        print(f"{name:14s} {count}", file=sys.stderr)
    for corner, power in powers.items():
        print(f"power {corner:8s} {power * 1e6:.2f} uW", file=sys.stderr)

    print(f"violations = {results['violations']}")
    print(f"setup_slack_ns = {results['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {results['hold_slack_ns']:.4f}")
    print(f"logic_power_uw = {results['logic_power_uw']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
