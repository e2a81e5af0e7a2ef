#!/usr/bin/env python3
"""Run time of each testbench, summed over its runs in a signoff spec folder."""

import argparse
import os
import sys


class TimeError(Exception):
    pass


def run_seconds(folder):
    """From the command file written at a run's start to its last log; a deck or a command run."""
    for start_name, log_names in (("run.log.cmd", ("run.log", "post.log")), ("command.log.cmd", ("command.log",))):
        start = os.path.join(folder, start_name)
        if os.path.isfile(start):
            break
    else:
        raise TimeError(f"{folder} has no run.log.cmd or command.log.cmd")
    logs = [os.path.join(folder, name) for name in log_names if os.path.isfile(os.path.join(folder, name))]
    if not logs:
        raise TimeError(f"{folder} has no {log_names[0]}")
    return max(os.path.getmtime(log) for log in logs) - os.path.getmtime(start)


def bench_times(spec_folder):
    """Summed seconds and the number of runs of each bench."""
    if not os.path.isdir(spec_folder):
        raise TimeError(f"no folder {spec_folder}")
    times = {}
    for bench in sorted(os.listdir(spec_folder)):
        bench_folder = os.path.join(spec_folder, bench)
        if not os.path.isdir(bench_folder):
            continue
        runs = [os.path.join(bench_folder, run) for run in sorted(os.listdir(bench_folder))]
        runs = [run for run in runs if os.path.isdir(run)]
        if runs:
            times[bench] = (sum(run_seconds(run) for run in runs), len(runs))
    if not times:
        raise TimeError(f"{spec_folder} holds no runs")
    return times


def signoff_folders(root):
    """Every configuration's spec folder under signoff's build folder, and each fault's: (label, folder)."""
    if not os.path.isdir(root):
        raise TimeError(f"no folder {root}")
    folders = []
    for name in sorted(os.listdir(root)):
        config = os.path.join(root, name)
        if not os.path.isdir(config):
            continue
        spec = os.path.join(config, "spec")
        if not os.path.isdir(spec):
            raise TimeError(f"{config} has no spec folder")
        folders.append((name, spec))
        faults = os.path.join(config, "faults")
        for fault in sorted(os.listdir(faults)) if os.path.isdir(faults) else []:
            spec = os.path.join(faults, fault, "run", "spec")
            if os.path.isdir(spec):
                folders.append((f"{name}, fault {fault}", spec))
    if not folders:
        raise TimeError(f"{root} holds no configuration")
    return folders


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="a spec folder (build/signoff/aqc/spec), or with --all signoff's build folder")
    parser.add_argument("--all", action="store_true", help="every configuration and fault under the folder")
    arguments = parser.parse_args(argv[1:])
    print(f"reading {arguments.folder}", file=sys.stderr)
    try:
        if arguments.all:
            times = {}
            for label, folder in signoff_folders(arguments.folder):
                for bench, value in bench_times(folder).items():
                    times[f"{label}: {bench}"] = value
        else:
            times = bench_times(arguments.folder)
    except TimeError as error:
        print(f"bench_times.py: {error}", file=sys.stderr)
        return 1
    total = sum(seconds for seconds, _ in times.values())
    print("| testbench | runs | summed run time (s) | share |")
    print("|---|---|---|---|")
    for bench, (seconds, runs) in sorted(times.items(), key=lambda item: -item[1][0]):
        print(f"| {bench} | {runs} | {seconds:.0f} | {100 * seconds / total:.0f}% |")
    print(f"| all | {sum(runs for _, runs in times.values())} | {total:.0f} | 100% |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
