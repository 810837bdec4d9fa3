# ============================================================================
# test_tools.py  Tests of the record and stimulus generators
# ============================================================================

import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import cpu_time  # noqa: E402
import sweep_record  # noqa: E402


class SweepRecordTest(unittest.TestCase):
    def test_points_are_read_in_order(self):
        text = "noise\npoint 90 300.5 1.2 310\npoint 150 428.5 1.57 491\n"
        self.assertEqual(sweep_record.points(text), [(90, 300.5, 1.2, 310), (150, 428.5, 1.57, 491)])

    def test_garbled_lines_fail(self):
        for text in ("point 90 300.5 1.2\n", "point a b c d\n", "point 90 nan 1.2 310\n"):
            with self.assertRaises(SystemExit):
                sweep_record.points(text)

    def test_log_without_points_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            log = Path(folder, "tt_net.log")
            log.write_text("Error: no such vector\n")
            with self.assertRaises(SystemExit):
                sweep_record.main(["sweep_record.py", str(Path(folder, "out.md")), str(log)])

    def test_missing_log_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(FileNotFoundError):
                sweep_record.main(["sweep_record.py", str(Path(folder, "out.md")), str(Path(folder, "absent.log"))])


class CpuTimeTest(unittest.TestCase):
    LOG = "noise\nsimulated_us = 0.5\nTotal elapsed time (seconds) = 10.0 \nTotal elapsed time (seconds) = 120.0 \n"

    def test_rate_uses_the_last_total(self):
        self.assertAlmostEqual(cpu_time.rate(self.LOG), 240.0)

    def test_rate_is_seconds_over_microseconds(self):
        log = "simulated_us = 2\nTotal elapsed time (seconds) = 100\n"
        self.assertAlmostEqual(cpu_time.rate(log), 50.0)

    def test_missing_or_garbled_times_fail(self):
        for text in ("simulated_us = 0.5\n", "Total elapsed time (seconds) = 10\n",
                     "simulated_us = x\nTotal elapsed time (seconds) = 10\n",
                     "simulated_us = 0\nTotal elapsed time (seconds) = 10\n"):
            with self.assertRaises(SystemExit):
                cpu_time.rate(text)

    def test_table_sums_each_bench_and_sorts_the_largest_first(self):
        rows = [("lock", "tt", 300.0), ("freerun", "tt", 100.0), ("freerun", "ss", 50.0), ("lock", "ss", 10.0)]
        text = cpu_time.table(rows, "build/signoff/ilro8")
        self.assertIn("| lock | 2 | 310 |", text)
        self.assertIn("| freerun | 2 | 150 |", text)
        self.assertLess(text.index("| lock | 2"), text.index("| freerun | 2"))
        self.assertIn("460 CPU seconds", text)

    def test_unfinished_run_fails_unless_allowed(self):
        with tempfile.TemporaryDirectory() as folder:
            for point, text in (("tt", "Total elapsed time (seconds) = 60\n"), ("ss", "no total here\n")):
                Path(folder, "spec", "dac", point).mkdir(parents=True)
                Path(folder, "spec", "dac", point, "run.log").write_text(text)
            with self.assertRaises(SystemExit):
                cpu_time.runs(folder)
            text = cpu_time.table(cpu_time.runs(folder, unfinished=True), folder)
        self.assertIn("| dac | ss | not finished, no total in its log |", text)
        self.assertIn("| dac | 1 | 60 |", text)
        self.assertIn("1 runs did not finish", text)

    def test_fault_runs_are_named_by_their_fault(self):
        with tempfile.TemporaryDirectory() as folder:
            for parts, seconds in ((("spec", "prescaler", "tt"), 40), (("faults", "extra_stage", "run", "spec", "prescaler", "tt"), 30)):
                Path(folder, *parts).mkdir(parents=True)
                Path(folder, *parts, "run.log").write_text(f"Total elapsed time (seconds) = {seconds}\n")
            rows = cpu_time.runs(folder)
        self.assertIn(("prescaler", "tt", 40.0), rows)
        self.assertIn(("extra_stage: prescaler", "tt", 30.0), rows)

    def test_changes_are_appended_and_a_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, "spec", "power", "tt").mkdir(parents=True)
            Path(folder, "spec", "power", "tt", "run.log").write_text("Total elapsed time (seconds) = 12\n")
            Path(folder, "changes.md").write_text("## Bench changes\n\npower before 1.77 mW\n")
            out = Path(folder, "cpu.md")
            cpu_time.main(["cpu_time.py", "table", folder, str(out), "--changes", str(Path(folder, "changes.md"))])
            self.assertTrue(out.read_text().endswith("power before 1.77 mW\n"))
            with self.assertRaises(FileNotFoundError):
                cpu_time.main(["cpu_time.py", "table", folder, str(out), "--changes", str(Path(folder, "absent.md"))])
            with self.assertRaises(SystemExit):
                cpu_time.main(["cpu_time.py", "table", folder, str(out), "--other"])

    def test_table_without_runs_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(SystemExit):
                cpu_time.runs(folder)


if __name__ == "__main__":
    unittest.main()
