#!/usr/bin/env python3
"""Slow supply ramps with GATE held high"""

import argparse
import os
import re
import sys

from records import NETLIST, ROOT, RecordError, read_runs, simulate

sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402

CONFIG = "curves/ramps.toml"
BENCH = "startup_gated"
CORNERS = ("tt", "ss_cold", "ff_hot")
TEMPS = (-20, 85)
ORDERS = (("high", "VDDH first"), ("low", "VDD first"))
FOLDER = re.compile(r"^(?P<corner>[a-z_]+?)_temp_(?P<temp>-?\d+(?:\.\d*)?)$")
STOP = re.compile(r"timestep too small; time = (?P<time>\S+), timestep = \S+: trouble with "
                  r"(?:node \"(?P<node>[^\"]+)\"|(?P<kind>\S+)-instance (?P<instance>\S+))", re.I)


def run_point(name):
    """Corner and temperature of a run folder named as signoff sim names them."""
    match = FOLDER.match(name)
    if not match:
        raise RecordError(f"'{name}' is not a run folder")
    return match["corner"], float(match["temp"])


def simulator_stop(log):
    """Where ngspice gave up in a run's log, as (time in s, node or instance), or None if it did not."""
    match = STOP.search(log)
    if not match:
        if re.search(r"(?i)timestep too small", log):
            raise RecordError("a timestep stop that names no time and node")
        trouble = re.search(r"(?im)^.*(\berror\b|aborted|fatal).*$", log)
        if trouble:
            raise RecordError(f"ngspice: {trouble[0].strip()}")
        return None
    try:
        when = float(match["time"])
    except ValueError:
        raise RecordError(f"unreadable stop time '{match['time']}'")
    return when, match["node"] or f"{match['kind']} {match['instance']}"


def gated_pixel(waves, name):
    """OUT edges of one pixel while GATE is held, and its time to arm after GATE falls, in seconds."""
    vdd = waves[f"v({name}_vdd)"][-1]
    vddh = waves[f"v({name}_vddh_src)"][-1]
    edges = len(measure.crossings(waves.time, waves[f"v({name}_out)"], vdd / 2, True))
    release = measure.first_crossing(waves, f"v({name}_gate)", vdd / 2, False, what=f"{name} GATE release")
    return edges, measure.armed_time(waves, f"x{name}", release, vdd, vddh)


def read_run(folder):
    """Rows for one run: (order, OUT edges, armed ns, stop) for each supply order."""
    log_path = os.path.join(folder, "run.log")
    if not os.path.exists(log_path):
        raise RecordError(f"{folder} holds no run.log")
    with open(log_path, errors="replace") as handle:
        stop = simulator_stop(handle.read())
    if stop:
        return [(order, None, None, stop) for _, order in ORDERS]
    waves = measure.read_waves(os.path.join(folder, "waves.txt"))
    rows = []
    for name, order in ORDERS:
        edges, armed = gated_pixel(waves, name)
        rows.append((order, edges, armed * 1e9, None))
    return rows


def table(points):
    """The record's table from {(corner, temp): rows}."""
    lines = ["| corner | temperature (C) | order | OUT edges | armed after GATE falls (ns) | simulator stop |",
             "|---|---|---|---|---|---|"]
    for corner in CORNERS:
        for temp in TEMPS:
            if (corner, float(temp)) not in points:
                raise RecordError(f"no run at {corner} {temp} C")
            for order, edges, armed, stop in points[(corner, float(temp))]:
                if stop:
                    when, node = stop
                    lines.append(f"| {corner} | {temp} | {order} | | | timestep too small at "
                                 f"{when * 1e6:.4f} us, {node} |")
                else:
                    lines.append(f"| {corner} | {temp} | {order} | {edges} | {armed:.2f} | |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/records/slow_ramps")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--output", default="doc/slow_ramps.md")
    parser.add_argument("--reuse", action="store_true", help="read the runs already in --out")
    args = parser.parse_args()

    # run every corner at both ends of the temperature range
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", ",".join(CORNERS),
               "--at", "temp=" + ",".join(str(temp) for temp in TEMPS), "-j", str(args.jobs), "--out", args.out]
    # signoff sim exits non-zero where ngspice stopped, and the table records that stop
    simulate("slow_ramps", command, args.reuse)

    # read each run
    try:
        points = read_runs("slow_ramps", args.out, BENCH, run_point, read_run)
        text = table(points)
    except (OSError, RecordError, measure.WaveError) as error:
        print(f"slow_ramps: {error}", file=sys.stderr)
        return 1

    made = "python3 tools/slow_ramps.py" + (" --reuse" if args.reuse else "")
    with open(os.path.join(ROOT, args.output), "w") as handle:
        handle.write(f"""# Slow supply ramps

These runs hold GATE high while both supplies ramp over 10 us, in either order, at every corner and
at both ends of the temperature range. The second supply starts when the first is up, and GATE
falls 100 ns after both are up. V_DT is 0 V and no photon arrives. A pixel must give no OUT edge
while GATE is high, and must be armed soon after GATE falls.

The testbench is `benches/startup_gated.sp` with the ramps of `curves/ramps.toml`, and the pixel is
{NETLIST}.

The record was made by `make slow-ramps` (`{made}`), which runs

    {' '.join(command)}

{text}
""")
    print(f"slow_ramps: wrote {args.output}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
