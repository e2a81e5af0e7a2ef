#!/usr/bin/env python3
"""Datasheet curves"""

import argparse
import csv
import os
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, ROOT)
import measure  # noqa: E402
from model import aqc  # noqa: E402

SIZE = (6.0, 3.6)
DPI = 90


class DataError(Exception):
    pass


def pyplot():
    """matplotlib's pyplot without a display; imported here so that the readers need no matplotlib."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


def read_csv(path, columns):
    """Rows of a committed record, with the named columns as floats (strings where not numeric)."""
    if not os.path.exists(path):
        raise DataError(f"{path} is missing")
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    reader = csv.DictReader(lines)
    missing = [name for name in columns if name not in (reader.fieldnames or [])]
    if missing:
        raise DataError(f"{path} has no column {', '.join(missing)}")
    rows = []
    for row in reader:
        parsed = {}
        for name in reader.fieldnames:
            try:
                parsed[name] = float(row[name])
            except (TypeError, ValueError):
                parsed[name] = row[name]
        for name in columns:
            if not isinstance(parsed[name], float) and name.endswith(("_ns", "_mhz", "_v", "counts")):
                raise DataError(f"{path}: '{row[name]}' in column {name} is not a number")
        rows.append(parsed)
    if not rows:
        raise DataError(f"{path} has no rows")
    return rows


# one event

def plot_event(waves_path, output):
    plt = pyplot()
    waves = measure.read_waves(waves_path)
    time_ns = [when * 1e9 for when in waves.time]
    window = [index for index, when in enumerate(time_ns) if 24 <= when <= 34]
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(SIZE[0], 4.2))
    for name, label in (("v(anode)", "ANODE"), ("v(xdut.qn_h)", "QN_H"), ("v(xdut.r_h)", "R_H")):
        upper.plot([time_ns[i] for i in window], [waves[name][i] for i in window], label=label, lw=1)
    for name, label in (("v(xdut.det)", "DET"), ("v(xdut.tend)", "TEND")):
        lower.plot([time_ns[i] for i in window], [waves[name][i] for i in window], label=label, lw=1)
    upper.set_ylabel("V")
    lower.set_ylabel("V")
    lower.set_xlabel("time (ns)")
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
        axes.legend(loc="upper right", fontsize=8)
    upper.set_title("One photon at 25 ns, V_DT = 1.08 V, tt 27 C (extracted)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


# dead time against V_DT

CORNER_TITLES = {"tt": "tt, 1.2 V, 3.3 V", "ss_cold": "ss, 1.08 V, 2.97 V", "ff_hot": "ff, 1.32 V, 3.63 V"}
TEMP_COLOURS = {-20.0: "tab:blue", 27.0: "tab:green", 85.0: "tab:red"}


def stopped(row, column, path):
    """Whether the record notes a simulator stop in place of the row's value, which must else be a number."""
    if column not in row:
        raise DataError(f"{path} has no column {column}")
    if row["note"] == "simulator stop" and row[column] == "":
        return True
    if row["note"] or not isinstance(row[column], float):
        raise DataError(f"{path}: '{row[column]}' in column {column}, note '{row['note']}'")
    return False


def plot_dead_time(curve_path, points_path, output):
    plt = pyplot()
    curve = read_csv(curve_path, ("corner", "temp_c", "vdt_v", "dead_ns"))
    points = [row for row in read_csv(points_path, ("corner", "temp_c", "vdt_v", "note"))
              if not stopped(row, "transistor_dead_ns", points_path)]
    figure, panels = plt.subplots(1, 3, sharey=True, figsize=(9.0, 3.6))
    for panel, corner in zip(panels, CORNER_TITLES):
        for temp, colour in TEMP_COLOURS.items():
            line = sorted((row["vdt_v"], row["dead_ns"]) for row in curve
                          if row["corner"] == corner and row["temp_c"] == temp)
            marks = sorted((row["vdt_v"], row["transistor_dead_ns"]) for row in points
                           if row["corner"] == corner and row["temp_c"] == temp)
            if not line or not marks:
                raise DataError(f"no {corner} {temp:g} C rows in the dead-time records")
            panel.semilogy(*zip(*line), color=colour, lw=1, label=f"{temp:g} C model")
            panel.semilogy(*zip(*marks), "o", color=colour, ms=3.5, label=f"{temp:g} C transistors")
        panel.set_title(CORNER_TITLES[corner], fontsize=9)
        panel.set_xlabel("V_DT (V)")
        panel.grid(alpha=0.3, which="both")
    panels[0].set_ylabel("dead time (ns)")
    panels[0].legend(fontsize=6.5)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


# count rate against photon rate

def counting_dead_ns(curve, corner, temp, vdt):
    """The model's counting dead time at one corner, temperature and V_DT."""
    match = [row["counting_dead_ns"] for row in curve
             if row["corner"] == corner and row["temp_c"] == temp and abs(row["vdt_v"] - vdt) < 1e-6]
    if len(match) != 1:
        raise DataError(f"{len(match)} rows for {corner} {temp:g} C at V_DT {vdt:g}")
    return match[0]


def largest_difference(rates):
    """Largest difference between the transistors' and the model's counts of one train."""
    return max(abs(row["counts"] - row["model_counts"]) for row in rates)


def plot_count_rate(curve_path, rate_path, output, vdt=0.401):
    curve = read_csv(curve_path, ("corner", "temp_c", "vdt_v", "counting_dead_ns"))
    rates = read_csv(rate_path, ("photon_rate_mhz", "count_rate_mhz", "counts", "model_counts",
                                 "model_count_rate_mhz"))
    dead_ns = counting_dead_ns(curve, "tt", 27.0, vdt)
    dead_s = dead_ns * 1e-9
    plt = pyplot()
    photon = [1e6 * 10 ** (step / 20) for step in range(0, 61)]
    counted = [rate / (1 + rate * dead_s) for rate in photon]
    figure, axes = plt.subplots(figsize=SIZE)
    axes.loglog([rate / 1e6 for rate in photon], [rate / 1e6 for rate in counted], lw=1,
                label=f"model mean, non-paralysable {dead_ns:.1f} ns")
    axes.loglog([rate / 1e6 for rate in photon], [rate / 1e6 for rate in photon], ":", color="grey", lw=0.8,
                label="no loss")
    axes.loglog([row["photon_rate_mhz"] for row in rates], [row["count_rate_mhz"] for row in rates], "o",
                ms=8, mfc="none", label="transistors, 1 us Poisson train")
    axes.loglog([row["photon_rate_mhz"] for row in rates], [row["model_count_rate_mhz"] for row in rates], "x",
                ms=6, color="black", label="model, same photons")
    axes.set_xlabel("photon rate (Mphoton/s)")
    axes.set_ylabel("count rate (Mcount/s)")
    axes.set_title(f"tt 27 C, V_DT = {vdt} V (20 ns dead time)", fontsize=9)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)
    return largest_difference(rates)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--event", required=True, help="waves.txt of an event run at tt")
    parser.add_argument("--data", default="doc/data")
    parser.add_argument("--output", default="doc")
    args = parser.parse_args()

    try:
        print("datasheet: dead time against V_DT", file=sys.stderr)
        plot_dead_time(os.path.join(args.data, "model_curve.csv"), os.path.join(args.data, "model_dead_time.csv"),
                       os.path.join(args.output, "datasheet_dead_time.png"))
        print("datasheet: count rate", file=sys.stderr)
        difference = plot_count_rate(os.path.join(args.data, "model_curve.csv"),
                                     os.path.join(args.data, "count_rate.csv"),
                                     os.path.join(args.output, "datasheet_count_rate.png"))
        print(f"datasheet: largest difference between transistor and model counts in a train: {difference:g}",
              file=sys.stderr)
        print("datasheet: one event", file=sys.stderr)
        plot_event(args.event, os.path.join(args.output, "datasheet_event.png"))
    except (DataError, measure.WaveError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
