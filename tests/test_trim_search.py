import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path("benches/trim").resolve()))
import search  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path("tests/cases/trim")
LINEAR = [190.0 + 3.75 * code for code in range(32)]


def table(name):
    return search.measure.read_table(CASES / name)


class Drivers(unittest.TestCase):

    def test_code_5_drives_bits_0_and_2(self):
        # Each pin's inverter input is the complement of its bit, so bits 0 and 2 are low at code 5.
        start = search.FIRST + 4 * search.SLOT
        for bit in range(5):
            points = search.bit_points(bit, 1.8)
            level = [volts for time, volts in points if time <= start + search.EDGE + 1e-9][-1]
            self.assertEqual(level, 0.0 if bit in (0, 2) else 1.8, f"bit {bit}")

    def test_every_bit_starts_high_at_code_0(self):
        for bit in range(5):
            self.assertEqual(search.bit_points(bit, 1.62)[0], (0.0, 1.62))

    def test_msb_falls_once_at_code_16(self):
        points = search.bit_points(4, 1.8)
        self.assertEqual(points, [(0.0, 1.8), (search.FIRST + 15 * search.SLOT, 1.8),
                                  (search.FIRST + 15 * search.SLOT + search.EDGE, 0.0)])

    def test_windows_end_each_slot(self):
        spans = search.windows()
        self.assertEqual(len(spans), 32)
        self.assertEqual(spans[0], (search.FIRST - search.WINDOW, search.FIRST))
        self.assertEqual(spans[31], (search.FIRST + 31 * search.SLOT - search.WINDOW, search.FIRST + 31 * search.SLOT))


class Currents(unittest.TestCase):

    def test_staircase_reads_every_level(self):
        currents = search.code_currents(table("codes_linear.txt"), search.windows())
        for code, (read, level) in enumerate(zip(currents, LINEAR)):
            self.assertAlmostEqual(read, level, delta=1e-6, msg=f"code {code}")

    def test_run_cut_short_fails(self):
        with self.assertRaises(MeasureError):
            search.code_currents(table("codes_cut.txt"), search.windows())

    def test_word_in_table_fails(self):
        with self.assertRaises(MeasureError):
            table("codes_garbled.txt")

    def test_missing_column_fails(self):
        columns = table("codes_linear.txt")
        del columns["i(vb0)"]
        with self.assertRaises(MeasureError):
            search.code_currents(columns, search.windows())

    def test_missing_code_fails(self):
        with self.assertRaises(MeasureError):
            search.code_currents(table("codes_linear.txt"), search.windows()[:31])


class Search(unittest.TestCase):

    def test_code_16_at_target(self):
        self.assertEqual(search.nearest(LINEAR), (16, 0.0))

    def test_nearest_above(self):
        code, error = search.nearest([level + 1.5 for level in LINEAR])
        self.assertEqual(code, 16)
        self.assertAlmostEqual(error, 0.6, delta=1e-9)

    def test_nearest_below(self):
        code, error = search.nearest([level - 2.5 for level in LINEAR])
        self.assertEqual(code, 17)
        self.assertAlmostEqual(error, 0.5, delta=1e-9)

    def test_tie_takes_the_lower_code(self):
        code, error = search.nearest([level - 1.875 for level in LINEAR])
        self.assertEqual(code, 16)
        self.assertAlmostEqual(error, 0.75, delta=1e-9)

    def test_out_of_range_reports_the_end_code(self):
        code, error = search.nearest([level * 0.75 for level in LINEAR])
        self.assertEqual(code, 31)
        self.assertAlmostEqual(error, 100 * (250 - 0.75 * LINEAR[31]) / 250, delta=1e-9)

    def test_wrong_count_fails(self):
        with self.assertRaises(MeasureError):
            search.nearest(LINEAR[:31])

    def test_absurd_current_fails(self):
        with self.assertRaises(MeasureError):
            search.nearest(LINEAR[:5] + [14600.0] + LINEAR[6:])
        with self.assertRaises(MeasureError):
            search.nearest(LINEAR[:5] + [float("nan")] + LINEAR[6:])


class Steps(unittest.TestCase):

    def test_linear_steps_are_nominal(self):
        ratios = search.step_ratios(LINEAR)
        self.assertEqual(len(ratios), 31)
        for ratio in ratios:
            self.assertAlmostEqual(ratio, 1.0, delta=1e-9)

    def test_nominal_follows_code_16(self):
        # Steps of 4.5 nA on a part that reads 300 nA at code 16 are the nominal 1.5%.
        ratios = search.step_ratios([228.0 + 4.5 * code for code in range(32)])
        self.assertAlmostEqual(min(ratios), 1.0, delta=1e-9)
        self.assertAlmostEqual(max(ratios), 1.0, delta=1e-9)

    def test_half_step_at_16_and_one_and_a_half_at_8(self):
        currents = search.code_currents(table("codes_uneven.txt"), search.windows())
        ratios = search.step_ratios(currents)
        self.assertAlmostEqual(min(ratios), 0.5, delta=1e-6)
        self.assertEqual(ratios.index(min(ratios)), 15)
        self.assertAlmostEqual(max(ratios), 1.5, delta=1e-6)
        self.assertEqual(ratios.index(max(ratios)), 7)

    def test_same_steps_in_the_other_order(self):
        steps = [3.75] * 31
        steps[7], steps[15] = 1.875, 5.625
        currents = [190.0]
        for step in steps:
            currents.append(currents[-1] + step)
        ratios = search.step_ratios(currents)
        nominal = 0.015 * currents[16]
        self.assertAlmostEqual(min(ratios), 1.875 / nominal, delta=1e-9)
        self.assertAlmostEqual(max(ratios), 5.625 / nominal, delta=1e-9)
        self.assertEqual(ratios.index(min(ratios)), 7)
        self.assertEqual(ratios.index(max(ratios)), 15)

    def test_falling_step_is_negative(self):
        currents = list(LINEAR)
        currents[20] = currents[18]
        self.assertLess(min(search.step_ratios(currents)), 0)


class OperatingPoint(unittest.TestCase):

    def read(self, name):
        return search.operating_point((CASES / name).read_text(), 1.8)

    def test_good_point(self):
        values = self.read("op_good.log")
        self.assertAlmostEqual(values["xcore.pb"], 0.731)
        self.assertNotIn("vb0#branch", values)

    def test_marker_with_a_note_glued_on(self):
        self.assertAlmostEqual(self.read("op_glued.log")["xcore.su"], 0.441)

    def test_false_point_fails(self):
        with self.assertRaises(MeasureError):
            self.read("op_false.log")

    def test_garbled_value_fails(self):
        with self.assertRaises(MeasureError):
            self.read("op_garbled.log")

    def test_missing_end_fails(self):
        with self.assertRaises(MeasureError):
            self.read("op_unclosed.log")

    def test_reference_not_running_fails(self):
        # SU at 0.0735 V, as in the state of a fraction of a nanoamp found at ss_cold
        with self.assertRaisesRegex(MeasureError, "not running"):
            self.read("op_dead.log")

    def test_missing_su_fails(self):
        with self.assertRaisesRegex(MeasureError, "xcore.su"):
            self.read("op_no_su.log")

    def test_su_either_side_of_the_bar(self):
        text = (CASES / "op_good.log").read_text()
        low = text.replace("xcore.su = 4.410000e-01", "xcore.su = 1.900000e-01")
        high = text.replace("xcore.su = 4.410000e-01", "xcore.su = 2.100000e-01")
        self.assertNotEqual(low, text)
        with self.assertRaises(MeasureError):
            search.operating_point(low, 1.8)
        self.assertAlmostEqual(search.operating_point(high, 1.8)["xcore.su"], 0.21)


class TransientStart(unittest.TestCase):

    def test_running_start(self):
        self.assertAlmostEqual(search.transient_start({"i(vb0)": [156.1e-9, 150e-9]}), 156.1)

    def test_zero_current_start_fails(self):
        # Sample 13 at ss_cold: the op ran at 156 nA, the transient started at 79 pA
        with self.assertRaises(MeasureError):
            search.transient_start({"i(vb0)": [7.9e-11, 150e-9]})

    def test_reads_the_first_point_only(self):
        with self.assertRaises(MeasureError):
            search.transient_start({"i(vb0)": [1e-9, 250e-9]})
        self.assertAlmostEqual(search.transient_start({"i(vb0)": [250e-9, 1e-9]}), 250.0)

    def test_either_side_of_the_bar(self):
        with self.assertRaises(MeasureError):
            search.transient_start({"i(vb0)": [24.9e-9]})
        self.assertAlmostEqual(search.transient_start({"i(vb0)": [25.1e-9]}), 25.1)

    def test_missing_column_fails(self):
        with self.assertRaises(MeasureError):
            search.transient_start({"time": [0.0]})
        with self.assertRaises(MeasureError):
            search.transient_start({"i(vb0)": []})


class Attempts(unittest.TestCase):

    def test_four_ways_in_order(self):
        ways = [way for way, options in search.ATTEMPTS]
        self.assertEqual(ways, ["with gmin stepping", "without gmin stepping", "with a guess on PL",
                                "with a guess on PL, without gmin stepping"])
        self.assertEqual(search.ATTEMPTS[0][1], "")
        self.assertIn("gminsteps=0", search.ATTEMPTS[1][1])
        self.assertIn("v(xcore.pl)", search.ATTEMPTS[2][1])
        self.assertNotIn("gminsteps", search.ATTEMPTS[2][1])
        self.assertIn("v(xcore.pl)", search.ATTEMPTS[3][1])
        self.assertIn("gminsteps=0", search.ATTEMPTS[3][1])


if __name__ == "__main__":
    unittest.main()
