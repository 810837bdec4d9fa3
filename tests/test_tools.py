# ============================================================================
# test_tools.py  Tests of the record and stimulus generators
# ============================================================================

import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import dac_codes  # noqa: E402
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


class DacCodesTest(unittest.TestCase):
    def test_carry_pairs(self):
        self.assertEqual(dac_codes.CODES[:4], [63, 64, 127, 128])
        self.assertEqual(dac_codes.CODES[-1], 960)
        self.assertEqual(len(dac_codes.CODES), 30)

    def test_levels_below_and_above_a_carry(self):
        below = [dac_codes.level(127, "t", index) for index in range(15)]
        above = [dac_codes.level(128, "t", index) for index in range(15)]
        self.assertEqual(sum(below), 1)
        self.assertEqual(sum(above), 2)
        self.assertEqual([dac_codes.level(127, "b", index) for index in range(6)], [1] * 6)
        self.assertEqual([dac_codes.level(128, "b", index) for index in range(6)], [0] * 6)

    def test_binary_bit_order(self):
        # 37 = 100101, so bit 0 and bit 5 differ from bit 1
        self.assertEqual([dac_codes.level(37, "b", index) for index in range(6)], [1, 0, 1, 0, 0, 1])

    def test_written_file_has_every_bit(self):
        with tempfile.TemporaryDirectory() as folder:
            output = Path(folder, "codes.inc")
            dac_codes.main(["dac_codes.py", str(output)])
            text = output.read_text()
        for index in range(15):
            self.assertIn(f"dac_t{index} 1k", text)
        for index in range(6):
            self.assertIn(f"dac_b{index} 1k", text)


if __name__ == "__main__":
    unittest.main()
