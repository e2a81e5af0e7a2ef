#!/usr/bin/env python3
"""Pixel bench figures from the waveforms that each deck writes."""

import bisect
import math
import os
import sys

PHOTON_LEVEL = 0.5
AVALANCHE_LEVEL = 0.5
RESTORED_V = 0.125
QUENCHED_SHARE = 0.9
COUNT_WINDOW_S = 1.5e-9
AVALANCHE_WINDOW_S = 0.2e-9
AVALANCHE_END = 0.05
CONDUCTING_V = 0.5
REARM_WINDOW_S = 1e-9
AVALANCHE_CURRENT = "@b.xspad.baval[i]"


class WaveError(Exception):
    pass


def flat_name(name):
    """A probe's column once the pixel is a flat extraction: v(xdut.xseq.f) is written v(xdut.xseq_f)."""
    head, _, rest = name.partition("(")
    path = rest.rstrip(")").split(".")
    if not rest.endswith(")") or len(path) < 3:
        return name
    return f"{head}({path[0]}.{'_'.join(path[1:])})"


class Waves:
    def __init__(self, columns):
        self.columns = columns
        self.time = columns["time"]

    def __getitem__(self, name):
        if name in self.columns:
            return self.columns[name]
        flat = flat_name(name)
        if flat in self.columns:
            return self.columns[flat]
        raise WaveError(f"no column {name}")

    def at(self, name, when):
        values = self[name]
        index = bisect.bisect_right(self.time, when)
        if index <= 0:
            return values[0]
        if index >= len(self.time):
            return values[-1]
        t0, t1 = self.time[index - 1], self.time[index]
        v0, v1 = values[index - 1], values[index]
        if t1 == t0:
            return v1
        return v0 + (v1 - v0) * (when - t0) / (t1 - t0)

    def level(self, name):
        """Median of a column, for supplies."""
        values = sorted(self[name])
        return values[len(values) // 2]


def read_waves(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveError(f"cannot read {path}: {error}")
    if len(lines) < 3:
        raise WaveError(f"{path} holds no waveform")
    names = lines[0]
    if names[0] != "time" or len(set(names)) != len(names):
        raise WaveError(f"{path} has no header of unique names")
    columns = {name: [] for name in names}
    previous = -math.inf
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise WaveError(f"{path} line {number}: {len(fields)} fields for {len(names)} names")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveError(f"{path} line {number}: not a number")
        if not all(math.isfinite(value) for value in values):
            raise WaveError(f"{path} line {number}: not finite")
        if values[0] < previous:
            raise WaveError(f"{path} line {number}: time runs backwards")
        previous = values[0]
        for name, value in zip(names, values):
            columns[name].append(value)
    return Waves(columns)


def crossings(time, values, level, rising, start=-math.inf, stop=math.inf):
    """Interpolated times where values cross level in one direction."""
    found = []
    for index in range(1, len(time)):
        if time[index] < start:
            continue
        if time[index - 1] > stop:
            break
        before, after = values[index - 1], values[index]
        if rising and before < level <= after or not rising and before > level >= after:
            when = time[index - 1] + (time[index] - time[index - 1]) * (level - before) / (after - before)
            if start <= when <= stop:
                found.append(when)
    return found


def first_crossing(waves, name, level, rising, start=-math.inf, what=None):
    found = crossings(waves.time, waves[name], level, rising, start)
    if not found:
        edge = "rising" if rising else "falling"
        raise WaveError(f"{what or name}: no {edge} crossing of {level:.4g} after {start * 1e9:.3f} ns")
    return found[0]


def average(time, values, start, stop):
    """Time average of values over [start, stop] by the trapezoid rule."""
    if stop <= start or start < time[0] or stop > time[-1]:
        raise WaveError(f"averaging window {start * 1e9:.3f} to {stop * 1e9:.3f} ns is outside the run")
    points = [(start, None)] + [(t, v) for t, v in zip(time, values) if start < t < stop] + [(stop, None)]
    total = 0.0
    previous_time = start
    previous_value = _interpolate(time, values, start)
    for when, value in points[1:]:
        value = _interpolate(time, values, when) if value is None else value
        total += 0.5 * (value + previous_value) * (when - previous_time)
        previous_time, previous_value = when, value
    return total / (stop - start)


def _interpolate(time, values, when):
    index = bisect.bisect_left(time, when)
    if index < len(time) and time[index] == when:
        return values[index]
    t0, t1 = time[index - 1], time[index]
    return values[index - 1] + (values[index] - values[index - 1]) * (when - t0) / (t1 - t0)


def event_times(waves, start=-math.inf):
    """Edges of the first avalanche after start, in seconds."""
    vdd = waves.level("v(vdd_src)")
    vddh = waves.level("v(vddh_src)")
    avalanche = first_crossing(waves, "v(xspad.held)", AVALANCHE_LEVEL, True, start, "avalanche")
    detect = first_crossing(waves, "v(xdut.det)", vdd / 2, True, avalanche, "DET")
    quenched = first_crossing(waves, "v(anode)", QUENCHED_SHARE * vddh, True, detect, "quenched anode")
    timer_end = first_crossing(waves, "v(xdut.tend)", vdd / 2, True, detect, "TEND")
    restored = first_crossing(waves, "v(anode)", RESTORED_V, False, timer_end, "restored anode")
    return dict(avalanche=avalanche, detect=detect, quenched=quenched, timer_end=timer_end, restored=restored)


def _span(t0, t1, v0, v1, level, above):
    """Part of [t0, t1] where a linear segment lies above (or below) level, or None."""
    inside0 = v0 > level if above else v0 < level
    inside1 = v1 > level if above else v1 < level
    if inside0 and inside1:
        return t0, t1
    if not inside0 and not inside1:
        return None
    cross = t0 + (t1 - t0) * (level - v0) / (v1 - v0)
    return (t0, cross) if inside0 else (cross, t1)


def shoot_through_charge(waves, start, stop):
    """VDDH charge while both switch gates are past their thresholds, in coulombs."""
    vddh = waves.level("v(vddh_src)")
    time = waves.time
    quench_gate, reset_gate, current = waves["v(xdut.qn_h)"], waves["v(xdut.r_h)"], waves["i(vvddh)"]
    charge = 0.0
    for index in range(1, len(time)):
        t0, t1 = time[index - 1], time[index]
        if t1 < start or t0 > stop or t1 == t0:
            continue
        quench_on = _span(t0, t1, quench_gate[index - 1], quench_gate[index], vddh - CONDUCTING_V, False)
        reset_on = _span(t0, t1, reset_gate[index - 1], reset_gate[index], CONDUCTING_V, True)
        if quench_on is None or reset_on is None:
            continue
        begin, end = max(quench_on[0], reset_on[0]), min(quench_on[1], reset_on[1])
        if end > begin:
            middle = (begin + end) / 2
            drawn = -(current[index - 1] + (current[index] - current[index - 1]) * (middle - t0) / (t1 - t0))
            charge += drawn * (end - begin)
    return max(charge, 0.0)


def rearm_lag(waves, times):
    """Anode restored to the reset gate falling below the NMOS threshold, in seconds."""
    reset_on = first_crossing(waves, "v(xdut.r_h)", CONDUCTING_V, True, times["timer_end"], "R_H on")
    reset_off = first_crossing(waves, "v(xdut.r_h)", CONDUCTING_V, False, reset_on, "R_H off")
    return reset_off - times["restored"]


def event(waves):
    times = event_times(waves)
    return {
        "delay_ns": (times["detect"] - times["avalanche"]) * 1e9,
        "quench_ns": (times["quenched"] - times["detect"]) * 1e9,
        "reset_ns": (times["restored"] - times["timer_end"]) * 1e9,
        "dead_ns": (times["restored"] - times["detect"]) * 1e9,
        "shoot_pc": shoot_through_charge(waves, times["detect"], times["restored"] + 1e-9) * 1e12,
        "rearm_lag_ns": rearm_lag(waves, times) * 1e9,
    }


def detection(waves):
    """Avalanche to DET alone, for a run that stops soon after the detector fires."""
    vdd = waves.level("v(vdd_src)")
    avalanche = first_crossing(waves, "v(xspad.held)", AVALANCHE_LEVEL, True, what="avalanche")
    detect = first_crossing(waves, "v(xdut.det)", vdd / 2, True, avalanche, "DET")
    return {"delay_ns": (detect - avalanche) * 1e9}


def dead_time(waves):
    times = event_times(waves)
    return {"dead_ns": (times["restored"] - times["detect"]) * 1e9}


def power(waves, events=10):
    photons = crossings(waves.time, waves["v(photon)"], PHOTON_LEVEL, True)
    if len(photons) < events + 2:
        raise WaveError(f"{len(photons)} photons, {events + 2} needed")
    start, stop = photons[1], photons[events + 1]
    current = [-(a + b) for a, b in zip(waves["i(vvdd)"], waves["i(vvddh)"])]
    return {"supply_ua": average(waves.time, current, start, stop) * 1e6}


def classify_photons(waves):
    """Each photon that starts an avalanche of its own or meets an armed pixel, with its class.

    A photon that arrives while an avalanche is already under way belongs to that avalanche and is
    left out. The classes are "armed" (anode below 125 mV or F set), "reset" (an avalanche in the
    reset before the trip, while R is high) and "other" (an avalanche that needs no count).
    """
    vdd = waves.level("v(vdd_src)")
    time = waves.time
    photons = crossings(time, waves["v(photon)"], PHOTON_LEVEL, True)
    avalanches = crossings(time, waves["v(xspad.held)"], AVALANCHE_LEVEL, True)
    claimed = set()
    found = []
    for photon in photons:
        if waves.at("v(xspad.held)", photon) > AVALANCHE_LEVEL:
            continue
        started = [when for when in avalanches if photon <= when <= photon + AVALANCHE_WINDOW_S]
        if started and started[0] in claimed:
            continue
        if started:
            claimed.add(started[0])
        armed = waves.at("v(anode)", photon) < RESTORED_V or waves.at("v(xdut.xseq.f)", photon) > vdd / 2
        if armed:
            found.append((photon, "armed"))
        elif started and waves.at("v(xdut.r)", photon) > vdd / 2:
            found.append((photon, "reset"))
        elif started:
            found.append((photon, "other"))
    return found


def count_errors(waves):
    """Photons on an armed pixel with no count, and counts that no photon explains."""
    vdd = waves.level("v(vdd_src)")
    time = waves.time
    photons = crossings(time, waves["v(photon)"], PHOTON_LEVEL, True)
    counts = crossings(time, waves["v(out)"], vdd / 2, True)
    reset_ends = crossings(time, waves["v(xdut.r)"], vdd / 2, False)

    # an avalanche in the reset may be counted at once, and at the latest just after R ends
    required, optional = [], []
    for photon, kind in classify_photons(waves):
        if kind == "armed":
            required.append((photon, photon + COUNT_WINDOW_S))
        elif kind == "reset":
            later = [when for when in reset_ends if when > photon]
            if not later:
                raise WaveError(f"photon at {photon * 1e9:.3f} ns met a reset that never ended")
            required.append((photon, later[0] + COUNT_WINDOW_S))
        else:
            optional.append((photon, photon + COUNT_WINDOW_S))

    unused = list(counts)
    missed = 0
    for start, stop in required:
        match = next((when for when in unused if start <= when <= stop), None)
        if match is None:
            missed += 1
        else:
            unused.remove(match)
    for start, stop in optional:
        match = next((when for when in unused if start <= when <= stop), None)
        if match is not None:
            unused.remove(match)
    return {
        "errors": missed + len(unused),
        "missed": missed,
        "unexplained": len(unused),
        "photons": len(photons),
        "counts": len(counts),
    }


def avalanche_charge(waves, photon):
    """Charge through the diode from photon to the end of the avalanche it started, in coulombs."""
    end = first_crossing(waves, "v(xspad.held)", AVALANCHE_END, False, photon, "end of avalanche")
    return integral(waves.time, waves[AVALANCHE_CURRENT], photon, end)


def integral(time, values, start, stop):
    return average(time, values, start, stop) * (stop - start)


def latencies(waves):
    """Worst count latency and charge of avalanches in the reset, and latency just after re-arm."""
    vdd = waves.level("v(vdd_src)")
    counts = crossings(waves.time, waves["v(out)"], vdd / 2, True)
    restorations = crossings(waves.time, waves["v(anode)"], RESTORED_V, False)
    in_reset, rearmed = [], []
    for photon, kind in classify_photons(waves):
        later = [when for when in counts if when >= photon]
        if kind == "reset":
            if not later:
                raise WaveError(f"avalanche in reset at {photon * 1e9:.3f} ns was never counted")
            in_reset.append((later[0] - photon, avalanche_charge(waves, photon)))
        elif kind == "armed" and any(0 <= photon - when <= REARM_WINDOW_S for when in restorations):
            if not later:
                raise WaveError(f"photon at {photon * 1e9:.3f} ns after re-arm was never counted")
            rearmed.append(later[0] - photon)
    if not in_reset:
        raise WaveError("no avalanche in the reset before the trip")
    if not rearmed:
        raise WaveError("no photon within 1 ns of the anode's restoration")
    return {
        "reset_latency_ns": max(latency for latency, _ in in_reset) * 1e9,
        "reset_charge_pc": max(charge for _, charge in in_reset) * 1e12,
        "rearm_latency_ns": max(rearmed) * 1e9,
    }


def sequence(waves):
    figures = count_errors(waves)
    figures.update(latencies(waves))
    return figures


def gate_hold(waves):
    figures = count_errors(waves)
    figures["sense_max_v"] = max(waves["v(xdut.xdet.sense)"])
    return figures


def armed_time(waves, pixel, supply_on, vdd, vddh):
    """Time from supply_on until the pixel is armed for good, in seconds."""
    name = pixel.removeprefix("x")
    anode, flag, reset, quench_gate = (waves[column] for column in (
        f"v({name}_anode)", f"v({pixel}.xseq.f)", f"v({pixel}.r)", f"v({pixel}.qn_h)"))
    armed_since = None
    for index, when in enumerate(waves.time):
        armed = (anode[index] < RESTORED_V and flag[index] > vdd / 2 and reset[index] < vdd / 2
                 and quench_gate[index] > vddh - CONDUCTING_V)
        if armed and armed_since is None:
            armed_since = when
        elif not armed:
            armed_since = None
    if armed_since is None:
        raise WaveError(f"{pixel} is not armed at the end of the run")
    return max(armed_since - supply_on, 0.0)


GATE_PULSE_AFTER_S = 40e-9


def gate_pulse(waves):
    """A short GATE pulse on an armed pixel: its width at the pin, whether the pixel was armed when it
    came, and the count errors over the run (a count with no photon, or a photon left uncounted)."""
    vdd = waves.level("v(vdd_src)")
    rise = first_crossing(waves, "v(gate)", vdd / 2, True, GATE_PULSE_AFTER_S, "GATE pulse")
    fall = first_crossing(waves, "v(gate)", vdd / 2, False, rise, "GATE pulse end")
    armed = waves.at("v(anode)", rise) < RESTORED_V and waves.at("v(xdut.xseq.f)", rise) > vdd / 2
    figures = {"pulse_ns": (fall - rise) * 1e9, "armed": 1.0 if armed else 0.0}
    figures.update(count_errors(waves))
    return figures


def startup(waves):
    """Both supply orders, all three pixels in one run; the slowest pixel sets armed_ns."""
    return startup_runs({"wrong": waves, "right": waves, "late": waves})


def startup_runs(runs):
    """Both supply orders from the runs of the wrong, right and late pixels, each maybe a run of its own."""
    missing = {"wrong", "right", "late"} - set(runs)
    if missing:
        raise WaveError(f"no run of the {', '.join(sorted(missing))} pixel")
    armed, absent = [], []
    for name in ("wrong", "right"):
        waves = runs[name]
        vdd = waves[f"v({name}_vdd_src)"][-1]
        vddh = waves[f"v({name}_vddh_src)"][-1]
        supply = f"v({name}_vdd_src)"
        vdd_on = first_crossing(waves, supply, 0.9 * vdd, True, what=f"{name} VDD")
        vdd_start = first_crossing(waves, supply, 0.02 * vdd, True, what=f"{name} VDD start")
        armed.append(armed_time(waves, f"x{name}", vdd_on, vdd, vddh))
        absent.append(abs(average(waves.time, waves[f"i(v{name}_vddh)"], vdd_start - 50e-9, vdd_start)))
    waves = runs["late"]
    vdd = waves["v(late_vdd_src)"][-1]
    vddh = waves["v(late_vddh_src)"][-1]
    vddh_on = first_crossing(waves, "v(late_vddh_src)", 0.9 * vddh, True, what="late VDDH")
    armed.append(armed_time(waves, "xlate", vddh_on, vdd, vddh))
    return {"armed_ns": max(armed) * 1e9, "vddh_absent_ua": max(absent) * 1e6}


def startup_gated(waves):
    """OUT edges while the supplies ramp under a held GATE, and the time to arm after its release."""
    edges, armed = 0, []
    for name in ("high", "low"):
        vdd = waves[f"v({name}_vdd)"][-1]
        vddh = waves[f"v({name}_vddh_src)"][-1]
        edges += len(crossings(waves.time, waves[f"v({name}_out)"], vdd / 2, True))
        release = first_crossing(waves, f"v({name}_gate)", vdd / 2, False, what=f"{name} GATE release")
        armed.append(armed_time(waves, f"x{name}", release, vdd, vddh))
    return {"out_edges": edges, "armed_ns": max(armed) * 1e9}


def chain_states(waves, vdd):
    """Chain and mask bits that the mask logic should hold, from the levels at its SCLK, SDI, UPDATE
    and RST_N pins: (time, chain, mask, cause) from the first time reset is seen low."""
    level = vdd / 2
    reset = waves["v(rst_n)"]
    events = [(when, "reset") for when in crossings(waves.time, reset, level, False)]
    events += [(when, "clock") for when in crossings(waves.time, waves["v(sclk)"], level, True)]
    states = [(waves.time[0], 0, 0, "reset")] if reset[0] < level else []
    for when, cause in sorted(events):
        if cause == "reset":
            states.append((when, 0, 0, "reset"))
        elif states and waves.at("v(rst_n)", when) > level:
            _, chain, mask, _ = states[-1]
            if waves.at("v(update)", when) > level:
                states.append((when, chain, chain, "update"))
            else:
                states.append((when, int(waves.at("v(sdi)", when) > level), mask, "shift"))
    if not states:
        raise WaveError("the mask logic is never reset")
    return states


def state_at(states, when):
    earlier = [state for state in states if state[0] <= when]
    if not earlier:
        raise WaveError(f"the mask logic's state at {when * 1e9:.3f} ns is unknown")
    return earlier[-1]


def mask(waves):
    """Photons on the pixel while its mask is set and cleared through the synthesised chain logic.

    A photon on an unmasked pixel must find it armed and be counted within 1.5 ns. A photon on a masked
    pixel must find it held quenched and go uncounted. The logic's mask output must agree with the
    chain's script at each photon, and every count needs a photon.
    """
    vdd = waves.level("v(vdd_src)")
    vddh = waves.level("v(vddh_src)")
    states = chain_states(waves, vdd)
    photons = crossings(waves.time, waves["v(photon)"], PHOTON_LEVEL, True)
    unused = crossings(waves.time, waves["v(out)"], vdd / 2, True)

    # each photon against the script's mask
    missed = unheld = mismatches = masked_photons = shifted_photons = 0
    for photon in photons:
        _, chain, masked, _ = state_at(states, photon)
        if (waves.at("v(mask)", photon) > vdd / 2) != bool(masked):
            mismatches += 1
        if masked:
            masked_photons += 1
            unheld += waves.at("v(anode)", photon) < QUENCHED_SHARE * vddh
            continue
        shifted_photons += chain
        armed = waves.at("v(anode)", photon) < RESTORED_V or waves.at("v(xdut.xseq.f)", photon) > vdd / 2
        match = next((when for when in unused if photon <= when <= photon + COUNT_WINDOW_S), None)
        if not armed or match is None:
            missed += 1
        else:
            unused.remove(match)

    # each update that moves the mask: delay to the pixel's gate, time to re-arm, and those in a hold
    gate_delays, rearm_times, hold_updates = [], [], 0
    for (when, _, masked, cause), previous in zip(states[1:], states):
        if cause != "update" or masked == previous[2]:
            continue
        gate_delays.append(first_crossing(waves, "v(gate)", vdd / 2, bool(masked), when, "GATE") - when)
        if masked:
            hold_updates += waves.at("v(out)", when) > vdd / 2
        else:
            rearm_times.append(first_crossing(waves, "v(anode)", RESTORED_V, False, when, "re-armed anode") - when)
    if not (masked_photons and shifted_photons and hold_updates and rearm_times):
        raise WaveError(f"the script lacks a case: {masked_photons} masked photons, {shifted_photons} photons "
                        f"with a 1 shifted in, {hold_updates} masks set in a hold, {len(rearm_times)} cleared")

    return {
        "errors": missed + unheld + mismatches + len(unused),
        "missed": missed,
        "unexplained": len(unused),
        "unheld": unheld,
        "mask_mismatches": mismatches,
        "photons": len(photons),
        "masked_photons": masked_photons,
        "hold_updates": hold_updates,
        "gate_delay_ns": max(gate_delays) * 1e9,
        "rearm_ns": max(rearm_times) * 1e9,
    }


BENCHES = {
    "event": event,
    "detect": detection,
    "hold_long": dead_time,
    "matching": dead_time,
    "power": power,
    "train": count_errors,
    "sequence": sequence,
    "gate_hold": gate_hold,
    "gate_pulse": gate_pulse,
    "startup": startup,
    "startup_gated": startup_gated,
    "mask": mask,
}


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: measure.py {{{','.join(BENCHES)}}} [waves.txt]", file=sys.stderr)
        return 2
    path = argv[2] if len(argv) == 3 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "waves.txt")
    print(f"measuring {argv[1]} from {path}", file=sys.stderr)
    try:
        figures = BENCHES[argv[1]](read_waves(path))
    except WaveError as error:
        print(f"measure.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
