import contextlib
import importlib.util
import io
import shutil
import tempfile
import unittest
from pathlib import Path

CASES = Path("tests/cases/flow")

spec = importlib.util.spec_from_file_location("flow_report", "flow/report.py")
report = importlib.util.module_from_spec(spec)
spec.loader.exec_module(report)


def case(name):
    return (CASES / name).read_text()


class Slack(unittest.TestCase):

    def test_slow_listed_first(self):
        setup, hold = report.corner_slacks(case("corners_slow_first.rpt"))
        self.assertAlmostEqual(setup, 1.2150)
        self.assertAlmostEqual(hold, 0.1976)

    def test_fast_listed_first(self):
        setup, hold = report.corner_slacks(case("corners_fast_first.rpt"))
        self.assertAlmostEqual(setup, -0.35)
        self.assertAlmostEqual(hold, 0.0730)

    def test_no_path_fails(self):
        with self.assertRaisesRegex(report.ReportError, "no finite value"):
            report.corner_slacks(case("corners_no_hold_path.rpt"))

    def test_garbled_slack_fails(self):
        with self.assertRaisesRegex(report.ReportError, "cannot read"):
            report.corner_slacks(case("corners_garbled.rpt"))

    def test_missing_corner_fails(self):
        with self.assertRaisesRegex(report.ReportError, "corner fast missing"):
            report.corner_slacks(case("corners_fast_missing.rpt"))

    def test_cut_off_report_fails(self):
        with self.assertRaisesRegex(report.ReportError, "corner fast hold slack"):
            report.corner_slacks(case("corners_cut_off.rpt"))

    def test_unclocked_registers_fail(self):
        with self.assertRaisesRegex(report.ReportError, "unclocked"):
            report.corner_slacks(case("corners_unclocked.rpt"))

    def test_missing_check_setup_fails(self):
        with self.assertRaisesRegex(report.ReportError, "no check_setup"):
            report.corner_slacks(case("corners_no_check_setup.rpt"))

    def test_other_time_unit_fails(self):
        with self.assertRaisesRegex(report.ReportError, "time unit"):
            report.corner_slacks(case("corners_ps.rpt"))


class Routing(unittest.TestCase):

    def test_clean_route(self):
        log = case("route_clean.log")
        self.assertEqual(report.route_violations(log, case("drc_empty.rpt")), 0)
        self.assertEqual(report.antenna_violations(log), 0)

    def test_budget_spent_counts_what_is_left(self):
        violations = report.route_violations(case("route_budget_spent.log"), case("drc_two.rpt"))
        self.assertEqual(violations, 2)

    def test_report_disagreeing_with_log_fails(self):
        with self.assertRaisesRegex(report.ReportError, "lists 0 violations"):
            report.route_violations(case("route_budget_spent.log"), case("drc_empty.rpt"))

    def test_router_stopped_early_fails(self):
        with self.assertRaisesRegex(report.ReportError, "stopped early"):
            report.route_violations(case("route_stopped_early.log"), case("drc_two.rpt"))

    def test_cut_off_log_fails(self):
        with self.assertRaisesRegex(report.ReportError, "did not complete"):
            report.route_violations(case("route_cut_off.log"), case("drc_empty.rpt"))

    def test_garbled_count_fails(self):
        with self.assertRaisesRegex(report.ReportError, "cannot read"):
            report.route_violations(case("route_garbled.log"), case("drc_empty.rpt"))

    def test_last_antenna_check_counts(self):
        self.assertEqual(report.antenna_violations(case("route_antenna.log")), 3)

    def test_missing_antenna_check_fails(self):
        with self.assertRaisesRegex(report.ReportError, "no antenna check"):
            report.antenna_violations(case("route_no_antenna.log"))


class Finish(unittest.TestCase):

    def test_clean(self):
        self.assertEqual(report.finish_violations(case("finish_clean.rpt")), 0)

    def test_counts_add_up(self):
        self.assertEqual(report.finish_violations(case("finish_slew_and_hold.rpt")), 3)

    def test_missing_count_fails(self):
        with self.assertRaisesRegex(report.ReportError, "hold violation count"):
            report.finish_violations(case("finish_no_hold_count.rpt"))

    def test_negative_count_fails(self):
        with self.assertRaisesRegex(report.ReportError, "cannot read"):
            report.finish_violations(case("finish_negative_count.rpt"))

    def test_finished_stage(self):
        report.check_finished(case("report_finished.log"))

    def test_failed_stage_fails(self):
        with self.assertRaises(report.ReportError):
            report.check_finished(case("report_failed.log"))

    def test_cut_off_stage_fails(self):
        with self.assertRaises(report.ReportError):
            report.check_finished(case("report_cut_off.log"))


class IdlePower(unittest.TestCase):

    def test_known_answer(self):
        power = report.idle_power(case("power_idle.rpt"))
        self.assertAlmostEqual(power["idle_leakage_nw"], 0.56, places=3)
        self.assertAlmostEqual(power["idle_clock_nw"], 15.4, places=3)
        self.assertAlmostEqual(power["idle_total_nw"], 16.0, places=3)
        self.assertAlmostEqual(power["idle_supply_na"], 8.889, places=2)

    def test_other_corner_fails(self):
        with self.assertRaisesRegex(report.ReportError, "not at"):
            report.idle_power(case("power_slow_corner.rpt"))

    def test_garbled_total_fails(self):
        with self.assertRaises(report.ReportError):
            report.idle_power(case("power_garbled.rpt"))

    def test_cut_off_report_fails(self):
        with self.assertRaisesRegex(report.ReportError, "total"):
            report.idle_power(case("power_cut_off.rpt"))

    def test_total_not_adding_up_fails(self):
        with self.assertRaisesRegex(report.ReportError, "does not add up"):
            report.idle_power(case("power_not_adding.rpt"))


class DownPower(unittest.TestCase):

    def test_known_answer(self):
        power = report.down_power(case("power_down_cold.rpt"), case("power_down_hot.rpt"))
        self.assertAlmostEqual(power["down_leakage_cold_na"], 1.0, places=3)
        self.assertAlmostEqual(power["down_leakage_hot_na"], 140.0, places=3)
        self.assertAlmostEqual(power["down_leakage_70c_na"], 48.54, places=1)

    def test_swapped_corners_fail(self):
        with self.assertRaisesRegex(report.ReportError, "6_down_cold_power.rpt: not at"):
            report.down_power(case("power_down_hot.rpt"), case("power_down_cold.rpt"))

    def test_typical_corner_fails(self):
        with self.assertRaisesRegex(report.ReportError, "not at"):
            report.down_power(case("power_idle.rpt"), case("power_down_hot.rpt"))

    def test_fast_corner_is_not_idle(self):
        with self.assertRaisesRegex(report.ReportError, "6_idle_power.rpt: not at"):
            report.idle_power(case("power_down_hot.rpt"))

    def test_leakage_falling_with_temperature_fails(self):
        cold = case("power_down_hot.rpt").replace(report.FAST_HOT_LIBERTY, report.FAST_COLD_LIBERTY)
        hot = case("power_down_cold.rpt").replace(report.FAST_COLD_LIBERTY, report.FAST_HOT_LIBERTY)
        with self.assertRaisesRegex(report.ReportError, "falls with temperature"):
            report.down_power(cold, hot)

    def test_garbled_total_fails(self):
        garbled = case("power_garbled.rpt").replace(report.TYPICAL_LIBERTY, report.FAST_HOT_LIBERTY)
        with self.assertRaises(report.ReportError):
            report.down_power(case("power_down_cold.rpt"), garbled)


class WorkFolder(unittest.TestCase):

    FILES = {
        "logs/6_report.log": "report_finished.log",
        "logs/5_2_route.log": "route_clean.log",
        "reports/6_corners.rpt": "corners_fast_first.rpt",
        "reports/5_route_drc.rpt": "drc_empty.rpt",
        "reports/6_finish.rpt": "finish_slew_and_hold.rpt",
        "reports/6_idle_power.rpt": "power_idle.rpt",
        "reports/6_down_cold_power.rpt": "power_down_cold.rpt",
        "reports/6_down_hot_power.rpt": "power_down_hot.rpt",
    }

    def run_reader(self, leave_out=None):
        with tempfile.TemporaryDirectory() as work:
            for place, name in self.FILES.items():
                if place == leave_out:
                    continue
                folder, file = place.split("/")
                target = Path(work) / folder / report.STAGES / file
                target.parent.mkdir(parents=True, exist_ok=True)
                shutil.copy(CASES / name, target)
            output, errors = io.StringIO(), io.StringIO()
            with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
                status = report.main([work])
        return status, output.getvalue(), errors.getvalue()

    def test_figures(self):
        status, output, _ = self.run_reader()
        self.assertEqual(status, 0)
        self.assertEqual(output.splitlines()[:3], [
            "setup_slack_ns = -0.3500",
            "hold_slack_ns = 0.0730",
            "violations = 3",
        ])
        self.assertIn("idle_total_nw = 16", output.splitlines())
        self.assertIn("down_leakage_hot_na = 140", output.splitlines())

    def test_missing_power_down_report_fails(self):
        status, output, errors = self.run_reader(leave_out="reports/6_down_hot_power.rpt")
        self.assertEqual(status, 1)
        self.assertEqual(output, "")
        self.assertIn("6_down_hot_power.rpt", errors)

    def test_missing_report_fails(self):
        status, output, errors = self.run_reader(leave_out="reports/6_finish.rpt")
        self.assertEqual(status, 1)
        self.assertEqual(output, "")
        self.assertIn("6_finish.rpt", errors)


if __name__ == "__main__":
    unittest.main()
