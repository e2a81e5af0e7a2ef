#!/usr/bin/env python3
# Model records

import argparse
import csv
import json
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import aqc  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
TEMPS = (-20, 27, 85)
VDT_POINTS = (0.0, 0.2, 0.3, 0.4, 0.5, 0.7)
EVENT_VDT = 1.08
CURVE_VDT = sorted({round(0.02 * step, 2) for step in range(55)} | {0.401})
NETLIST = "extracted, each block and the whole pixel from its own layout"
STOP = re.compile(r"timestep too small", re.IGNORECASE)
POINT = re.compile(r"^(?P<corner>[a-z_]+?)_temp_(?P<temp>-?[\d.]+)(?:_vdt_(?P<vdt>[\d.]+))?$")


def simulate(config, bench, out, jobs, reuse, *extra):
    if reuse and (out / "spec" / bench).is_dir():
        print(f"record: reading the earlier {bench} runs in {out}", flush=True)
        return out / "spec" / bench
    command = ["signoff", "sim", config, bench, "--corner", ",".join(CORNERS),
               "--at", "temp=" + ",".join(str(temp) for temp in TEMPS), "-j", str(jobs), "--out", str(out), *extra]
    print(f"record: {' '.join(command)}", flush=True)
    done = subprocess.run(command, cwd=ROOT)
    # signoff sim exits 1 also when a row misses its limit, as dead_time_long does at every V_DT
    # above 0 V, so a run counts as failed only where its figure is missing (dead_ns, points)
    if done.returncode not in (0, 1):
        sys.exit(f"record: {bench} failed with {done.returncode}")
    return out / "spec" / bench


def points(folder):
    """Each run folder under folder as ((corner, temp, vdt), path)."""
    found = {}
    for path in sorted(folder.iterdir()):
        match = POINT.match(path.name)
        if not match:
            continue
        vdt = float(match["vdt"]) if match["vdt"] else None
        found[(match["corner"], float(match["temp"]), vdt)] = path
    expected = len(CORNERS) * len(TEMPS)
    if len({key[:2] for key in found}) != expected:
        sys.exit(f"record: {folder} holds {len(found)} runs, not every corner and temperature")
    return found


def dead_ns(path):
    """The run's dead time, or None where ngspice stopped it with 'timestep too small'."""
    post = path / "post.log"
    if not post.is_file():
        log = path / "run.log"
        if log.is_file() and STOP.search(log.read_text(errors="replace")):
            print(f"record: {path.name} stopped, timestep too small", flush=True)
            return None
        sys.exit(f"record: no post.log and no simulator stop in {path}")
    values = re.findall(r"(?m)^dead_ns = (\S+)$", post.read_text())
    if len(values) != 1:
        sys.exit(f"record: no dead time in {post}")
    return float(values[0])


def write(path, header, columns, rows):
    with open(path, "w", newline="") as handle:
        for line in header:
            handle.write(f"# {line}\n")
        writer = csv.writer(handle)
        writer.writerow(columns)
        writer.writerows(rows)
    print(f"record: wrote {path} ({len(rows)} rows)", flush=True)


def main():
    parser = argparse.ArgumentParser(description="Run the model testbench and the long hold over the corners")
    parser.add_argument("--config", default="signoff/aqc.toml")
    parser.add_argument("--out", default="build/model/record")
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--data", default="doc/data")
    parser.add_argument("--reuse", action="store_true", help="read the runs already in --out")
    args = parser.parse_args()
    out, data = ROOT / args.out, ROOT / args.data
    command = f"python3 model/record.py --config {args.config}" + (" --reuse" if args.reuse else "")

    # run the model at every corner and temperature, and the pixel at each V_DT
    models = points(simulate(args.config, "model", out / "model", args.jobs, args.reuse))
    holds = points(simulate(args.config, "hold_long", out / "hold", args.jobs, args.reuse,
                            "--at", "vdt=" + ",".join(f"{vdt:g}" for vdt in VDT_POINTS)))

    corner_rows, dead_rows, curve_rows = [], [], []
    for (corner, temp, _), path in sorted(models.items(), key=lambda item: (CORNERS.index(item[0][0]), item[0][1])):
        run = json.loads((path / "model.json").read_text())
        pixel, figures = aqc.pixel_from_dict(run["pixel"]), run["figures"]
        corner_rows.append([corner, f"{temp:g}", f"{figures['model_delay_ns']:.4f}", f"{figures['event_delay_ns']:.4f}",
                            f"{figures['delay_error_pct']:.2f}", f"{figures['model_dead_ns']:.3f}",
                            f"{figures['event_dead_ns']:.3f}", f"{figures['dead_error_pct']:.2f}",
                            f"{figures['jitter_ps']:.3f}"]
                           + [f"{figures[f'vdt_for_{dead}ns_v']:.4f}" if f"vdt_for_{dead}ns_v" in figures else ""
                              for dead in (20, 50, 100)])
        for vdt in CURVE_VDT:
            curve_rows.append([corner, f"{temp:g}", f"{vdt:g}", f"{pixel.dead_time(vdt) * 1e9:.3f}",
                               f"{pixel.counting_dead_time(vdt) * 1e9:.3f}"])
        transistors = {vdt: dead_ns(holds[(corner, temp, vdt)]) for vdt in VDT_POINTS}
        transistors[EVENT_VDT] = figures["event_dead_ns"]
        for vdt, measured in sorted(transistors.items()):
            model = pixel.dead_time(vdt) * 1e9
            if measured is None:
                dead_rows.append([corner, f"{temp:g}", f"{vdt:g}", f"{model:.3f}", "", "", "simulator stop"])
                continue
            dead_rows.append([corner, f"{temp:g}", f"{vdt:g}", f"{model:.3f}", f"{measured:.3f}",
                              f"{aqc.error_pct(model, measured):.2f}", ""])

    common = [f"Made by `{command}`; every value is from its runs in {args.out}.",
              f"Netlists: {NETLIST}."]
    write(data / "model_corners.csv",
          common + ["Model against the transistors' event at V_DT = 1.08 V, jitter as the model's estimate",
                    "from .noise, and the model's V_DT for a dead time of 20, 50 and 100 ns",
                    "(empty where that dead time is out of range)."],
          ["corner", "temp_c", "model_delay_ns", "transistor_delay_ns", "delay_error_pct", "model_dead_ns",
           "transistor_dead_ns", "dead_error_pct", "jitter_estimate_ps", "vdt_for_20ns_v", "vdt_for_50ns_v",
           "vdt_for_100ns_v"], corner_rows)
    write(data / "model_dead_time.csv",
          common + ["Dead time, DET 50% to the anode within 125 mV of ground: the model, and the transistors'",
                    "one-photon run (hold_long at each V_DT, event at 1.08 V). Where ngspice stopped a run with",
                    "'timestep too small', the transistor columns are empty and the note says so."],
          ["corner", "temp_c", "vdt_v", "model_dead_ns", "transistor_dead_ns", "error_pct", "note"], dead_rows)
    write(data / "model_curve.csv",
          common + ["The model's dead time, and its counting dead time (photon to the moment when a new",
                    "avalanche holds and is counted), on a fine V_DT grid."],
          ["corner", "temp_c", "vdt_v", "dead_ns", "counting_dead_ns"], curve_rows)


if __name__ == "__main__":
    main()
