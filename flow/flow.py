#!/usr/bin/env python3
"""Mask control through the stock OpenROAD flow"""

import argparse
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "pixel_ctrl"
VARIANT = "base"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
REPORT_KEYS = (
    "constraint_warnings",
    "setup_slack_ns",
    "hold_slack_ns",
    "electrical_violations",
    "antenna_violations",
    "die_width_um",
    "die_height_um",
    "cells",
)
COUNT_KEYS = ("constraint_warnings", "electrical_violations", "antenna_violations", "cells")
SLACK_LIMIT_NS = 1e6


class FlowError(Exception):
    pass


def progress(message):
    print(f"flow: {message}", file=sys.stderr, flush=True)


def parse_report(text):
    """Figures of one report.tcl run, each key exactly once."""
    figures = {}
    for line in text.splitlines():
        if not line.startswith("report:"):
            continue
        match = re.fullmatch(r"report: (\w+) (\S+)", line.strip())
        if not match or match.group(1) not in REPORT_KEYS:
            raise FlowError(f"unparsed report line: {line!r}")
        key, word = match.groups()
        if key in figures:
            raise FlowError(f"{key} reported twice")
        if key in COUNT_KEYS:
            if not re.fullmatch(r"\d+", word):
                raise FlowError(f"{key} is not a count: {word!r}")
            figures[key] = int(word)
        else:
            try:
                value = float(word)
            except ValueError:
                raise FlowError(f"{key} is not a number: {word!r}") from None
            # an unconstrained design reports a slack of about 1e30
            if not math.isfinite(value) or abs(value) >= SLACK_LIMIT_NS:
                raise FlowError(f"{key} out of range: {word!r}")
            figures[key] = value
    missing = [key for key in REPORT_KEYS if key not in figures]
    if missing:
        raise FlowError(f"report lacks {', '.join(missing)}")
    return figures


def count_route_violations(report, log):
    """Violations in the detailed router's report, checked against its log's last count."""
    count = 0
    expect = "type"
    for line in report.splitlines():
        if not line.strip():
            continue
        if expect == "type" and line.startswith("violation type: "):
            count += 1
            expect = "srcs"
        elif expect == "srcs" and line.strip().startswith("srcs:"):
            expect = "bbox"
        elif expect == "bbox" and re.fullmatch(
                r"bbox = \(\s*[-\d.]+,\s*[-\d.]+\s*\) - \(\s*[-\d.]+,\s*[-\d.]+\s*\) on Layer \S+",
                line.strip()):
            expect = "type"
        else:
            raise FlowError(f"unparsed router report line: {line!r}")
    if expect != "type":
        raise FlowError("router report ends inside a violation")

    totals = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", log, re.MULTILINE)
    if not totals:
        raise FlowError("route log has no violation count")
    if int(totals[-1]) != count:
        raise FlowError(f"router report lists {count} violations, its log {totals[-1]}")
    return count


def drc_total(route_violations, antenna_counts):
    """Router violations plus the worst antenna count of the corner sessions."""
    if not antenna_counts:
        raise FlowError("no antenna check ran")
    return route_violations + max(antenna_counts)


def run(command, log_path, timeout, env, cwd):
    """Run a command into its log, and stop its whole process group on a time-out."""
    with open(log_path, "w") as log:
        process = subprocess.Popen(command, stdout=log, stderr=subprocess.STDOUT, env=env, cwd=cwd,
                                   start_new_session=True)
        try:
            code = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{command[0]} timed out after {timeout} s, see {log_path}") from None
    if code != 0:
        tail = Path(log_path).read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"{command[0]} exited with {code}, see {log_path}:\n" + "\n".join(tail))
    return Path(log_path).read_text(errors="replace")


def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=str(ROOT / "build" / "flow"), help="WORK_HOME of the run")
    parser.add_argument("--threads", type=int, default=2)
    parser.add_argument("--timeout", type=int, default=900, help="seconds for the flow")
    args = parser.parse_args()

    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the OpenROAD flow")
    work = Path(args.work).resolve()
    results = work / "results" / PLATFORM / DESIGN / VARIANT
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT

    # Empty the work area
    for folder in ("results", "logs", "reports", "objects"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    # Run synthesis to the routed design
    progress(f"running the flow into {work}")
    started = time.monotonic()
    # The stock flow's Makefile is not safe in parallel, so a make that calls this script must not
    # pass its jobserver and -j or -k down to it.
    env = {name: value for name, value in os.environ.items()
           if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    env.update(WORK_HOME=str(work), FLOW_VARIANT=VARIANT, NUM_CORES=str(args.threads))
    run(["make", "-j1", "-f", str(Path(flow_home, "Makefile")), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
         f"WORK_HOME={work}", f"FLOW_VARIANT={VARIANT}", f"NUM_CORES={args.threads}", "finish"],
        work / "flow.log", args.timeout, env, work)
    progress(f"flow done in {time.monotonic() - started:.0f} s")

    # Count the router's violations
    route_violations = count_route_violations(read(reports / "5_route_drc.rpt"),
                                              read(logs / "5_2_route.log"))
    progress(f"detailed router: {route_violations} violations")

    # Time each corner in its own OpenROAD run
    corners = {}
    for corner, liberty in LIBERTY.items():
        for name in ("6_final.odb", "6_final.spef"):
            if not (results / name).is_file():
                raise FlowError(f"missing {results / name}")
        corner_env = dict(os.environ, FLOW_LIBERTY=str(Path(flow_home, "platforms", PLATFORM, "lib", liberty)),
                          FLOW_RESULTS=str(results), FLOW_SDC=str(FLOW / "constraint.sdc"))
        text = run(["openroad", "-no_init", "-threads", "1", "-exit", str(FLOW / "report.tcl")],
                   work / f"report_{corner}.log", 300, corner_env, work)
        figures = parse_report(text)
        if figures["constraint_warnings"]:
            raise FlowError(f"{corner}: check_setup warns, see {work / f'report_{corner}.log'}")
        corners[corner] = figures
        progress(f"{corner}: setup {figures['setup_slack_ns']:.3f} ns, hold {figures['hold_slack_ns']:.3f} ns, "
                 f"{figures['electrical_violations']} electrical violations")

    violations = drc_total(route_violations, [figures["antenna_violations"] for figures in corners.values()])
    slow = corners["slow"]
    progress(f"die {slow['die_width_um']:.1f} x {slow['die_height_um']:.1f} um, {slow['cells']} cells, "
             f"{violations - route_violations} antenna violations")

    # Print the figures
    for corner in LIBERTY:
        print(f"setup_slack_{corner}_ns = {corners[corner]['setup_slack_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {corners[corner]['hold_slack_ns']:.4f}")
    print(f"drc_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: FAILED: {error}", file=sys.stderr)
        sys.exit(1)
