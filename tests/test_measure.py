# ============================================================================
# test_measure.py  Known-answer tests of the bench measures
# ============================================================================

import re
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "measure_phase.sp"


def simulate(text):
    """Runs a deck in a folder of its own and returns all it printed."""
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder, "case.sp")
        deck.write_text(text)
        done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120, cwd=folder)
    return done.stdout + done.stderr


def run_case(case, params=None, lists=None):
    """Runs a case deck with some .param or set lines replaced, and returns
    its printed figures and every error line."""
    text = (ROOT / "tests" / "cases" / case).read_text().replace("../../bench/", f"{ROOT}/bench/")
    for pattern, values in ((r"\.param {} = .*", params or {}), (r"set {} = .*", lists or {})):
        for name, value in values.items():
            line = pattern.replace(r"\.", ".").replace(" = .*", " = ").format(name)
            text, count = re.subn(rf"(?m)^{pattern.format(name)}$", line + str(value), text)
            if count != 1:
                raise KeyError(name)
    output = simulate(text)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", output)}
    return figures, re.findall(r"(?m)^Error.*$", output)


def measure(**offsets):
    """Runs the phase case with the given offsets (deg)."""
    figures, errors = run_case("measure_phase.sp", params=offsets)
    return figures, [error for error in errors if error.startswith("Error: measure")]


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



def listed(values):
    return "( " + " ".join(str(value) for value in values) + " )"


class CarryMeasureTest(unittest.TestCase):
    BELOW = [1.0e-6 + 0.1e-6*k for k in range(15)]

    def above(self, changes):
        return [below + changes.get(carry, 10e-9) for carry, below in enumerate(self.BELOW, 1)]

    def test_known_steps(self):
        # 10 nA at 10 MHz/uA is 0.1 MHz; carry 4 is 0.3 MHz and carry 9 -0.05 MHz
        figures, errors = run_case("measure_carry.sp")
        self.assertEqual(errors, [])
        self.assertAlmostEqual(figures["step_min_mhz"], -0.05, places=6)
        self.assertAlmostEqual(figures["step_max_mhz"], 0.3, places=6)

    def test_extremes_in_the_other_order(self):
        above = self.above({4: -5e-9, 9: 30e-9})
        figures, errors = run_case("measure_carry.sp", lists={"below": listed(self.BELOW), "above": listed(above)})
        self.assertEqual(errors, [])
        self.assertAlmostEqual(figures["step_min_mhz"], -0.05, places=6)
        self.assertAlmostEqual(figures["step_max_mhz"], 0.3, places=6)

    def test_gain_scales_the_steps(self):
        figures, errors = run_case("measure_carry.sp", lists={"gain": 20})
        self.assertEqual(errors, [])
        self.assertAlmostEqual(figures["step_max_mhz"], 0.6, places=6)
        self.assertAlmostEqual(figures["step_min_mhz"], -0.1, places=6)

    def test_bad_inputs_fail(self):
        for lists in ({"above": listed(self.above({3: -2e-6}))}, {"gain": 0}, {"below": "( )"}):
            figures, errors = run_case("measure_carry.sp", lists=lists)
            self.assertNotEqual(errors, [], lists)
            self.assertNotIn("step_max_mhz", figures, lists)


class SettleMeasureTest(unittest.TestCase):
    SAMPLES = [100, 80, 65, 57, 53, 51.5, 50.5, 50.2, 49.9, 50.1, 50.0, 49.9]

    def test_known_settling(self):
        # settled from sample 5: 30 ns + 5 x 79.3 ns - 69.65 ns
        figures, errors = run_case("measure_settle.sp")
        self.assertEqual(errors, [])
        self.assertAlmostEqual(figures["final_deg"], 49.975, places=4)
        self.assertAlmostEqual(figures["spread_deg"], 0.125, places=4)
        self.assertAlmostEqual(figures["settle_us"], 0.35685, places=5)

    def test_settling_from_below(self):
        samples = [100 - value for value in self.SAMPLES]
        figures, errors = run_case("measure_settle.sp", lists={"phases": listed(samples)})
        self.assertEqual(errors, [])
        self.assertAlmostEqual(figures["settle_us"], 0.35685, places=5)
        self.assertAlmostEqual(figures["final_deg"], 50.025, places=4)

    def test_a_whole_turn_is_no_error(self):
        samples = list(self.SAMPLES)
        samples[6] += 360
        figures, errors = run_case("measure_settle.sp", lists={"phases": listed(samples)})
        self.assertEqual(errors, [])
        self.assertAlmostEqual(figures["settle_us"], 0.35685, places=5)

    def test_late_excursion_moves_the_time(self):
        samples = list(self.SAMPLES)
        samples[7] = 47.0
        figures, errors = run_case("measure_settle.sp", lists={"phases": listed(samples)})
        self.assertEqual(errors, [])
        self.assertAlmostEqual(figures["settle_us"], (30e-9 + 8*79.3e-9 - 69.65e-9)*1e6, places=5)

    def test_unsettled_end_reports_99(self):
        for index in (10, 11):
            samples = list(self.SAMPLES)
            samples[index] = 53
            figures, errors = run_case("measure_settle.sp", lists={"phases": listed(samples)})
            self.assertEqual(errors, [])
            self.assertEqual(figures["settle_us"], 99)

    def test_short_sample_list_fails(self):
        figures, errors = run_case("measure_settle.sp", lists={"last": 20})
        self.assertNotEqual(errors, [])
        self.assertNotIn("settle_us", figures)


class TrimMeasureTest(unittest.TestCase):
    def test_known_code(self):
        # 350 + 0.1 x code MHz reaches 403.52 MHz at code 535.2
        figures, errors = run_case("measure_trim.sp")
        self.assertEqual([error for error in errors if "measure" in error], [])
        self.assertEqual(figures["code_trim"], 535)
        self.assertAlmostEqual(figures["slope"], 0.1, places=3)

    def test_double_gain_halves_the_distance(self):
        figures, errors = run_case("measure_trim.sp", params={"gain": 0.2})
        self.assertEqual(figures["code_trim"], 268)
        self.assertAlmostEqual(figures["slope"], 0.2, places=3)

    def test_high_base_moves_the_code_down(self):
        figures, errors = run_case("measure_trim.sp", params={"base": 420})
        self.assertEqual(figures["code_trim"], 0)
        figures, errors = run_case("measure_trim.sp", params={"base": 380})
        self.assertEqual(figures["code_trim"], 235)

    def test_dead_oscillator_fails(self):
        figures, errors = run_case("measure_trim.sp", params={"base": 1, "gain": 0})
        self.assertIn("Error: trim run at code 512 has no 21 lo0 rises after 3E-08 s", errors)
        self.assertNotIn("code_trim", figures)

    def test_slow_second_run_fails(self):
        # 406.4 MHz at code 512 sends the second run to code 488, where 166 MHz
        # leaves fewer than 21 rises in the window
        figures, errors = run_case("measure_trim.sp", params={"base": -4713.6, "gain": 10})
        self.assertIn("Error: trim run at code 488 has no 21 lo0 rises after 3E-08 s", errors)
        self.assertNotIn("code_trim", figures)


class MeasResolutionTest(unittest.TestCase):
    def test_edge_times_keep_seven_digits(self):
        # meas rounds a time to seven significant digits, so 0.1 ps before 1 us
        # and 1 ps after it
        text = (ROOT / "tests" / "cases" / "meas_resolution.sp").read_text()
        self.assertEqual(text.count("1.2345679412e-06"), 2)
        for tcross, step in ((0.2345679412e-6, 100), (1.2345679412e-6, 1000)):
            errors = []
            for shift in range(4):
                moved = f"{tcross + shift * 0.3 * step * 1e-15:.10e}"
                output = simulate(text.replace("1.2345679412e-06", moved))
                self.assertNotRegex(output, r"(?m)^Error")
                errors.append(float(re.search(r"(?m)^error_fs = (\S+)$", output).group(1)))
            self.assertLessEqual(max(abs(error) for error in errors), step / 2 + 1)
            self.assertGreater(max(errors) - min(errors), step / 2)


class LockErrorMeasureTest(unittest.TestCase):
    def test_known_error_both_signs(self):
        # 10 ppm is 0.1152 deg of drift per reference period, 1.843 over sixteen.
        # meas gives an edge to 1 ps (0.15 deg) past 1 us (MeasResolutionTest),
        # so the drift is held to 0.1 deg.
        for ppm in (10, -10):
            figures, errors = run_case("measure_lock_error.sp", params={"ppm": ppm})
            self.assertEqual(errors, [])
            self.assertAlmostEqual(figures["lock_err_ppm"], 10, delta=0.05)
            self.assertAlmostEqual(figures["phase_drift_deg"], 1.843, delta=0.1)

    def test_sawtooth_of_a_locked_ring_reads_no_error(self):
        # an 18 deg jump at every reference edge biases a plain fit by about 12 ppm
        figures, errors = run_case("measure_lock_error.sp", params={"ppm": 0, "ramp": 0.05})
        self.assertEqual(errors, [])
        self.assertLess(figures["lock_err_ppm"], 0.1)
        self.assertLess(figures["phase_drift_deg"], 0.1)
        figures, errors = run_case("measure_lock_error.sp", params={"ppm": 10, "ramp": 0.05})
        self.assertAlmostEqual(figures["lock_err_ppm"], 10, delta=0.05)

    def test_scatter_of_a_locked_ring(self):
        # the case's 0.30 deg rms per period fits to a slope of 1.52 ppm, and its
        # largest distance from the first period is 0.95 deg
        figures, errors = run_case("measure_lock_error.sp", params={"ppm": 0, "spread": 1})
        self.assertEqual(errors, [])
        self.assertAlmostEqual(figures["lock_err_ppm"], 1.52, delta=0.1)
        self.assertAlmostEqual(figures["phase_drift_deg"], 0.95, delta=0.1)

    def test_missing_rise_fails(self):
        # lo0 stops 0.5 us into the window and starts again a few cycles later
        figures, errors = run_case("measure_lock_error.sp", params={"tdead": "0.52u"})
        self.assertTrue(any("missing" in error for error in errors))
        self.assertNotIn("lock_err_ppm", figures)

    def test_window_past_the_run_fails(self):
        figures, errors = run_case("measure_lock_error.sp", lists={"periods": 18})
        self.assertTrue(any("missing" in error for error in errors))
        self.assertNotIn("lock_err_ppm", figures)

    def test_drift_sample_past_the_run_fails(self):
        # the fit ends inside the run, but the last drift sample needs one
        # reference period more
        figures, errors = run_case("measure_lock_error.sp", lists={"periods": 17})
        self.assertTrue(any("drift sample" in error for error in errors))
        self.assertNotIn("phase_drift_deg", figures)


def lock_range(**params):
    """Runs the lock range case with the control section of the bench."""
    deck = (ROOT / "bench" / "lock_range.sp").read_text()
    control = deck[deck.index(".control"):deck.index(".endc") + len(".endc")]
    control = control.replace(".include trim.inc", f".include {ROOT}/bench/trim.inc")
    text = (ROOT / "tests" / "cases" / "measure_lock_range.sp").read_text()
    for name, value in params.items():
        text, count = re.subn(rf"(?m)^\.param {name} += .*$", f".param {name} = {value}", text)
        if count != 1:
            raise KeyError(name)
    text = text.replace("\n.end\n", f"\n{control}\n\n.end\n")
    output = simulate(text)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(lock_\w+) = (\S+)$", output)}
    return figures, output


def slip_edge(frequency, share):
    """Edge in MHz of a probe at frequency that corrects share of its drift."""
    drift = -11520*(1 - 403.52/frequency)
    hold = -share*drift
    return abs(403.52*hold/(11520 - hold))


class LockRangeMeasureTest(unittest.TestCase):
    # The trim puts code 535 at 403.5 MHz, and the probes at codes 555 and
    # 515 run at 405.5 and 401.5 MHz plus the skew.
    def test_held_offsets(self):
        figures, output = lock_range()
        self.assertNotIn("failed", output)
        self.assertAlmostEqual(figures["lock_up_mhz"], 1.98, delta=0.005)
        self.assertAlmostEqual(figures["lock_down_mhz"], 2.02, delta=0.005)
        self.assertAlmostEqual(figures["lock_range_mhz"], 1.98, delta=0.005)

    def test_skew_moves_the_edges_apart_in_both_orders(self):
        figures, output = lock_range(skew=0.5)
        self.assertAlmostEqual(figures["lock_up_mhz"], 2.48, delta=0.015)
        self.assertAlmostEqual(figures["lock_down_mhz"], 1.52, delta=0.015)
        self.assertAlmostEqual(figures["lock_range_mhz"], 1.52, delta=0.015)
        figures, output = lock_range(skew=-0.5)
        self.assertAlmostEqual(figures["lock_up_mhz"], 1.48, delta=0.015)
        self.assertAlmostEqual(figures["lock_down_mhz"], 2.52, delta=0.015)
        self.assertAlmostEqual(figures["lock_range_mhz"], 1.48, delta=0.015)

    def test_slip_reads_the_correction(self):
        figures, output = lock_range(share=0.35)
        self.assertNotIn("failed", output)
        self.assertNotIn("locked within", output)
        self.assertAlmostEqual(figures["lock_up_mhz"], slip_edge(405.5, 0.35), delta=0.01)
        self.assertAlmostEqual(figures["lock_down_mhz"], slip_edge(401.5, 0.35), delta=0.01)
        self.assertAlmostEqual(figures["lock_range_mhz"], slip_edge(405.5, 0.35), delta=0.01)

    def test_start_up_before_the_window_is_ignored(self):
        # 5 MHz fast at the start would read 1.2 MHz fast from 45 ns
        figures, output = lock_range(kick=5, tau="30n")
        self.assertNotIn("failed", output)
        self.assertAlmostEqual(figures["lock_up_mhz"], 1.98, delta=0.005)
        self.assertAlmostEqual(figures["lock_down_mhz"], 2.02, delta=0.005)

    def test_unsettled_drift_fails(self):
        figures, output = lock_range(kick=5, tau="150n")
        self.assertIn("ring not settled", output)
        self.assertIn("lock range measure failed", output)
        self.assertEqual(figures["lock_range_mhz"], 0)

    def test_missing_edge_fails(self):
        figures, output = lock_range(stop="1u")
        self.assertIn("lock range measure failed", output)
        self.assertEqual(figures["lock_range_mhz"], 0)


if __name__ == "__main__":
    unittest.main()
