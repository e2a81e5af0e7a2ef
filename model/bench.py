#!/usr/bin/env python3
# Model testbench: block runs, the model, and the whole pixel

import dataclasses
import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "model"), str(ROOT / "benches"), str(ROOT / "tools")]
import aqc  # noqa: E402
import measure  # noqa: E402
import wire_loads  # noqa: E402

DECKS = ROOT / "benches" / "model"
TRAIN_CORNER = "tt"
TRAIN_VDT = 0.401
EVENT_VDT = 1.08
TRIGGER_VDT = (1.08, 0.5, 0.0)
WANTED_DEAD_NS = (20, 50, 100)
RUN_MINUTES = 20
LOG_ERROR = re.compile(r"(?im)^\s*(error|fatal)\b|^\s*\.?meas\w*\s.*\bfailed|simulation\(s\) aborted"
                       r"|interrupted due to error|timestep too small|unable to open|no such (command|vector|subckt)"
                       r"|unknown subckt|is not available")


class RunError(Exception):
    pass


NAME = "model"


def say(text):
    print(f"{NAME}: {text}", file=sys.stderr, flush=True)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise RunError(f"${name} is not set; run this bench through signoff")
    return value


def block_wires():
    """Each wire between the blocks, from the extracted top in this run's netlist: .param name and farads."""
    netlist = Path(environment("SIGNOFF_NETLIST")).read_text()
    schematic = (ROOT / "cells" / "aqc_pixel.sp").read_text()
    cells = {cell for cell, _ in wire_loads.instances(schematic, "aqc_pixel")}
    nets = ["ANODE", "DET", "RLATE", "TEND", "START", "QOFF", "ROFF", "Q", "R", "QN_H", "R_H"]
    try:
        loads = wire_loads.between_blocks(netlist, {cell: netlist for cell in cells}, schematic, nets)
    except wire_loads.LoadError as error:
        raise RunError(f"wire loads from the extracted top: {error}")
    return {f"wire_{net.lower()}": between for net, (_, between) in loads.items()}


WIRES = {}


def deck_text(name, params, decks=DECKS):
    """A deck from benches/model with the run's paths, wire loads and parameters filled in."""
    text = (decks / f"{name}.sp").read_text()
    wanted = set(re.findall(r"\b(wire_\w+)=", " ".join(re.findall(r"(?m)^\.param\b.*$", text))))
    missing = wanted - set(WIRES)
    if missing:
        raise RunError(f"{name}.sp needs {', '.join(sorted(missing))}, which the extracted top does not give")
    params = {**{key: WIRES[key] for key in wanted}, **params}
    for key, value in params.items():
        text, found = re.subn(rf"(?m)^(\.param\b.*\b{key}=)\S+", rf"\g<1>{value:.9g}", text)
        if found != 1:
            raise RunError(f"{name}.sp has no .param {key}")
    places = {"SIGNOFF_HEADER": environment("SIGNOFF_HEADER"), "SIGNOFF_NETLIST": environment("SIGNOFF_NETLIST"),
              "PDK_ROOT": environment("PDK_ROOT"), "ROOT": str(ROOT)}
    return re.sub(r"\$(SIGNOFF_HEADER|SIGNOFF_NETLIST|PDK_ROOT|ROOT)\b", lambda match: places[match[1]], text)


def simulate(folder, name, figures=(), decks=DECKS, **params):
    """Run one deck in ngspice; returns what it printed and the named figures among that."""
    (folder / f"{name}.sp").write_text(deck_text(name, params, decks))
    started = time.monotonic()

    # keep ngspice's two streams apart, because its notes on stderr can land inside a printed line
    with open(folder / f"{name}.log", "w") as log, open(folder / f"{name}.err", "w") as notes:
        try:
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=notes,
                                  timeout=RUN_MINUTES * 60)
        except subprocess.TimeoutExpired:
            raise RunError(f"{name}: ngspice ran over {RUN_MINUTES} minutes")
    text = (folder / f"{name}.log").read_text(errors="replace")
    if done.returncode:
        raise RunError(f"{name}: ngspice exited with {done.returncode}; see {folder / name}.log and .err")
    for suffix in ("log", "err"):
        logged = (folder / f"{name}.{suffix}").read_text(errors="replace")
        trouble = LOG_ERROR.search(logged)
        if trouble:
            line = logged[logged.rfind("\n", 0, trouble.start()) + 1:logged.find("\n", trouble.end())].strip()
            raise RunError(f"{name}: {line}; see {folder / name}.{suffix}")
    values = aqc.read_figures(text, figures)
    shown = ", ".join(f"{key} {value:.4g}" for key, value in values.items())
    say(f"{name}: {shown or 'done'} ({time.monotonic() - started:.1f} s)")
    return text, values


def timer_sweep(folder):
    """Discharge current and sink level against the ramp level, one entry for each V_DT."""
    table = aqc.read_table((folder / "timer_current.txt").read_text(),
                           ["-i(vramp)", "v(vdt)", "v(xdut.ramp)", "v(xdut.sink)"])
    sweep = {}
    for current, vdt, level, sink in zip(*table.values()):
        sweep.setdefault(round(vdt, 6), []).append((level, current, sink))
    result = {}
    for vdt, rows in sweep.items():
        rows.sort()
        result[vdt] = tuple(list(column) for column in zip(*rows))
    return result


def sink_capacitance(text):
    rows = aqc.read_pairs(text, "sink_capacitance", 3)
    levels = {}
    for vdt, level, farads in rows:
        levels.setdefault(round(vdt, 6), []).append((level, farads))
    return {vdt: tuple(list(column) for column in zip(*sorted(points))) for vdt, points in levels.items()}


def build_timer(folder, vdd):
    _, current = simulate(folder, "timer_current", ["trip_v"])
    trip = current["trip_v"]
    charge_log, _ = simulate(folder, "timer_charge", trip=trip)
    ramp_levels, ramp_farads = zip(*sorted(aqc.read_pairs(charge_log, "ramp_capacitance", 2)))
    sweep, sinks = timer_sweep(folder), sink_capacitance(charge_log)

    # size the slow run from the ramp alone, before the trigger delays are known
    untimed = aqc.Timer.from_sweeps(vdd, trip, 0.0, None, sweep, list(ramp_levels), list(ramp_farads), sinks)
    stop = math.ceil((1.3 * untimed.ramp_time(TRIGGER_VDT[-1]) + 60e-9) / 10e-9) * 10e-9
    names = ("fast", "middle", "slow")
    wanted = ["start_ns"] + [f"{kind}_{name}_ns" for name in names for kind in ("hold", "schmitt")]
    _, edges = simulate(folder, "timer_edges", wanted, trip=trip, stop=stop, **dict(zip(names, TRIGGER_VDT)))
    schmitt = aqc.Schmitt(tuple(untimed.slope(vdt) for vdt in TRIGGER_VDT),
                          tuple(edges[f"schmitt_{name}_ns"] * 1e-9 for name in names))
    timer = dataclasses.replace(untimed, start_s=edges["start_ns"] * 1e-9, schmitt=schmitt)
    checks = {name: (vdt, edges[f"hold_{name}_ns"]) for name, vdt in zip(names, TRIGGER_VDT)}
    return timer, checks


def sense_slope(waves, level, start):
    """Slope of SENSE where it first rises through level after start, in V/s."""
    time_axis, sense = waves.time, waves["v(xdut.xdet.sense)"]
    for index in range(1, len(time_axis)):
        if time_axis[index] > start and sense[index - 1] < level <= sense[index]:
            return (sense[index] - sense[index - 1]) / (time_axis[index] - time_axis[index - 1])
    raise RunError("SENSE never rises through its trip in the event")


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    corner = environment("SIGNOFF_CORNER")
    vdd = float(environment("SIGNOFF_VDD"))
    say(f"corner {corner}, VDD {vdd} V, {environment('SIGNOFF_TEMP')} C, in {folder}")
    figures = {}

    # wire loads between the blocks, from the extracted top
    WIRES.update(block_wires())
    say("wire loads: " + ", ".join(f"{key[5:].upper()} {value * 1e15:.1f} fF" for key, value in WIRES.items()))

    # detector, its anode load and the noise at SENSE
    _, det = simulate(folder, "det", ["anode_trip_v", "sense_trip_v", "sense_transfer", "detector_ns"])
    _, anode = simulate(folder, "anode", ["anode_load_ff"], anode_trip=det["anode_trip_v"])
    _, noise = simulate(folder, "noise", ["sense_noise_v"], anode_trip=det["anode_trip_v"])
    detector = aqc.Detector(det["anode_trip_v"], det["detector_ns"] * 1e-9, det["sense_transfer"],
                            anode["anode_load_ff"] * 1e-15)

    # timer, sequencer, shifters and the reset switch
    timer, timer_checks = build_timer(folder, vdd)
    _, seq = simulate(folder, "seq", ["start_ns", "tend_ns", "qoff_ns"])
    _, shifter = simulate(folder, "lshift", ["y_rise_ns", "off_rise_ns"])
    _, switch = simulate(folder, "switch", ["breakdown_ns", "restored_ns"])
    to_reset_gate = seq["tend_ns"] + shifter["off_rise_ns"] + seq["qoff_ns"] + shifter["y_rise_ns"]
    pixel = aqc.Pixel(detector, timer, seq["start_ns"] * 1e-9, (to_reset_gate + switch["restored_ns"]) * 1e-9,
                      (to_reset_gate + switch["breakdown_ns"]) * 1e-9)

    # the whole pixel's event
    simulate(folder, "event", vdt=EVENT_VDT)
    waves = measure.read_waves(folder / "event_waves.txt")
    event = measure.event(waves)
    times = measure.event_times(waves)
    event_slope = sense_slope(waves, det["sense_trip_v"], times["avalanche"])

    # model against transistors
    figures["model_delay_ns"] = pixel.detection_delay() * 1e9
    figures["event_delay_ns"] = event["delay_ns"]
    figures["delay_error_pct"] = aqc.error_pct(figures["model_delay_ns"], event["delay_ns"])
    figures["model_dead_ns"] = pixel.dead_time(EVENT_VDT) * 1e9
    figures["event_dead_ns"] = event["dead_ns"]
    figures["dead_error_pct"] = aqc.error_pct(figures["model_dead_ns"], event["dead_ns"])
    for name, (vdt, hold_ns) in timer_checks.items():
        figures[f"timer_{name}_error_pct"] = aqc.error_pct(timer.hold(vdt) * 1e9, hold_ns)
    figures["model_dead_0v_ns"] = pixel.dead_time(0.0) * 1e9
    for dead_ns in WANTED_DEAD_NS:
        try:
            figures[f"vdt_for_{dead_ns}ns_v"] = pixel.vdt_for_dead_time(dead_ns * 1e-9)
        except aqc.ModelError as error:
            say(f"no V_DT for {dead_ns} ns: {error}")

    # jitter estimate from .noise
    figures["sense_noise_mv"] = noise["sense_noise_v"] * 1e3
    figures["model_sense_slope_v_per_ns"] = pixel.sense_slope() * 1e-9
    figures["event_sense_slope_v_per_ns"] = event_slope * 1e-9
    figures["jitter_ps"] = pixel.jitter(noise["sense_noise_v"]) * 1e12
    say(f"jitter_ps is an estimate: {figures['sense_noise_mv']:.3g} mV rms at SENSE from .noise over SENSE's "
        f"slope at the trip, {figures['model_sense_slope_v_per_ns']:.3g} V/ns")

    # count loss against a short photon train
    if corner == TRAIN_CORNER:
        simulate(folder, "train", vdt=TRAIN_VDT)
        train = measure.read_waves(folder / "train_waves.txt")
        photons = measure.crossings(train.time, train["v(photon)"], measure.PHOTON_LEVEL, True)
        counted = measure.count_errors(train)
        expected = pixel.counts(photons, TRAIN_VDT)
        figures["train_photons"] = len(photons)
        figures["train_errors"] = counted["errors"]
        figures["count_transistors"] = counted["counts"]
        figures["count_model"] = expected
        figures["count_loss_transistors_pct"] = 100 * (1 - counted["counts"] / len(photons))
        figures["count_loss_model_pct"] = 100 * (1 - expected / len(photons))
        rate = (len(photons) - 1) / (photons[-1] - photons[0])
        figures["count_loss_poisson_pct"] = 100 * (1 - pixel.count_rate(rate, TRAIN_VDT) / rate)

    # keep the model's parameters for the records
    (folder / "model.json").write_text(json.dumps({"corner": corner, "temp": float(environment("SIGNOFF_TEMP")),
                                                   "pixel": dataclasses.asdict(pixel), "figures": figures}, indent=1))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RunError, aqc.ModelError, measure.WaveError, OSError) as error:
        say(f"failed: {error}")
        sys.exit(1)
