"""Tests of the run time summary"""

import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import bench_times  # noqa: E402


def make_run(folder, start, stop, post=None):
    os.makedirs(folder)
    for name, when in (("run.log.cmd", start), ("run.log", stop), ("post.log", post)):
        if when is not None:
            path = os.path.join(folder, name)
            open(path, "w").close()
            os.utime(path, (when, when))


class BenchTimes(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.spec = self.folder.name

    def tearDown(self):
        self.folder.cleanup()

    def test_sums_runs_of_each_bench(self):
        make_run(os.path.join(self.spec, "event", "tt"), 1000, 1040)
        make_run(os.path.join(self.spec, "event", "ss_cold"), 1000, 1060, post=1062)
        make_run(os.path.join(self.spec, "startup", "tt"), 2000, 2150)
        times = bench_times.bench_times(self.spec)
        self.assertEqual(times["event"], (102, 2))
        self.assertEqual(times["startup"], (150, 1))

    def test_command_run_is_timed(self):
        folder = os.path.join(self.spec, "flow", "tt")
        os.makedirs(folder)
        for name, when in (("command.log.cmd", 3000), ("command.log", 3130)):
            path = os.path.join(folder, name)
            open(path, "w").close()
            os.utime(path, (when, when))
        self.assertEqual(bench_times.bench_times(self.spec)["flow"], (130, 1))

    def test_command_run_without_log_fails(self):
        folder = os.path.join(self.spec, "flow", "tt")
        os.makedirs(folder)
        open(os.path.join(folder, "command.log.cmd"), "w").close()
        with self.assertRaises(bench_times.TimeError):
            bench_times.bench_times(self.spec)

    def test_run_without_log_fails(self):
        make_run(os.path.join(self.spec, "event", "tt"), 1000, None)
        with self.assertRaises(bench_times.TimeError):
            bench_times.bench_times(self.spec)

    def test_missing_folder_fails(self):
        with self.assertRaises(bench_times.TimeError):
            bench_times.bench_times(os.path.join(self.spec, "absent"))

    def test_empty_folder_fails(self):
        with self.assertRaises(bench_times.TimeError):
            bench_times.bench_times(self.spec)

    def test_every_configuration_and_fault(self):
        root = os.path.join(self.spec, "signoff")
        make_run(os.path.join(root, "aqc", "spec", "event", "tt"), 1000, 1040)
        make_run(os.path.join(root, "timer", "spec", "timer", "tt"), 2000, 2005)
        make_run(os.path.join(root, "timer", "faults", "mim", "run", "spec", "timer", "tt"), 3000, 3012)
        folders = bench_times.signoff_folders(root)
        self.assertEqual([label for label, _ in folders], ["aqc", "timer", "timer, fault mim"])
        self.assertEqual(bench_times.bench_times(folders[2][1])["timer"], (12, 1))

    def test_configuration_without_spec_fails(self):
        root = os.path.join(self.spec, "signoff")
        os.makedirs(os.path.join(root, "det", "drc"))
        with self.assertRaises(bench_times.TimeError):
            bench_times.signoff_folders(root)


if __name__ == "__main__":
    unittest.main()
