# ============================================================================
# test_estimates.py  Tests of the phase-noise and no-network generators
# ============================================================================

import math
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import nonet_netlist  # noqa: E402
import nonet_record  # noqa: E402
import phase_noise  # noqa: E402

LOG = """vdd_v = 1.8
celsius = 27
code = 460
vbp_v = 0.5
vbn_v = 0.7
vtrip_v = 0.8
ph1_v = 0.9
cell_current_ua = 100
poly_r_ohm = 9000
"""


class PhaseNoiseTest(unittest.TestCase):
    # 2e-23 A2/Hz on 100 fF for 300 ps while the node ramps by 0.9 V:
    # sigma_t^2 = 2e-23 * 2.7e-29 / (2 * 1e-26 * 0.81) = 3.333e-26 s2
    def test_transition_jitter_known_answer(self):
        jitter = phase_noise.transition_jitter(2e-23, 100e-15, 300e-12, 0.9)
        self.assertAlmostEqual(jitter, math.sqrt(3.3333e-26), delta=0.005e-13)

    # f0 = 400 MHz, period variance 8 * 3.333e-26 s2, 1 MHz offset:
    # 6.4e25 * 2.6667e-25 / 1e12 = 1.7067e-11, -107.68 dBc/Hz
    def test_phase_noise_known_answer(self):
        level = phase_noise.phase_noise_dbc(8 * 3.3333e-26, 1e6, f0=400e6)
        self.assertAlmostEqual(level, -107.68, delta=0.05)

    def test_nonpositive_inputs_fail(self):
        with self.assertRaises(ValueError):
            phase_noise.transition_jitter(0, 100e-15, 300e-12, 0.9)
        with self.assertRaises(ValueError):
            phase_noise.phase_noise_dbc(1e-25, 0)

    def test_white_current_from_node_files(self):
        # 10 pA/rtHz into 1 kohm parallel 100 fF, 30 % of the power from the network
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            grid = [1e3 * 10 ** (step / 4) for step in range(29)]
            impedance = [1 / complex(1e-3, 2 * math.pi * f * 100e-15) for f in grid]
            (folder / "noise.log").write_text(LOG)
            (folder / "noise_node.txt").write_text("".join(
                f"{f} {1e-11 * abs(z)} {f} {math.sqrt(0.3) * 1e-11 * abs(z)}\n" for f, z in zip(grid, impedance)))
            (folder / "noise_poly.txt").write_text("".join(f"{f} {math.sqrt(4 * 1.380649e-23 * 300.15 * 9000)}\n" for f in grid))
            (folder / "impedance.txt").write_text("".join(f"{f} {z.real} {f} {z.imag}\n" for f, z in zip(grid, impedance)))
            result = phase_noise.corner(folder)
            self.assertAlmostEqual(math.sqrt(result["white"]), 1e-11, delta=1e-14)
            self.assertAlmostEqual(result["capacitance"], 100e-15, delta=0.1e-15)
            self.assertAlmostEqual(result["network_share"], 0.3, delta=1e-6)
            self.assertAlmostEqual(result["poly_ratio"], 1.0, delta=1e-6)

    def test_missing_or_garbled_inputs_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            with self.assertRaises(FileNotFoundError):
                phase_noise.corner(folder)
            (folder / "noise.log").write_text(LOG.replace("cell_current_ua = 100\n", ""))
            with self.assertRaises(SystemExit):
                phase_noise.corner(folder)
            (folder / "noise.log").write_text(LOG)
            (folder / "noise_node.txt").write_text("1e3 1e-8 1e3\n1e4 x 1e4 3e-9\n")
            with self.assertRaises(SystemExit):
                phase_noise.corner(folder)


class NonetTest(unittest.TestCase):
    NETLIST = "\n".join(
        [".subckt ring_core ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vbp vbn injp injn vdd vss",
         "X0 ph4 injn vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15",
         "X1 vss vss vss sky130_fd_pr__res_high_po_1p41 l=18.9"]
        + [f"X{2 + k} ph{k} link{k // 2} vss sky130_fd_pr__res_high_po_1p41 l=18.9" for k in range(8)]
        + [f"X{10 + k} ph{(k + 1) % 8 if k % 2 else k} link{4 + k // 2} vss sky130_fd_pr__res_high_po_1p41 l=18.9" for k in range(8)]
        + ["Cw0 link0 vss 1e-15", ".ends ring_core", ""])

    def test_every_half_is_kept_and_tied_to_its_link(self):
        text = nonet_netlist.disconnect(self.NETLIST)
        before, after = self.NETLIST.splitlines(), text.splitlines()
        self.assertEqual([line.split()[0] for line in before if line[:1] == "X"],
                         [line.split()[0] for line in after if line[:1] == "X"])
        halves = [line.split() for line in after if "res_high_po" in line and "vss vss vss" not in line]
        self.assertEqual(len(halves), 16)
        self.assertTrue(all(words[1] == words[2] and words[1].startswith("link") for words in halves))
        self.assertEqual(sum(line.startswith("Rnonet") for line in after), 8)

    def test_wrong_count_of_halves_fails(self):
        with self.assertRaises(SystemExit):
            nonet_netlist.disconnect(self.NETLIST.replace("X2 ph0 link0", "X2 vss vss"))

    def test_stopped_ring_and_figures(self):
        good = "dev_ms_deg2 = 0.5\nworst_step_deg = -1.2\nph_dev_ms_deg2 = 0.3\nph_worst_step_deg = 0.8\ntrimmed_code = 694\nTotal elapsed time (seconds) = 150.0 \n"
        self.assertIsNone(nonet_record.sample(good)["reason"])
        stopped = "Error: measure  trim_a  when(WHEN) : out of interval\nTotal elapsed time (seconds) = 25.0 \n"
        self.assertTrue(nonet_record.sample(stopped)["reason"].startswith("ring stopped"))
        self.assertIn("did not finish", nonet_record.sample("dev_ms_deg2 = 0.5\n")["reason"])

    def test_missing_folder_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(SystemExit):
                nonet_record.runs(Path(folder, "absent"))
            with self.assertRaises(SystemExit):
                nonet_record.runs(folder)


if __name__ == "__main__":
    unittest.main()
