# aqc pixel model

import bisect
import math
import re
from dataclasses import dataclass, field

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ModelError(ValueError):
    pass


def _finite(name, value):
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{name} is not a finite number: {value!r}")
    return float(value)


def _positive(name, value):
    if _finite(name, value) <= 0:
        raise ModelError(f"{name} must be positive: {value!r}")
    return float(value)


def _interpolate(x, xs, ys):
    """Linear interpolation on ascending xs, held at the ends."""
    if x <= xs[0]:
        return ys[0]
    if x >= xs[-1]:
        return ys[-1]
    index = bisect.bisect_right(xs, x)
    x0, x1 = xs[index - 1], xs[index]
    return ys[index - 1] + (ys[index] - ys[index - 1]) * (x - x0) / (x1 - x0)


def _ascending(name, values):
    if len(values) < 2 or any(b <= a for a, b in zip(values, values[1:])):
        raise ModelError(f"{name} must hold two or more ascending values")


# inputs from the block testbenches

def read_figures(text, names):
    """The last value printed as 'name = number' for each name; every name must be there."""
    figures = {}
    for name in names:
        found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if not found:
            raise ModelError(f"no figure {name}")
        try:
            figures[name] = _finite(name, float(found[-1]))
        except ValueError:
            raise ModelError(f"figure {name} is not a number: {found[-1]!r}")
    return figures


def read_pairs(text, label, count):
    """Rows of numbers echoed after label, each with count values."""
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != label:
            continue
        if len(fields) != count + 1 or not all(re.fullmatch(NUMBER, value) for value in fields[1:]):
            raise ModelError(f"garbled {label} line: {line.strip()!r}")
        rows.append(tuple(_finite(label, float(value)) for value in fields[1:]))
    if not rows:
        raise ModelError(f"no {label} lines")
    return rows


def read_table(text, columns):
    """Columns of a wrdata table by their header names."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 2:
        raise ModelError("the table holds no rows")
    header = lines[0]
    missing = [name for name in columns if name not in header]
    if missing:
        raise ModelError(f"the table has no column {missing[0]}")
    table = {name: [] for name in columns}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise ModelError(f"table line {number}: {len(fields)} fields for {len(header)} names")
        for name in columns:
            try:
                table[name].append(_finite(name, float(fields[header.index(name)])))
            except ValueError:
                raise ModelError(f"table line {number}: {name} is not a number")
    return table


# anode and detector

@dataclass(frozen=True)
class Spad:
    """The bench SPAD: series resistance, junction and anode wiring, excess bias, avalanche edge."""
    series_ohm: float = 500.0
    junction_f: float = 0.25e-12
    wiring_f: float = 0.1e-12
    excess_v: float = 2.5
    edge_s: float = 20e-12
    latch_a: float = 100e-6

    def holding_anode_v(self):
        """Anode level below which a new avalanche holds itself."""
        return self.excess_v - self.latch_a * self.series_ohm


@dataclass(frozen=True)
class Detector:
    """The detector's trip and delay, and the front end's own load on the anode.

    SENSE lags the anode through the clamp, so sense_transfer is SENSE's slope at its trip over the
    anode's slope at its trip, both on the detector's own avalanche edge.
    """
    anode_trip_v: float
    delay_s: float
    sense_transfer: float
    anode_load_f: float

    def __post_init__(self):
        _positive("anode trip", self.anode_trip_v)
        _positive("detector delay", self.delay_s)
        _positive("SENSE transfer", self.sense_transfer)
        _positive("anode load", self.anode_load_f)


# dead-time timer

def swing_current(levels, currents, bottom, top):
    """Current that discharges the ramp from top to bottom in the same time as I(V) does."""
    _ascending("ramp levels", levels)
    if not levels[0] <= bottom < top <= levels[-1]:
        raise ModelError(f"the swing {bottom:.3f} V to {top:.3f} V is outside the sweep")
    if any(current <= 0 for current in currents):
        raise ModelError("the discharge current must be positive over the sweep")
    points = [bottom] + [level for level in levels if bottom < level < top] + [top]
    inverse = [1 / _interpolate(level, levels, currents) for level in points]
    seconds_per_farad = sum((b - a) * (ia + ib) / 2 for a, b, ia, ib in zip(points, points[1:], inverse, inverse[1:]))
    return (top - bottom) / seconds_per_farad


def charge(levels, capacitances, bottom, top):
    """Integral of C(V) from bottom to top."""
    _ascending("capacitance levels", levels)
    points = [bottom] + [level for level in levels if bottom < level < top] + [top]
    values = [_interpolate(level, levels, capacitances) for level in points]
    return sum((b - a) * (ca + cb) / 2 for a, b, ca, cb in zip(points, points[1:], values, values[1:]))


@dataclass(frozen=True)
class Schmitt:
    """Trigger delay from the ramp at its static trip to TEND, against the ramp's slope there.

    A slow ramp lingers at the trigger's fold, so between two measured ramps the delay is
    gate + fold * slope^(-1/3), with the two constants set by those ramps.
    """
    slopes: tuple
    delays_s: tuple

    def __post_init__(self):
        if len(self.slopes) < 2 or len(self.slopes) != len(self.delays_s):
            raise ModelError("the trigger needs two or more ramps, each with its delay")
        for slope, delay in zip(self.slopes, self.delays_s):
            _positive("ramp slope", slope)
            _finite("trigger delay", delay)
        if any(b >= a for a, b in zip(self.slopes, self.slopes[1:])):
            raise ModelError("the ramps must be given fastest first")

    def delay(self, slope):
        roots = [value ** (-1 / 3) for value in self.slopes]
        root = _positive("ramp slope", slope) ** (-1 / 3)
        index = min(max(bisect.bisect_right(roots, root), 1), len(roots) - 1)
        fold = (self.delays_s[index] - self.delays_s[index - 1]) / (roots[index] - roots[index - 1])
        return self.delays_s[index - 1] + fold * (root - roots[index - 1])


@dataclass(frozen=True)
class Timer:
    """Hold = start + (C_T * swing - Q_sink) / I_timer(V_DT) + Schmitt delay.

    The starving NMOS's drain (sink) is cleared while START is low, so at START it takes
    Q_sink from the ramp rather than from ground.
    """
    vdd_v: float
    trip_v: float
    ramp_f: float
    start_s: float
    schmitt: Schmitt | None
    vdt_v: tuple
    current_a: tuple
    trip_current_a: tuple
    sink_charge_c: tuple

    def __post_init__(self):
        _positive("ramp capacitance", self.ramp_f)
        _finite("timer start", self.start_s)
        if not 0 < self.trip_v < self.vdd_v:
            raise ModelError(f"the trip {self.trip_v} V is not between 0 and VDD {self.vdd_v} V")
        _ascending("V_DT", self.vdt_v)
        for name in ("current_a", "trip_current_a", "sink_charge_c"):
            if len(getattr(self, name)) != len(self.vdt_v):
                raise ModelError(f"{name} has {len(getattr(self, name))} values for {len(self.vdt_v)} V_DT")
        if any(value <= 0 for value in self.current_a + self.trip_current_a):
            raise ModelError("the timer current must be positive")
        if any(b <= a for a, b in zip(self.current_a, self.current_a[1:])):
            raise ModelError("the timer current must rise with V_DT")

    @classmethod
    def from_sweeps(cls, vdd_v, trip_v, start_s, schmitt, sweep, ramp_levels, ramp_farads, sink_levels):
        """From the current sweep {vdt: (levels, currents, sinks)}, the ramp's C(V) and the sink's C(s) per V_DT."""
        vdts = sorted(sweep)
        currents, trip_currents, charges = [], [], []
        for vdt in vdts:
            levels, amps, sinks = sweep[vdt]
            currents.append(swing_current(levels, amps, trip_v, vdd_v))
            trip_currents.append(_interpolate(trip_v, levels, amps))
            sink_at_trip = _interpolate(trip_v, levels, sinks)
            charges.append(_sink_charge(sink_levels, vdt, sink_at_trip))
        ramp_f = charge(ramp_levels, ramp_farads, trip_v, vdd_v) / (vdd_v - trip_v)
        return cls(vdd_v, trip_v, ramp_f, start_s, schmitt, tuple(vdts), tuple(currents), tuple(trip_currents),
                   tuple(charges))

    def swing_v(self):
        return self.vdd_v - self.trip_v

    def current(self, vdt):
        return math.exp(_interpolate(vdt, self.vdt_v, [math.log(value) for value in self.current_a]))

    def trip_current(self, vdt):
        return math.exp(_interpolate(vdt, self.vdt_v, [math.log(value) for value in self.trip_current_a]))

    def sink_charge(self, vdt):
        return _interpolate(vdt, self.vdt_v, self.sink_charge_c)

    def ramp_time(self, vdt):
        removed = self.ramp_f * self.swing_v() - self.sink_charge(vdt)
        if removed <= 0:
            raise ModelError(f"the sink takes the whole swing at V_DT = {vdt} V")
        return removed / self.current(vdt)

    def slope(self, vdt):
        return self.trip_current(vdt) / self.ramp_f

    def hold(self, vdt):
        if self.schmitt is None:
            raise ModelError("the trigger's delays are not known yet")
        return self.start_s + self.ramp_time(vdt) + self.schmitt.delay(self.slope(vdt))


def _sink_charge(sink_levels, vdt, sink_v):
    """Charge on the sink at sink_v, from C(s) at the nearest swept V_DT on each side."""
    swept = sorted(sink_levels)
    lower = max((value for value in swept if value <= vdt + 1e-9), default=swept[0])
    upper = min((value for value in swept if value >= vdt - 1e-9), default=swept[-1])
    charges = []
    for key in (lower, upper):
        levels, farads = sink_levels[key]
        charges.append(charge(levels, farads, 0.0, sink_v))
    if upper == lower:
        return charges[0]
    return charges[0] + (charges[1] - charges[0]) * (vdt - lower) / (upper - lower)


# whole pixel

@dataclass(frozen=True)
class Pixel:
    """Detection delay, dead time, count rate and jitter of one pixel.

    sequencer_s is DET to START; reset_s is TEND to the anode within 125 mV of ground; tail_s is
    TEND to the anode below the level where a new avalanche holds, after which it is counted.
    """
    detector: Detector
    timer: Timer
    sequencer_s: float
    reset_s: float
    tail_s: float
    spad: Spad = field(default_factory=Spad)

    def __post_init__(self):
        _positive("sequencer delay", self.sequencer_s)
        _positive("reset", self.reset_s)
        _positive("reset tail", self.tail_s)
        if self.tail_s > self.reset_s:
            raise ModelError("the reset tail cannot outlast the reset")

    def anode_tau(self):
        spad = self.spad
        return spad.series_ohm * (spad.junction_f + spad.wiring_f + self.detector.anode_load_f)

    def anode_rise(self):
        """Avalanche edge to the anode at the detector's trip."""
        spad, trip = self.spad, self.detector.anode_trip_v
        if trip >= spad.excess_v:
            raise ModelError("the anode never reaches the detector's trip")
        # the avalanche current follows a first-order edge, which lags its 50% point by edge * (1 - ln 2)
        lag = spad.edge_s * (1 - math.log(2))
        return lag + self.anode_tau() * math.log(spad.excess_v / (spad.excess_v - trip))

    def detection_delay(self):
        return self.anode_rise() + self.detector.delay_s

    def dead_time(self, vdt):
        return self.sequencer_s + self.timer.hold(vdt) + self.reset_s

    def vdt_for_dead_time(self, dead):
        """V_DT that gives a wanted dead time, by bisection on the monotonic model."""
        low, high = self.timer.vdt_v[0], self.timer.vdt_v[-1]
        longest, shortest = self.dead_time(low), self.dead_time(high)
        if not shortest <= _positive("dead time", dead) <= longest:
            raise ModelError(f"{dead * 1e9:.1f} ns is outside {shortest * 1e9:.1f} ns to {longest * 1e9:.1f} ns")
        for _ in range(60):
            middle = (low + high) / 2
            if self.dead_time(middle) > dead:
                low = middle
            else:
                high = middle
        return (low + high) / 2

    def counting_dead_time(self, vdt):
        """Photon to the moment when a new avalanche holds and will be counted."""
        return self.detection_delay() + self.sequencer_s + self.timer.hold(vdt) + self.tail_s

    def count_rate(self, photon_rate, vdt):
        """Non-paralysable dead time: counts per second at a mean photon rate."""
        rate = _finite("photon rate", photon_rate)
        if rate < 0:
            raise ModelError("the photon rate cannot be negative")
        return rate / (1 + rate * self.counting_dead_time(vdt))

    def counts(self, photon_times, vdt):
        """Counts of a given photon train at one V_DT."""
        return train_counts(photon_times, self.counting_dead_time(vdt))

    def sense_slope(self):
        """SENSE slope at the trip, from the anode's RC rise through the clamp."""
        spad, detector = self.spad, self.detector
        return detector.sense_transfer * (spad.excess_v - detector.anode_trip_v) / self.anode_tau()

    def jitter(self, sense_noise_v):
        """Estimate: rms noise at SENSE over its slope at the trip."""
        return _positive("SENSE noise", sense_noise_v) / self.sense_slope()


def train_counts(photon_times, dead_s):
    """Non-paralysable counter: each photon at least dead_s after the last counted one is counted."""
    dead = _positive("counting dead time", dead_s)
    counted, last = 0, -math.inf
    for when in sorted(_finite("photon time", value) for value in photon_times):
        if when - last >= dead:
            counted, last = counted + 1, when
    return counted


def error_pct(model, transistors):
    """|model - transistors| / transistors, in percent."""
    reference = _positive("transistors", transistors)
    return abs(_finite("model", model) - reference) / reference * 100


def pixel_from_dict(data):
    """A Pixel from the dictionary that dataclasses.asdict gives."""
    try:
        timer = dict(data["timer"])
        timer["schmitt"] = Schmitt(tuple(timer["schmitt"]["slopes"]), tuple(timer["schmitt"]["delays_s"]))
        for name in ("vdt_v", "current_a", "trip_current_a", "sink_charge_c"):
            timer[name] = tuple(timer[name])
        return Pixel(Detector(**data["detector"]), Timer(**timer), data["sequencer_s"], data["reset_s"],
                     data["tail_s"], Spad(**data["spad"]))
    except (KeyError, TypeError) as error:
        raise ModelError(f"incomplete model parameters: {error}")
