#!/usr/bin/env python3
"""Mask logic testbench and reset test in Icarus."""

import argparse
import os
import re
import subprocess
import sys

RTL = ["rtl/pixel_ctrl.sv"]
KIT_VERILOG = ["sg13g2_stdcell.v", "sg13g2_udp.v"]
TESTBENCH = "rtl/tb/{bench}.sv"
CHAIN = "rtl/tb/pixel_chain.sv"
TIMEOUT_S = 300

# each bench, the count that proves it ran, and the figures that it prints
BENCHES = {
    "pixel_ctrl_tb": ("checks", ("checks", "failures")),
    "pixel_ctrl_reset_tb": ("samples", ("samples", "unknown_outputs", "wrong_values")),
}


class BenchError(Exception):
    pass


def parse_log(text, bench):
    """Figures of one bench's log, which must end in its finished line."""
    count, names = BENCHES[bench]
    prefix = f"{bench}: "
    lines = [line.strip() for line in text.splitlines() if line.startswith(prefix)]
    if not lines or lines[-1] != f"{prefix}finished":
        raise BenchError(f"{bench} did not finish")
    figures = {}
    for line in lines:
        match = re.fullmatch(r"(\w+) = (\S+)", line[len(prefix):])
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in figures:
            raise BenchError(f"{bench} printed {name} twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"{bench}: {name} = {value} is not a count")
        figures[name] = int(value)
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{bench} printed no {', '.join(missing)}")
    if figures[count] == 0:
        raise BenchError(f"{bench} checked nothing")
    return figures


def run(command, what):
    print(f"logic_bench: {what}", file=sys.stderr)
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise BenchError(f"{what}: {error}")
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).splitlines()[-20:])
        raise BenchError(f"{what} exited with {result.returncode}\n{tail}")
    return result


def run_bench(bench, sources, folder, seed, flags=()):
    """Compile and run one bench, keep its log in folder, and read its figures from that log."""
    program = os.path.join(folder, f"{bench}.vvp")
    log = os.path.join(folder, f"{bench}.log")
    for path in (program, log):
        if os.path.exists(path):
            os.remove(path)
    run(["iverilog", "-g2012", *flags, "-s", bench, "-o", program, TESTBENCH.format(bench=bench), CHAIN, *sources],
        f"compiling {bench}")
    result = run(["vvp", "-n", program, f"+seed={seed}"], f"running {bench}, seed {seed}")
    with open(log, "w") as handle:
        handle.write(result.stdout)
    try:
        with open(log) as handle:
            text = handle.read()
    except OSError as error:
        raise BenchError(f"{bench}: no log: {error}")
    for line in text.splitlines():
        if "FAIL" in line:
            print(line, file=sys.stderr)
    figures = parse_log(text, bench)
    print(f"logic_bench: {bench}: " + ", ".join(f"{name} {value}" for name, value in figures.items()),
          file=sys.stderr)
    return figures


def sources_for(netlist):
    """The RTL, or a synthesised netlist with the kit's cell models."""
    if netlist is None:
        return RTL, ()
    models = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")
    sources = [netlist] + [os.path.join(models, name) for name in KIT_VERILOG]
    for path in sources:
        if not os.path.isfile(path):
            raise BenchError(f"no file {path}")
    # Icarus cannot read the kit's specify blocks, which hold only zero delays
    return sources, ("-gno-specify",)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--netlist", help="synthesised Verilog to simulate in place of the RTL")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "build/logic/bench"))
    arguments = parser.parse_args(argv[1:])

    try:
        os.makedirs(arguments.folder, exist_ok=True)
        sources, flags = sources_for(arguments.netlist)
        bench = run_bench("pixel_ctrl_tb", sources, arguments.folder, arguments.seed, flags)
        reset = run_bench("pixel_ctrl_reset_tb", sources, arguments.folder, arguments.seed, flags)
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    print(f"failures = {bench['failures'] + reset['wrong_values']}")
    print(f"unknown_outputs = {reset['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
