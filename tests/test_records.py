"""Tests of the records' shared run reading"""

import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import records  # noqa: E402


class ReadRuns(unittest.TestCase):
    def test_every_run_folder_by_its_point(self):
        with tempfile.TemporaryDirectory() as out:
            runs = os.path.join(out, "spec", "bench")
            for name in ("tt_width_2e-10", "ff_hot_width_3e-10"):
                os.makedirs(os.path.join(runs, name))
            with open(os.path.join(runs, "table.md"), "w") as handle:
                handle.write("not a run\n")
            with redirect_stderr(io.StringIO()):
                points = records.read_runs("test", out, "bench", lambda name: name.split("_width_")[0],
                                           lambda folder: os.path.basename(folder))
        self.assertEqual(points, {"tt": "tt_width_2e-10", "ff_hot": "ff_hot_width_3e-10"})

    def test_missing_bench_folder_fails(self):
        with tempfile.TemporaryDirectory() as out:
            with self.assertRaises(OSError):
                records.read_runs("test", out, "bench", str, str)

    def test_bad_run_folder_fails(self):
        def run_point(name):
            raise records.RecordError(f"'{name}' is not a run folder")
        with tempfile.TemporaryDirectory() as out:
            os.makedirs(os.path.join(out, "spec", "bench", "garbled"))
            with self.assertRaises(records.RecordError):
                records.read_runs("test", out, "bench", run_point, str)


if __name__ == "__main__":
    unittest.main()
