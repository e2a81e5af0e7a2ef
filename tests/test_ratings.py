"""Tests of the gate-voltage measurement"""

import io
import os
import struct
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from unittest import mock

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import ratings  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
DECK = ".param vdd=1.2\n.param vddh=3.3\nXDUT a b vdd vddh 0 pix\n"


def cells():
    with open(os.path.join(CASES, "ratings_cells.spice")) as handle:
        return handle.read()


def write_raw(path, vectors, body=None):
    """A binary raw file as ngspice writes it, from equal-length vectors with time first."""
    names = list(vectors)
    points = len(vectors["time"])
    kinds = ["time"] + ["voltage"] * (len(names) - 1)
    header = ["Title: * test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))]
    if body is None:
        values = [vectors[name][point] for point in range(points) for name in names]
        body = struct.pack(f"<{len(values)}d", *values)
    with open(path, "wb") as handle:
        handle.write(("\n".join(header) + "\nBinary:\n").encode() + body)


def waves(**levels):
    """Four time points; each net is a list of four levels, or one level held."""
    result = {"time": [0.0, 1e-9, 2e-9, 3e-9]}
    for name, level in levels.items():
        result[f"v({name})"] = list(level) if isinstance(level, (list, tuple)) else [level] * 4
    return result


# the swinging input dips to -0.47 V at 2 ns, under XM5's source at VDDH
BASE = dict(a=[0.0, 3.3, -0.47, 3.3], b=[3.3, 0.0, 3.3, 3.3], vdd=1.2, vddh=3.3, out=[0, 0, 0, 0])
BASE.update({"xdut.b_in": [0.0, 0.0, 0.0, 0.0], "xdut.x1.mid": 0.0, "xdut.x1.mid2": 0.0})


class Netlist(unittest.TestCase):
    def test_flattens_with_ngspice_names(self):
        devices = {device.name: device for device in ratings.pixel_devices(cells(), DECK)}
        self.assertEqual(sorted(devices), ["xdut.x1.xm1", "xdut.x1.xm2", "xdut.x1.xm3", "xdut.x1.xm4",
                                           "xdut.xm5", "xdut.xm6"])
        inner = devices["xdut.x1.xm1"]
        self.assertEqual((inner.drain, inner.gate, inner.source, inner.bulk), ("xdut.b_in", "a", "0", "0"))
        self.assertAlmostEqual(devices["xdut.x1.xm2"].length, 0.5e-6)
        self.assertEqual(devices["xdut.x1.xm3"].drain, "xdut.x1.mid")

    def test_refuses_what_it_cannot_read(self):
        with self.assertRaises(ratings.RatingError):
            ratings.pixel_devices(cells(), ".param vdd=1\n")
        with self.assertRaises(ratings.RatingError):
            ratings.pixel_devices(cells().replace("l=0.4u", ""), DECK)
        with self.assertRaises(ratings.RatingError):
            ratings.pixel_devices(cells(), "XDUT a b vdd 0 pix\n")
        with self.assertRaises(ratings.RatingError):
            ratings.number("fast")
        self.assertAlmostEqual(ratings.number("0.45u"), 0.45e-6)
        self.assertAlmostEqual(ratings.number("2meg"), 2e6)


class Voltages(unittest.TestCase):
    def run_on(self, levels):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "ratings.raw")
            write_raw(path, waves(**levels))
            vectors = ratings.read_raw(path)
        devices = ratings.pixel_devices(cells(), DECK)
        maxima = ratings.gate_maxima(devices, vectors)
        return maxima, ratings.rating_figures(devices, maxima, 3.3)

    def test_known_answer(self):
        maxima, (figures, worst, short) = self.run_on(BASE)
        # XM1's gate A is 3.3 V over its source at 1 ns; XM2's is 3.77 V under VDDH at 2 ns
        self.assertAlmostEqual(maxima["xdut.x1.xm1"][0], 3.3)
        self.assertAlmostEqual(maxima["xdut.x1.xm2"][0], 3.77)
        self.assertAlmostEqual(maxima["xdut.x1.xm2"][1], 2e-9)
        self.assertAlmostEqual(figures["hv_gate_max_v"], 3.77)
        self.assertEqual(worst.name, "xdut.x1.xm2")
        # short and full swing: XM1 (NMOS 0.45 um), XM5 (PMOS 0.4 um, gate 0 V under VDDH), XM6 (NMOS at
        # 0.5 um, below the NMOS rating; gate VDD against drain B at 3.3 V gives only 2.1 V, so not counted)
        self.assertEqual(sorted(device.name for device in short), ["xdut.x1.xm1", "xdut.xm5"])
        self.assertEqual(figures["hv_short_full_swing"], 2)

    def test_nmos_rating_is_not_the_pmos_one(self):
        levels = dict(BASE, vdd=[1.2, 3.3, 3.3, 1.2])
        _, (figures, _, short) = self.run_on(levels)
        self.assertIn("xdut.xm6", [device.name for device in short])
        self.assertEqual(figures["hv_short_full_swing"], 3)

    def test_below_the_share_is_not_full_swing(self):
        levels = dict(BASE, a=[0.0, 2.9, 0.0, 0.0])
        _, (figures, _, short) = self.run_on(levels)
        self.assertNotIn("xdut.x1.xm1", [device.name for device in short])
        self.assertAlmostEqual(figures["hv_gate_max_v"], 3.3)

    def test_worst_in_either_order(self):
        # the larger swing on the drain side, then on the source side
        for drain, source in ((4.0, 3.5), (3.5, 4.0)):
            levels = dict(BASE, a=0.0, b=[3.3] * 4)
            levels["xdut.b_in"] = [drain] * 4
            devices = [ratings.Device("m", "sg13_hv_nmos", 1e-6, "xdut.b_in", "a", "b", "0")]
            levels["b"] = [source] * 4
            with tempfile.TemporaryDirectory() as folder:
                path = os.path.join(folder, "ratings.raw")
                write_raw(path, waves(**levels))
                maxima = ratings.gate_maxima(devices, ratings.read_raw(path))
            self.assertAlmostEqual(maxima["m"][0], 4.0)

    def test_lv_devices_are_not_hv(self):
        devices = [ratings.Device("thin", "sg13_lv_nmos", 0.13e-6, "a", "b", "0", "0"),
                   ratings.Device("thick", "sg13_hv_nmos", 1e-6, "a", "b", "0", "0")]
        figures, worst, _ = ratings.rating_figures(devices, {"thin": (5.0, 0.0), "thick": (2.0, 0.0)}, 3.3)
        self.assertEqual(worst.name, "thick")
        self.assertAlmostEqual(figures["hv_gate_max_v"], 2.0)

    def test_missing_net_fails(self):
        levels = dict(BASE)
        del levels["xdut.b_in"]
        with self.assertRaises(ratings.RatingError):
            self.run_on(levels)


class RawFile(unittest.TestCase):
    def test_garbled_or_short_files_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "ratings.raw")
            write_raw(path, waves(**BASE), body=b"\0" * 40)
            with self.assertRaises(ratings.RatingError):
                ratings.read_raw(path)
            with open(path, "w") as handle:
                handle.write("Title: * test\nNo. Variables: 2\n")
            with self.assertRaises(ratings.RatingError):
                ratings.read_raw(path)
            with self.assertRaises(ratings.RatingError):
                ratings.read_raw(os.path.join(folder, "absent.raw"))

    def test_out_edges_after_start(self):
        vectors = {"time": [0, 1e-9, 2e-9, 3e-9, 4e-9, 5e-9], "out": [0, 1.2, 0, 0, 1.2, 1.2]}
        self.assertEqual(ratings.out_edges(vectors, 1.2, 0.0), 2)
        self.assertEqual(ratings.out_edges(vectors, 1.2, 2e-9), 1)


class Command(unittest.TestCase):
    def run_main(self, levels):
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "run.sp"), "w") as handle:
                handle.write(DECK)
            with open(os.path.join(folder, "cells.spice"), "w") as handle:
                handle.write(cells())
            write_raw(os.path.join(folder, "ratings.raw"), waves(**levels))
            printed, notes = io.StringIO(), io.StringIO()
            with mock.patch.dict(os.environ, {"SIGNOFF_DIR": folder}), mock.patch.object(ratings, "EVENTS_FROM_S", 0.0), \
                    mock.patch.object(ratings, "EVENTS", 1), redirect_stdout(printed), redirect_stderr(notes):
                status = ratings.main()
        return status, printed.getvalue()

    def test_prints_figures(self):
        status, printed = self.run_main(dict(BASE, out=[0.0, 1.2, 1.2, 1.2]))
        self.assertEqual(status, 0)
        self.assertIn("hv_gate_max_v = 3.77", printed)
        self.assertIn("hv_short_full_swing = 2", printed)

    def test_run_without_the_event_fails(self):
        status, printed = self.run_main(BASE)
        self.assertEqual(status, 1)
        self.assertEqual(printed, "")


if __name__ == "__main__":
    unittest.main()
