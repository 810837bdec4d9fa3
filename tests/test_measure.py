# ============================================================================
# test_measure.py  Known-answer tests of the phase measure
# ============================================================================

import re
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "measure_phase.sp"


def measure(**offsets):
    """Runs the phase case with the given offsets (deg) and returns its printed figures and errors."""
    text = CASE.read_text().replace("../../bench/", f"{ROOT}/bench/")
    for name, value in offsets.items():
        text, count = re.subn(rf"(?m)^\.param {name} = .*$", f".param {name} = {value}", text)
        if count != 1:
            raise KeyError(name)
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder, "case.sp")
        deck.write_text(text)
        done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120, cwd=folder)
    output = done.stdout + done.stderr
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", output)}
    return figures, re.findall(r"(?m)^Error: measure.*$", output)


class PhaseMeasureTest(unittest.TestCase):
    def test_even_phases_give_zero(self):
        figures, errors = measure()
        self.assertEqual(errors, [])
        self.assertLess(figures["dev_ms_deg2"], 1e-4)
        self.assertLess(figures["ph_dev_ms_deg2"], 1e-4)

    def test_two_offsets_in_one_order(self):
        # lo3 late by 3 deg and lo4 by 1 deg: steps 48, 43, 44, so (9 + 4 + 1) / 8
        figures, errors = measure(lo_off3=3, lo_off4=1)
        self.assertEqual(errors, [])
        self.assertAlmostEqual(figures["dev_ms_deg2"], 1.75, places=2)
        self.assertAlmostEqual(figures["worst_step_deg"], 3.0, places=2)
        self.assertLess(figures["ph_dev_ms_deg2"], 1e-4)

    def test_two_offsets_in_the_other_order(self):
        # lo3 late by 1 deg and lo4 by 3 deg: steps 46, 47, 42, the worst now short
        figures, errors = measure(lo_off3=1, lo_off4=3)
        self.assertEqual(errors, [])
        self.assertAlmostEqual(figures["dev_ms_deg2"], 1.75, places=2)
        self.assertAlmostEqual(figures["worst_step_deg"], -3.0, places=2)

    def test_ring_nodes_are_read_apart_from_the_outputs(self):
        figures, errors = measure(ph_off3=-2)
        self.assertEqual(errors, [])
        self.assertAlmostEqual(figures["ph_dev_ms_deg2"], 1.0, places=2)
        self.assertLess(figures["dev_ms_deg2"], 1e-4)

    def test_missing_phase_fails(self):
        text = CASE.read_text()
        self.assertIn("vlo5 lo5 0 pulse", text)
        with tempfile.TemporaryDirectory() as folder:
            deck = Path(folder, "case.sp")
            deck.write_text(text.replace("../../bench/", f"{ROOT}/bench/").replace("vlo5 lo5 0 pulse(0 1.8", "vlo5 lo5 0 pulse(0 0"))
            done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120, cwd=folder)
        self.assertRegex(done.stdout + done.stderr, r"(?m)^Error: measure  edge .*out of interval")


if __name__ == "__main__":
    unittest.main()
