import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import datasheet  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet"


class Values(unittest.TestCase):
    def test_rows_in_order(self):
        rows = datasheet.read_values(CASES / "values.csv")
        self.assertEqual([where for where, _, _ in rows["branch_current"]], ["ff_hot", "tt", "ss_cold"])
        self.assertEqual(rows["branch_spread"][0][1], 0.01226)

    def test_spread_picks_least_and_greatest_in_any_order(self):
        rows = datasheet.read_values(CASES / "values.csv")
        self.assertEqual(datasheet.spread(rows, "branch_current"), (191.92, 245.85, 336.87))
        self.assertEqual(datasheet.spread(rows, "line_regulation"), (0.35, 0.35, 0.94))

    def test_statistic_row_is_typical(self):
        rows = datasheet.read_values(CASES / "values.csv")
        self.assertEqual(datasheet.spread(rows, "branch_spread"), (0.01226, 0.01226, 0.01226))

    def test_missing_row_fails(self):
        rows = datasheet.read_values(CASES / "values.csv")
        with self.assertRaises(datasheet.DataError):
            datasheet.spread(rows, "model_agreement")

    def test_garbled_value_fails(self):
        with self.assertRaises(datasheet.DataError):
            datasheet.read_values(CASES / "values_garbled.csv")

    def test_missing_file_fails(self):
        with self.assertRaises(datasheet.DataError):
            datasheet.read_values(CASES / "absent.csv")

    def test_sweep_sorted_with_other_conditions(self):
        rows = datasheet.read_values(CASES / "values_sweep.csv")
        points = datasheet.sweep(rows, "branch_current", "temp")
        self.assertEqual([(temp, value) for temp, _, value in points], [(0.0, 224.0), (0.0, 225.0), (70.0, 279.0), (70.0, 280.0)])
        self.assertEqual(dict(points[0][1]), {"vdd": "1.62"})

    def test_sweep_with_a_missing_point_fails(self):
        rows = datasheet.read_values(CASES / "values_sweep_hole.csv")
        with self.assertRaises(datasheet.DataError):
            datasheet.sweep(rows, "branch_current", "temp")

    def test_sweep_without_the_condition_fails(self):
        rows = datasheet.read_values(CASES / "values.csv")
        with self.assertRaises(datasheet.DataError):
            datasheet.sweep(rows, "branch_current", "temp")


class Printed(unittest.TestCase):
    def test_values_in_order_and_signs(self):
        printed = datasheet.read_printed(CASES / "run.log")
        self.assertEqual(printed["error_pct"], [0.1, 0.25])
        self.assertEqual(printed["copy_pct"], [-0.3])
        self.assertAlmostEqual(printed["onoise_total"][0], 1.1592796714e-10)
        self.assertNotIn("TEMP", printed)

    def test_missing_name_fails(self):
        path = CASES / "run.log"
        with self.assertRaises(datasheet.DataError):
            datasheet.one_printed(datasheet.read_printed(path), "density_10hz_pa", path)

    def test_missing_log_fails(self):
        with self.assertRaises(datasheet.DataError):
            datasheet.read_printed(CASES / "absent.log")


class Waveforms(unittest.TestCase):
    def test_two_vectors(self):
        scale, (first, second) = datasheet.read_wrdata(CASES / "wave.txt", 2)
        self.assertEqual(scale, [0.0, 5e-7, 1e-6])
        self.assertEqual(first, [1e-9, 1.5e-9, 2e-9])
        self.assertEqual(second, [2e-9, 2.5e-9, 3e-9])

    def test_wrong_count_fails(self):
        with self.assertRaises(datasheet.DataError):
            datasheet.read_wrdata(CASES / "wave.txt", 3)

    def test_two_scales_fail(self):
        with self.assertRaises(datasheet.DataError):
            datasheet.read_wrdata(CASES / "wave_two_scales.txt", 2)

    def test_cut_line_fails(self):
        with self.assertRaises(datasheet.DataError):
            datasheet.read_wrdata(CASES / "wave_cut.txt", 2)


class Status(unittest.TestCase):
    def test_limit_and_status(self):
        status = datasheet.read_status(CASES / "table.md")
        self.assertEqual(status["Each delivered branch current, into its local diode"], ("at least 160, at most 380", "met"))
        self.assertEqual(status["Local diode gm across 0 to 70 C against its 27 C value"][1], "missed (stretch)")


class Estimates(unittest.TestCase):
    def test_ground_and_noise_tables(self):
        text = datasheet.estimates(CASES / "run", CASES / "sweeps", "a test run")
        rows = text.split("   * - ")
        self.assertTrue(rows[2].startswith("ss_cold\n     - +0.015\n     - -0.02\n     - +58\n     - -41\n     - 0.006"))
        self.assertIn("tt\n     - 132\n     - 116\n     - 20.7\n     - 8.97\n     - 1.17\n     - 0.234", text)

    def test_worst_branch_in_either_order(self):
        path = CASES / "run/spec/ground/tt/run.log"
        printed = datasheet.read_printed(path)
        self.assertEqual(datasheet.pair(printed, "branch_change_pct", path), [0.002, 0.007])
        text = datasheet.estimates(CASES / "run", CASES / "sweeps", "x")
        self.assertIn("tt\n     - +0.015\n     - -0.02\n     - +58\n     - -42\n     - 0.007", text)
        self.assertIn("ff_hot\n     - +0.015\n     - -0.02\n     - +58\n     - -43\n     - 0.008", text)

    def test_idle_power_added_to_the_tt_supply(self):
        text = datasheet.estimates(CASES / "run", CASES / "sweeps", "x")
        self.assertIn("   * - 1.08\n     - 42.6\n     - 43.7\n     - 24.3\n     - 187.8\n", text)

    def test_one_shift_missing_fails(self):
        path = CASES / "run_one_shift/spec/ground/tt/run.log"
        with self.assertRaises(datasheet.DataError):
            datasheet.pair(datasheet.read_printed(path), "plain_change_pct", path)

    def test_missing_corner_fails(self):
        with self.assertRaises(datasheet.DataError):
            datasheet.estimates(CASES / "run_one_shift", CASES / "sweeps", "x")


class Modes(unittest.TestCase):
    RUN = CASES / "modes/run"

    def test_trim_mean_and_range_by_code(self):
        text = datasheet.modes(self.RUN, "a test run")
        self.assertIn("   * - 0\n     - 185.0 (180.0 to 190.0)\n     - 205.0 (200.0 to 210.0)\n     - 245.0 (240.0 to 250.0)\n", text)
        self.assertIn("   * - 31\n     - 309.0 (304.0 to 314.0)\n", text)
        self.assertIn("(2 at ss_cold, 2 at tt, 2 at ff_hot)", text)

    def test_power_down_by_corner_in_any_order(self):
        text = datasheet.modes(self.RUN, "x")
        self.assertIn("   * - ss_cold\n     - 0.083\n     - 0.012\n     - 153.3\n     - 100.0\n", text)
        self.assertIn("   * - ff_hot\n     - 0.229\n     - 0.019\n     - 38.0\n     - 106.3\n", text)

    def test_sequencer_leakage_cold_warm_hot(self):
        text = datasheet.modes(self.RUN, "x")
        self.assertIn("   * - 0.98\n     - 316\n     - 1.53e+03\n", text)

    def test_codes_read_in_order(self):
        currents = datasheet.read_codes(self.RUN / "spec/trim/tt_temp_27_sample_2/codes.txt")
        self.assertEqual((currents[0], currents[31], len(currents)), (210.0, 334.0, 32))

    def test_cut_code_table_fails(self):
        with self.assertRaises(datasheet.DataError):
            datasheet.read_codes(CASES / "modes/run_cut/spec/trim/tt_temp_27_sample_1/codes.txt")

    def test_missing_corner_fails(self):
        with self.assertRaises(datasheet.DataError):
            datasheet.modes(CASES / "modes/run_cut", "x")

    def test_missing_power_down_row_fails(self):
        with self.assertRaises(datasheet.DataError):
            datasheet.modes(CASES / "modes/run_no_pd", "x")


class Disturbances(unittest.TestCase):
    RUN = CASES / "disturbances/run"

    def test_each_corner_in_its_own_row(self):
        text = datasheet.disturbances(self.RUN, "a test run")
        self.assertIn("   * - ss_cold\n     - 0.44\n     - 0.62\n     - 2.2\n     - 210.6\n     - 1412\n", text)
        self.assertIn("   * - ff_hot\n     - 0.31\n     - 0.83\n     - 4.1\n     - 80.3\n     - 1802\n", text)
        self.assertIn("from a test run.", text)

    def test_missing_step_row_fails(self):
        with self.assertRaises(datasheet.DataError):
            datasheet.disturbances(CASES / "disturbances/run_no_step", "x")

    def test_missing_run_supply_fails(self):
        with self.assertRaises(datasheet.DataError):
            datasheet.disturbances(CASES / "disturbances/run_no_supply", "x")


class Agreement(unittest.TestCase):
    def test_rows_in_file_order(self):
        points = datasheet.read_agreement(CASES / "model/agreement.txt")
        self.assertEqual(points[0], (1.94, 0, 0, 247.10, 247.00))
        self.assertEqual(points[2], (1.66, 2, 1, 167.66, 167.65))

    def test_other_columns_fail(self):
        with self.assertRaises(datasheet.DataError):
            datasheet.read_agreement(CASES / "model/agreement_old.txt")

    def test_cut_row_fails(self):
        with self.assertRaises(datasheet.DataError):
            datasheet.read_agreement(CASES / "model/agreement_cut.txt")

    def test_missing_table_fails(self):
        with self.assertRaises(datasheet.DataError):
            datasheet.read_agreement(CASES / "model/absent.txt")


class Silicon(unittest.TestCase):
    def test_points_by_temperature_and_supply(self):
        points = datasheet.silicon_sweep(CASES / "silicon_runs")
        self.assertEqual(points, {(0.0, 1.8): 228.4, (70.0, 1.8): 286.1, (27.0, 1.62): 249.7})

    def test_run_without_estimate_fails(self):
        with self.assertRaises(datasheet.DataError):
            datasheet.silicon_sweep(CASES / "silicon_runs_no_estimate")

    def test_deck_without_run_line_fails(self):
        with self.assertRaises(datasheet.DataError):
            datasheet.silicon_sweep(CASES / "silicon_runs_garbled")

    def test_empty_folder_fails(self):
        with self.assertRaises(datasheet.DataError):
            datasheet.silicon_sweep(CASES / "absent_runs")


if __name__ == "__main__":
    unittest.main()
