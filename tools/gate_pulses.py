#!/usr/bin/env python3
"""Short GATE pulses on an armed pixel, swept in width at three corners"""

import argparse
import os
import re
import sys

from records import NETLIST, ROOT, RecordError, read_runs, simulate

sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure  # noqa: E402

CONFIG = "curves/gate_pulses.toml"
BENCH = "gate_pulse"
CORNERS = (("tt", 27), ("ss_cold", 85), ("ff_hot", -20))
# source widths in ps: 50 ps steps outside 0.2 ns to 0.5 ns, 10 ps steps inside
WIDTHS_PS = (150,) + tuple(range(200, 501, 10)) + (550, 600, 650, 700)
FOLDER = re.compile(r"^(?P<corner>[a-z_]+?)_width_(?P<width>[-+.0-9eE]+)$")


def run_point(name):
    """Corner and source width in ps of a run folder named as signoff sim names them."""
    match = FOLDER.match(name)
    if not match:
        raise RecordError(f"'{name}' is not a run folder")
    try:
        width = float(match["width"])
    except ValueError:
        raise RecordError(f"'{name}' has no readable width")
    return match["corner"], round(width * 1e12)


def read_run(folder):
    """Figures of one run, from its waveforms."""
    path = os.path.join(folder, "waves.txt")
    if not os.path.exists(path):
        raise RecordError(f"{folder} holds no waves.txt")
    return measure.gate_pulse(measure.read_waves(path))


def table(points):
    """The record's table from {(corner, width_ps): figures}, one row a width, and the false counts."""
    header = "| source width (ps) | " + " | ".join(f"{corner} {temp} C: pin width (ns), counts with no photon, "
                                                  f"photon counted" for corner, temp in CORNERS) + " |"
    lines = [header, "|---|" + "---|" * len(CORNERS)]
    false_counts = {corner: 0 for corner, _ in CORNERS}
    for width in WIDTHS_PS:
        cells = []
        for corner, _ in CORNERS:
            figures = points.get((corner, width))
            if figures is None:
                raise RecordError(f"no run at {corner}, {width} ps")
            if figures["armed"] != 1.0:
                raise RecordError(f"{corner}, {width} ps: the pixel was not armed when the pulse came")
            photon = "no" if figures["missed"] else "yes"
            false_counts[corner] += int(figures["unexplained"])
            cells.append(f"{figures['pulse_ns']:.3f}, {int(figures['unexplained'])}, {photon}")
        lines.append(f"| {width} | " + " | ".join(cells) + " |")
    return "\n".join(lines), false_counts


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/records/gate_pulses")
    parser.add_argument("-j", "--jobs", type=int, default=4)
    parser.add_argument("--output", default="doc/gate_pulses.md")
    parser.add_argument("--reuse", action="store_true", help="read the runs already in --out")
    args = parser.parse_args()

    widths = ",".join(f"{width}e-12" for width in WIDTHS_PS)
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", ",".join(corner for corner, _ in CORNERS),
               "--at", f"width={widths}", "-j", str(args.jobs), "--out", args.out]
    # signoff sim exits non-zero where a run found a count error; the table records it
    simulate("gate_pulses", command, args.reuse)

    try:
        points = read_runs("gate_pulses", args.out, BENCH, run_point, read_run)
        text, false_counts = table(points)
    except (OSError, RecordError, measure.WaveError) as error:
        print(f"gate_pulses: {error}", file=sys.stderr)
        return 1

    summary = ", ".join(f"{false_counts[corner]} at {corner} {temp} C" for corner, temp in CORNERS)
    made = "python3 tools/gate_pulses.py" + (" --reuse" if args.reuse else "")
    with open(os.path.join(ROOT, args.output), "w") as handle:
        handle.write(f"""# Short GATE pulses

Each run arms the pixel, puts one GATE pulse on it with no photon near, and sends a photon 25 ns
later. A pulse of any width must leave no count, and the photon must be counted. The source has
100 ps edges and drives the GATE pin through a kit sg13g2_buf_1. Its width is taken at its half
level, and the pin's at VDD/2. V_DT is 1.08 V, and the pixel is
{NETLIST}.

The testbench is `benches/gate_pulse.sp` with the corners of `curves/gate_pulses.toml`. The record
was made by `make gate-pulses` (`{made}`), which runs

    {' '.join(command)}

Counts with no photon, summed over the widths: {summary}.

{text}
""")
    print(f"gate_pulses: wrote {args.output}; counts with no photon: {summary}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
