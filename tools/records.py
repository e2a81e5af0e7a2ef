"""Shared parts of the records made outside CI from signoff sim runs"""

import os
import subprocess
import sys

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
NETLIST = "extracted whole from its layout (capacitance only)"


class RecordError(Exception):
    pass


def simulate(tag, command, reuse):
    """Run signoff sim unless the runs are reused; its exit status is left to the record's table."""
    if reuse:
        return
    print(f"{tag}: {' '.join(command)}", file=sys.stderr, flush=True)
    subprocess.run(command, cwd=ROOT)


def read_runs(tag, out, bench, run_point, read_run):
    """{point: figures} over every run folder of a bench, each named by run_point and read by read_run."""
    runs = os.path.join(ROOT, out, "spec", bench)
    points = {}
    for name in sorted(os.listdir(runs)):
        if os.path.isdir(os.path.join(runs, name)):
            points[run_point(name)] = read_run(os.path.join(runs, name))
            print(f"{tag}: read {name}", file=sys.stderr)
    return points
