"""Tests of the mask logic bench script"""

import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "tools"))
import logic_bench  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


class ParseLog(unittest.TestCase):
    def test_known_bench_log(self):
        figures = logic_bench.parse_log(read_case("logic_bench.log"), "pixel_ctrl_tb")
        self.assertEqual(figures, {"checks": 80623, "failures": 3})

    def test_known_reset_log(self):
        figures = logic_bench.parse_log(read_case("logic_reset.log"), "pixel_ctrl_reset_tb")
        self.assertEqual(figures, {"samples": 2412, "unknown_outputs": 2, "wrong_values": 1})

    def test_garbled_count_fails(self):
        with self.assertRaises(logic_bench.BenchError):
            logic_bench.parse_log(read_case("logic_garbled.log"), "pixel_ctrl_tb")

    def test_unfinished_log_fails(self):
        text = read_case("logic_bench.log").replace("pixel_ctrl_tb: finished\n", "")
        with self.assertRaises(logic_bench.BenchError):
            logic_bench.parse_log(text, "pixel_ctrl_tb")

    def test_missing_figure_fails(self):
        text = read_case("logic_reset.log").replace("pixel_ctrl_reset_tb: unknown_outputs = 2\n", "")
        with self.assertRaises(logic_bench.BenchError):
            logic_bench.parse_log(text, "pixel_ctrl_reset_tb")

    def test_repeated_figure_fails(self):
        text = read_case("logic_bench.log").replace("pixel_ctrl_tb: failures = 3\n",
                                                     "pixel_ctrl_tb: failures = 3\npixel_ctrl_tb: failures = 0\n")
        with self.assertRaises(logic_bench.BenchError):
            logic_bench.parse_log(text, "pixel_ctrl_tb")

    def test_no_checks_fails(self):
        text = read_case("logic_bench.log").replace("checks = 80623", "checks = 0")
        with self.assertRaises(logic_bench.BenchError):
            logic_bench.parse_log(text, "pixel_ctrl_tb")

    def test_other_bench_log_fails(self):
        with self.assertRaises(logic_bench.BenchError):
            logic_bench.parse_log(read_case("logic_bench.log"), "pixel_ctrl_reset_tb")

    def test_empty_log_fails(self):
        with self.assertRaises(logic_bench.BenchError):
            logic_bench.parse_log("", "pixel_ctrl_tb")


class RunBench(unittest.TestCase):
    """Compile errors and crashes in Icarus fail the bench and print no figure"""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.testbench = logic_bench.TESTBENCH
        logic_bench.TESTBENCH = os.path.join(self.folder.name, "{bench}.sv")

    def tearDown(self):
        logic_bench.TESTBENCH = self.testbench
        self.folder.cleanup()

    def write_bench(self, body):
        path = os.path.join(self.folder.name, "pixel_ctrl_tb.sv")
        with open(path, "w") as handle:
            handle.write(f"module pixel_ctrl_tb;\n    initial begin\n{body}\n    end\nendmodule\n")

    def run_main(self):
        out, err = io.StringIO(), io.StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            status = logic_bench.main(["logic_bench.py", "--folder", self.folder.name])
        return status, out.getvalue()

    def test_known_answer_from_icarus(self):
        self.write_bench('        $display("pixel_ctrl_tb: checks = 12");\n'
                         '        $display("pixel_ctrl_tb: failures = 2");\n'
                         '        $display("pixel_ctrl_tb: finished");\n'
                         '        $finish;')
        figures = logic_bench.run_bench("pixel_ctrl_tb", [], self.folder.name, 1)
        self.assertEqual(figures, {"checks": 12, "failures": 2})

    def test_compile_error_fails(self):
        self.write_bench("        undeclared_task(;")
        self.assertEqual(self.run_main(), (1, ""))

    def test_fatal_fails(self):
        self.write_bench('        $display("pixel_ctrl_tb: checks = 12");\n'
                         '        $display("pixel_ctrl_tb: failures = 0");\n'
                         '        $display("pixel_ctrl_tb: finished");\n'
                         '        $fatal(1, "model out of step");')
        with self.assertRaises(logic_bench.BenchError):
            logic_bench.run_bench("pixel_ctrl_tb", [], self.folder.name, 1)

    def test_missing_netlist_fails(self):
        out, err = io.StringIO(), io.StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            status = logic_bench.main(["logic_bench.py", "--folder", self.folder.name,
                                       "--netlist", os.path.join(self.folder.name, "absent.v")])
        self.assertEqual((status, out.getvalue()), (1, ""))


if __name__ == "__main__":
    unittest.main()
