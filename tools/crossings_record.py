#!/usr/bin/env python3
"""Crossings record from a run of the block testbenches."""

import argparse
import os
import re
import sys
import tomllib

FIGURE = re.compile(r"^(\w+)=([-+0-9.eE]+|nan|inf)$")
RUN_LINE = re.compile(r"^(\w+) (\S+): (.*)$")
ROW_LINE = re.compile(r"^row (\w+), (.*)$")
DECK_TROUBLE = re.compile(r"failed!|^Error:|^wrong |no such vector|is not available")


class RecordError(Exception):
    pass


def read_config(path):
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise RecordError(f"cannot read {path}: {error}")
    corners = config.get("corner", [])
    benches = config.get("bench", [])
    if not corners or not benches:
        raise RecordError(f"{path} names no corner or no bench")
    return config, corners, benches


def read_log(path, bench_names, corner_names):
    """Each run's line and each row's line from signoff's own output."""
    try:
        with open(path) as handle:
            lines = [line.rstrip("\n") for line in handle]
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}")
    runs, rows = {}, {}
    for line in lines:
        row = ROW_LINE.match(line)
        if row:
            rows[row.group(1)] = row.group(2)
            continue
        run = RUN_LINE.match(line)
        if run and run.group(1) in bench_names and run.group(2) in corner_names:
            runs[(run.group(1), run.group(2))] = run.group(3)
    if not runs:
        raise RecordError(f"{path} holds no run of these benches")
    return runs, rows


def split_figures(text):
    """Figures of a run line, or None when the line is a message."""
    figures = {}
    for item in text.split(", "):
        match = FIGURE.match(item.strip())
        if not match:
            return None
        figures[match.group(1)] = float(match.group(2))
    return figures


def cell_sources(run, bench, corner, cells):
    """Each cell in a run's netlist, and whether it is extracted or schematic."""
    path = os.path.join(run, "spec", bench, corner, "cells.spice")
    if not os.path.exists(path):
        return []
    with open(path, errors="replace") as handle:
        defined = {line.split()[1] for line in handle if line.lower().startswith(".subckt ")}
    sources = []
    for cell in cells:
        if cell not in defined:
            continue
        if os.path.exists(os.path.join(run, "netlists", f"{cell}.schematic.spice")):
            sources.append(f"{cell} (schematic)")
            continue
        extracted = os.path.join(run, "netlists", f"{cell}.spice")
        if not os.path.exists(extracted):
            sources.append(f"{cell} (source not found)")
            continue
        with open(extracted, errors="replace") as handle:
            first = handle.readline()
        sources.append(f"{cell} ({'extracted layout' if 'extracted' in first else 'netlist'})")
    return sources


def deck_trouble(run_folder):
    """Lines of a run's ngspice log that show a failed measure or a wrong output."""
    path = os.path.join(run_folder, "run.log")
    if not os.path.exists(path):
        return ["no run.log"], None
    with open(path, errors="replace") as handle:
        trouble = [line.strip() for line in handle if DECK_TROUBLE.search(line.strip())]
    deck = os.path.join(run_folder, "run.sp")
    seconds = os.path.getmtime(path) - os.path.getmtime(deck) if os.path.exists(deck) else None
    return trouble, seconds


def number(value):
    return f"{value:.4g}"


def corner_table(corners):
    lines = ["| corner | process | passives | VDD (V) | VDDH (V) | temperature (C) |",
             "|---|---|---|---|---|---|"]
    for corner in corners:
        passives = ", ".join(f"{key} {corner[key]}" for key in ("res", "cap", "hbt") if key in corner) or "typical"
        vddh = corner.get("params", {}).get("vddh", "")
        lines.append(f"| {corner['name']} | {corner['process']} | {passives} | {corner['vdd']} | {vddh} "
                     f"| {corner['temp']} |")
    return lines


def write_record(arguments):
    config, corners, benches = read_config(arguments.config)
    corner_names = [corner["name"] for corner in corners]
    bench_names = [bench["name"] for bench in benches]
    runs, rows = read_log(arguments.log, bench_names, corner_names)
    cells = config.get("library", {}).get("cells", [])

    # collect each bench's figures, corner by corner
    failures = []
    sections = []
    for bench in bench_names:
        print(f"crossings_record: {bench}", file=sys.stderr)
        figures_by_corner, names, seconds = {}, [], {}
        for corner in corner_names:
            folder = os.path.join(arguments.run, "spec", bench, corner)
            trouble, seconds[corner] = deck_trouble(folder)
            text = runs.get((bench, corner))
            if text is None:
                failures.append(f"{bench} at {corner} has no result in the log.")
                continue
            figures = split_figures(text)
            if figures is None:
                failures.append(f"{bench} at {corner} gave no figures: {text}")
                figures = {}
            for line in trouble:
                failures.append(f"{bench} at {corner}, in its ngspice log: {line}")
            figures_by_corner[corner] = figures
            names += [name for name in figures if name not in names]
        sources = cell_sources(arguments.run, bench, corner_names[0], cells)
        sections.append(f"### {bench}")
        sections.append("")
        sections.append(f"Cells: {', '.join(sources) if sources else 'not found in the run'}.")
        sections.append("")
        sections.append("| figure | " + " | ".join(corner_names) + " |")
        sections.append("|---|" + "---|" * len(corner_names))
        for name in names:
            values = [number(figures_by_corner[corner][name]) if name in figures_by_corner.get(corner, {})
                      else "none" for corner in corner_names]
            sections.append(f"| {name} | " + " | ".join(values) + " |")
        times = [f"{seconds[corner]:.0f}" if seconds[corner] is not None else "none" for corner in corner_names]
        sections.append("| run time (s) | " + " | ".join(times) + " |")
        sections.append("")

    # quote signoff's verdict on each row
    row_lines = ["| row | figure | result |", "|---|---|---|"]
    for row in config.get("spec", []):
        result = rows.get(row["name"])
        if result is None:
            failures.append(f"Row {row['name']} has no result in the log.")
            result = "no result"
        elif not result.startswith("met"):
            failures.append(f"Row {row['name']}: {result}")
        row_lines.append(f"| {row['name']} | {row['figure']} | {result} |")

    # write the page
    text = ["# Crossings", "",
            "Each block testbench in benches/blocks/ is run once at each corner below, outside CI, "
            "at the crossings that the specification's ranges allow: slow and cold at high supplies, "
            "fast and hot at low supplies, and the passives against the transistors. "
            f"This record was made by `make crossings`, which runs `{arguments.command}` "
            "and then writes this page with tools/crossings_record.py from the run's log. "
            "The run times are wall-clock times of one ngspice run on one thread.", "",
            "## Corners", ""]
    text += corner_table(corners)
    text += ["", "## Figures", ""] + sections
    text += ["## Rows", "", f"The rows of {arguments.config}, as signoff judged them.", ""] + row_lines
    text += ["", "## Failures and misses", ""]
    if failures:
        text += [f"- {failure}" for failure in failures]
    else:
        text.append("Every run gave all of its figures, and every row was met.")
    with open(arguments.output, "w") as handle:
        handle.write("\n".join(text) + "\n")
    print(f"crossings_record: wrote {arguments.output}, {len(failures)} failures", file=sys.stderr)
    return 1 if failures else 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="crossings/crossings.toml")
    parser.add_argument("--run", default="build/crossings", help="signoff's output folder")
    parser.add_argument("--log", default="build/crossings.log", help="signoff's printed output")
    parser.add_argument("--command", required=True, help="the command that made the run")
    parser.add_argument("--output", default="doc/crossings.md")
    arguments = parser.parse_args()
    try:
        return write_record(arguments)
    except RecordError as error:
        print(f"crossings_record: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
