# ============================================================================
# test_tools.py  Tests of the record, stimulus and picture generators and
#                the implant check
# ============================================================================

import os
import struct
import subprocess
import sys
import tempfile
import unittest
import zlib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import cpu_time  # noqa: E402
import linearity_record  # noqa: E402
import plot_layout  # noqa: E402
import sweep_record  # noqa: E402

PLOT_SCRIPT = Path(__file__).resolve().parents[1] / "tools" / "plot_layout.py"
IMPLANT_SCRIPT = Path(__file__).resolve().parents[1] / "tools" / "implant_check.py"
LAYOUT_SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "ring_core.py"
TAP_IMPLANT_FAULT = Path(__file__).resolve().parents[1] / "tests" / "faults" / "layout_tap_implant.patch"


class SweepRecordTest(unittest.TestCase):
    def test_points_are_read_in_order(self):
        text = "noise\npoint 90 300.5 1.2 310\npoint 150 428.5 1.57 491\n"
        self.assertEqual(sweep_record.points(text), [(90, 300.5, 1.2, 310), (150, 428.5, 1.57, 491)])

    def test_ring_without_ten_cycles_has_no_frequency(self):
        self.assertEqual(sweep_record.points("point 136.5 none 0.27 57\n"), [(136.5, None, 0.27, 57)])

    def test_garbled_lines_fail(self):
        for text in ("point 90 300.5 1.2\n", "point a b c d\n", "point 90 nan 1.2 310\n",
                     "point none 300.5 1.2 310\n"):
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


class LinearityRecordTest(unittest.TestCase):
    def write(self, folder, currents):
        Path(folder, "tt").mkdir()
        lines = ["code,i_ua,f_mhz"] + [f"{code},{value},0" for code, value in enumerate(currents)]
        Path(folder, "tt", "linearity.csv").write_text("\n".join(lines) + "\n")

    def test_one_short_unit_gives_its_code_and_size(self):
        # 1 nA a code, with the unit at code 512 half a unit (32 LSB) short
        currents = [20.0 + 0.001 * code - (0.032 if code >= 512 else 0.0) for code in range(1024)]
        figures = linearity_record.linearity(currents)
        lsb = (currents[-1] - currents[0]) / 1023
        self.assertAlmostEqual(figures["lsb_na"], lsb * 1e3)
        self.assertEqual(figures["dnl_min_code"], 512)
        self.assertAlmostEqual(figures["dnl_min"], (0.001 - 0.032) / lsb - 1, places=6)
        # the end-point line splits the 32 LSB between the codes either side
        self.assertIn(figures["inl_code"], (511, 512))
        self.assertAlmostEqual(abs(figures["inl"]), 16.5, delta=0.2)

    def test_ideal_dac_has_no_error(self):
        figures = linearity_record.linearity([10.0 + 0.01 * code for code in range(1024)])
        self.assertAlmostEqual(figures["dnl_min"], 0.0, places=9)
        self.assertAlmostEqual(figures["dnl_max"], 0.0, places=9)
        self.assertAlmostEqual(figures["inl"], 0.0, places=9)

    def test_missing_or_garbled_table_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(FileNotFoundError):
                linearity_record.main(["linearity_record.py", str(Path(folder, "out.md")), folder, "tt"])
            self.write(folder, [1.0] * 1000)
            with self.assertRaises(SystemExit):
                linearity_record.main(["linearity_record.py", str(Path(folder, "out.md")), folder, "tt"])
            Path(folder, "tt", "linearity.csv").write_text("code,i_ua,f_mhz\n0,x,0\n")
            with self.assertRaises(SystemExit):
                linearity_record.main(["linearity_record.py", str(Path(folder, "out.md")), folder, "tt"])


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

    def test_header_names_the_run(self):
        rows = [("lock", "tt", 300.0)]
        self.assertIn("`build/signoff/ilro8` of the CI run of abc1234;", cpu_time.table(rows, "build/signoff/ilro8", "the CI run of abc1234"))
        self.assertIn("`build/signoff/ilro8`; do not", cpu_time.table(rows, "build/signoff/ilro8"))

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

    def test_command_bench_lists_each_ngspice_log(self):
        with tempfile.TemporaryDirectory() as folder:
            run = Path(folder, "spec", "model", "ss")
            run.mkdir(parents=True)
            Path(run, "command.log").write_text("Circuit: not ngspice's own log\n")
            Path(run, "model_dac.log").write_text("Circuit: dac\nTotal elapsed time (seconds) = 7\n")
            Path(run, "model_ring.log").write_text("Circuit: ring\nTotal elapsed time (seconds) = 400\n")
            Path(run, "model_tb.log").write_text("cal_ms = 3.2\n")
            Path(folder, "spec", "flow").mkdir(parents=True)
            Path(folder, "spec", "flow", "tt").mkdir()
            rows = cpu_time.runs(folder)
            self.assertEqual(sorted(rows), [("model", "ss model_dac", 7.0), ("model", "ss model_ring", 400.0)])
            Path(run, "model_ring.log").write_text("Circuit: ring\nstopped\n")
            with self.assertRaises(SystemExit):
                cpu_time.runs(folder)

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


# ----------------------------------------------------------------------------
# Layout picture
# ----------------------------------------------------------------------------
TINY_GDS = """
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
for name in sys.argv[2:]:
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(65, 20)).insert(db.Box(0, 0, 2000, 1000))
    cell.shapes(layout.layer(66, 20)).insert(db.Box(900, -300, 1100, 1300))
    cell.shapes(layout.layer(68, 20)).insert(db.Box(0, 1500, 2000, 1800))
    cell.shapes(layout.layer(68, 5)).insert(db.Text("vss", db.Trans(db.Point(1000, 1650))))
layout.write(sys.argv[1])
"""


def png_chunks(data):
    chunks, position = [], 8
    while position < len(data):
        length, = struct.unpack(">I", data[position:position + 4])
        chunks.append((data[position + 4:position + 8], data[position + 8:position + 8 + length]))
        position += 12 + length
    return chunks


class PngTest(unittest.TestCase):
    def test_few_colours_give_a_palette_image(self):
        pixels = [0xFFFFFFFF, 0xFF0000FF, 0xFF0000FF, 0xFFFFFFFF]
        chunks = dict(png_chunks(plot_layout.png_bytes(2, 2, pixels, "test")))
        self.assertEqual(struct.unpack(">IIBB", chunks[b"IHDR"][:10]), (2, 2, 8, 3))
        self.assertEqual(chunks[b"PLTE"], bytes.fromhex("0000ff ffffff"))
        self.assertEqual(zlib.decompress(chunks[b"IDAT"]), bytes([0, 1, 0, 0, 0, 1]))
        self.assertEqual(chunks[b"tEXt"], b"Comment\x00test")

    def test_many_colours_give_a_true_colour_image(self):
        pixels = [0xFF000000 + number for number in range(300)]
        chunks = dict(png_chunks(plot_layout.png_bytes(300, 1, pixels, "test")))
        self.assertEqual(chunks[b"IHDR"][9], 2)
        self.assertNotIn(b"PLTE", chunks)
        self.assertEqual(zlib.decompress(chunks[b"IDAT"])[:7], bytes([0, 0, 0, 0, 0, 0, 1]))


class KlayoutScript(unittest.TestCase):
    """Base of the tests that run a script under PYTHON_EXE, or this interpreter if it is unset."""

    MODULES = "klayout.db"

    @classmethod
    def setUpClass(cls):
        cls.python = os.environ.get("PYTHON_EXE") or sys.executable
        probe = subprocess.run([cls.python, "-c", f"import {cls.MODULES}"], capture_output=True)
        cls.has_klayout = probe.returncode == 0


class PlotLayoutTest(KlayoutScript):
    """Runs tools/plot_layout.py."""

    MODULES = "klayout.db, klayout.lay"

    # A named interpreter without klayout is a broken setup, not a missing
    # option, so it fails rather than skips.
    def setUp(self):
        if self.has_klayout:
            return
        if os.environ.get("PYTHON_EXE"):
            self.fail(f"PYTHON_EXE ({self.python}) has no klayout module, so the layout picture cannot be checked")
        self.skipTest("the klayout Python module is absent and PYTHON_EXE is not set")

    def write_gds(self, folder, *cells):
        gds = Path(folder, "tiny.gds")
        subprocess.run([self.python, "-c", TINY_GDS, str(gds), *cells], check=True)
        return gds

    def plot(self, *args):
        return subprocess.run([self.python, str(PLOT_SCRIPT), *map(str, args)], capture_output=True, text=True)

    def test_png_is_written(self):
        with tempfile.TemporaryDirectory() as folder:
            gds = self.write_gds(folder, "tiny")
            png = Path(folder, "out", "tiny.png")
            result = self.plot(gds, png, "--width", 200, "--labels")
            self.assertEqual(result.returncode, 0, result.stderr)
            data = png.read_bytes()
        self.assertTrue(data.startswith(b"\x89PNG\r\n\x1a\n"))
        self.assertEqual(struct.unpack(">I", data[16:20])[0], 200)
        self.assertGreater(len(data), 100)

    def test_two_top_cells_need_a_choice(self):
        with tempfile.TemporaryDirectory() as folder:
            gds = self.write_gds(folder, "first", "second")
            png = Path(folder, "tiny.png")
            self.assertNotEqual(self.plot(gds, png).returncode, 0)
            self.assertFalse(png.exists())
            self.assertEqual(self.plot(gds, png, "--cell", "second").returncode, 0)
            self.assertIn(b"cell second", png.read_bytes())


# A ptap of 0.5 um by 2 um, its psdm given in um by the arguments after the
# file name (left bottom right top), or none.
TAP_GDS = """
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("tap")
cell.shapes(layout.layer(65, 44)).insert(db.Box(0, 0, 500, 2000))
if len(sys.argv) > 2:
    cell.shapes(layout.layer(94, 20)).insert(db.DBox(*map(float, sys.argv[2:])).to_itype(layout.dbu))
layout.write(sys.argv[1])
"""


class ImplantCheckTest(KlayoutScript):
    """Runs tools/implant_check.py."""

    # The check gates CI, so an interpreter without klayout fails here too.
    def setUp(self):
        if not self.has_klayout:
            self.fail(f"{self.python} has no klayout module, so the implant check cannot run")

    def run_check(self, gds):
        return subprocess.run([self.python, str(IMPLANT_SCRIPT), str(gds)], capture_output=True, text=True)

    def check(self, folder, *implant):
        gds = Path(folder, "tap.gds")
        subprocess.run([self.python, "-c", TAP_GDS, str(gds), *map(str, implant)], check=True)
        return self.run_check(gds)

    def test_tap_enclosed_by_its_implant_passes(self):
        with tempfile.TemporaryDirectory() as folder:
            result = self.check(folder, -0.125, -0.125, 0.625, 2.125)
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertIn("0 of ", result.stdout)

    def test_tap_past_its_implant_fails_with_the_piece(self):
        with tempfile.TemporaryDirectory() as folder:
            result = self.check(folder, -0.125, -0.125, 0.625, 1.875)
        self.assertEqual(result.returncode, 1)
        self.assertIn("(0.000, 1.875) to (0.500, 2.000)", result.stdout)
        self.assertIn("1 of ", result.stdout)

    def test_tap_without_implant_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(self.check(folder).returncode, 1)

    def test_missing_gds_or_nothing_to_check_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            missing = self.run_check(Path(folder, "none.gds"))
            empty = Path(folder, "empty.gds")
            subprocess.run([self.python, "-c", TINY_GDS.replace("(65, 20)", "(68, 20)"), str(empty), "bare"],
                           check=True)
            bare = self.run_check(empty)
        self.assertNotEqual(missing.returncode, 0)
        self.assertNotEqual(bare.returncode, 0)
        self.assertIn("no diffusion or tap", bare.stderr)

    # The planted fault is applied to a copy of the layout script, whose GDS
    # must then fail at the ten tap-column ends; the copy without it passes.
    def test_ring_core_passes_and_its_planted_tap_implant_fault_fails(self):
        results = {}
        with tempfile.TemporaryDirectory() as folder:
            for planted in (False, True):
                copy = Path(folder, str(planted), "layout", "ring_core.py")
                copy.parent.mkdir(parents=True)
                copy.write_text(LAYOUT_SCRIPT.read_text())
                if planted:
                    subprocess.run(["patch", "-p1", "-s", "-i", str(TAP_IMPLANT_FAULT)],
                                   cwd=copy.parents[1], check=True)
                gds = copy.with_suffix(".gds")
                subprocess.run([self.python, str(copy), str(gds)], check=True, capture_output=True)
                results[planted] = self.run_check(gds)
        self.assertEqual(results[False].returncode, 0, results[False].stdout)
        self.assertEqual(results[True].returncode, 1)
        self.assertIn("ring_core: 10 of ", results[True].stdout)


if __name__ == "__main__":
    unittest.main()
