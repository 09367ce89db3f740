import re
import subprocess
import unittest
from pathlib import Path

CASES = Path("tests/cases/measure")
FIGURE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$")


def run_deck(name):
    """Run one case deck through ngspice from the project's root."""
    result = subprocess.run(
        ["ngspice", "-b", str(CASES / name)],
        capture_output=True, text=True, timeout=120,
    )
    lines = (result.stdout + result.stderr).splitlines()
    figures = {}
    for line in lines:
        match = FIGURE.match(line.strip())
        if match:
            figures.setdefault(match.group(1), []).append(float(match.group(2)))
    errors = [line for line in lines if "Error" in line or "failed!" in line]
    if result.returncode != 0:
        errors.append(f"ngspice exited {result.returncode}")
    return figures, errors


class DeckMeasureCase(unittest.TestCase):

    def figures(self, name):
        figures, errors = run_deck(name)
        self.assertEqual(errors, [], f"{name} raised ngspice errors")
        return figures

    def assertVoided(self, name):
        _, errors = run_deck(name)
        self.assertTrue(errors, f"{name} ran clean, but its input is broken")


class Settle(DeckMeasureCase):

    def test_worst_is_branch_3(self):
        figures = self.figures("settle_worst_branch3.sp")
        self.assertAlmostEqual(figures["settle_us"][0], 180.0, delta=1.0)
        self.assertEqual(len(figures["branch_na"]), 6)

    def test_worst_is_branch_0(self):
        figures = self.figures("settle_worst_branch0.sp")
        self.assertAlmostEqual(figures["settle_us"][0], 216.0, delta=1.0)

    def test_falling_into_band(self):
        figures = self.figures("settle_from_above.sp")
        self.assertAlmostEqual(figures["settle_us"][0], 90.0, delta=1.0)
        branches = figures["branch_na"]
        self.assertAlmostEqual(branches[1], 125.0, delta=0.1)
        for index in (0, 2, 3, 4, 5):
            self.assertAlmostEqual(branches[index], 250.0, delta=0.1)

    def test_missing_ammeter_voids_run(self):
        self.assertVoided("settle_missing_ammeter.sp")

    def test_window_past_end_voids_run(self):
        self.assertVoided("settle_window_outside.sp")


class Dip(DeckMeasureCase):
    # Signals 0 to 5 are VB0 to VB5 and signal 6 is VTAIL.

    def assertDip(self, name, percent, signal, delta=0.01):
        figures = self.figures(name)
        self.assertAlmostEqual(figures["background_dip_pct"][0], percent, delta=delta)
        self.assertEqual(figures["background_dip_signal"], [signal])

    def assertVoidedDip(self, name):
        figures, errors = run_deck(name)
        self.assertTrue(errors, f"{name} ran clean, but its input is broken")
        self.assertNotIn("background_dip_pct", figures)

    def test_branch_drop(self):
        self.assertDip("dip_branch1_drop.sp", 10.0, 1)

    def test_tail_rise(self):
        self.assertDip("dip_tail_rise.sp", 8.0, 6)

    def test_tail_rise_worse_than_earlier_branch_drop(self):
        self.assertDip("dip_branch0_then_tail.sp", 6.0, 6)

    def test_branch_rise_worse_than_earlier_tail_drop(self):
        self.assertDip("dip_tail_then_branch0.sp", 6.0, 0)

    def test_two_us_pulse_outweighs_a_deeper_one_us_pulse(self):
        self.assertDip("dip_two_us_pulse.sp", 10.0, 3, delta=0.05)

    def test_short_kick_is_averaged_out(self):
        figures = self.figures("dip_short_kick.sp")
        self.assertLess(figures["background_dip_pct"][0], 0.2)
        self.assertGreater(figures["background_dip_pct"][0], 0.05)

    def test_missing_tail_voids_run(self):
        self.assertVoidedDip("dip_no_tail.sp")

    def test_unset_end_voids_run(self):
        self.assertVoidedDip("dip_unset_end.sp")

    def test_windows_past_the_end_void_run(self):
        self.assertVoidedDip("dip_past_end.sp")


class PassBits(DeckMeasureCase):

    def test_all_high(self):
        self.assertEqual(self.figures("pass_all_high.sp")["passed"], [6.0])

    def test_held_branch_caught(self):
        figures = self.figures("pass_held_caught.sp")
        self.assertEqual(figures["passed"], [5.0])
        self.assertEqual(figures["caught"], [1.0])

    def test_other_bit_failed_is_not_caught(self):
        figures = self.figures("pass_wrong_bit.sp")
        self.assertEqual(figures["passed"], [5.0])
        self.assertEqual(figures["caught"], [0.0])

    def test_two_failed_is_not_caught(self):
        figures = self.figures("pass_two_failed.sp")
        self.assertEqual(figures["passed"], [4.0])
        self.assertEqual(figures["caught"], [0.0])


class Cycles(DeckMeasureCase):

    def test_known_edges(self):
        figures = self.figures("cycles_known.sp")
        self.assertAlmostEqual(figures["cycles"][0], 55.5, delta=0.01)

    def test_missing_last_pass_voids_run(self):
        self.assertVoided("cycles_no_last_pass.sp")


class HeldLevel(DeckMeasureCase):

    def test_diverted(self):
        self.assertAlmostEqual(self.figures("held_low.sp")["held_pct"][0], 69.0, delta=0.01)

    def test_added(self):
        self.assertAlmostEqual(self.figures("held_high.sp")["held_pct"][0], 132.0, delta=0.01)


class GmChange(DeckMeasureCase):
    # Rx reads 20 mV at every temperature and Rc 2.55 to 2.8 times that. The expected values follow
    # from the kit's tc1 and tc2 at 2000 ohm/sq and tnom 25 C on Rx alone.

    def test_cold_worst(self):
        figures = self.figures("gm_cold_worst.sp")
        self.assertAlmostEqual(figures["simulated_change_pct"][0], 5.0, delta=0.01)
        self.assertAlmostEqual(figures["change_pct"][0], 6.770, delta=0.005)

    def test_hot_worst(self):
        figures = self.figures("gm_hot_worst.sp")
        self.assertAlmostEqual(figures["simulated_change_pct"][0], 6.0, delta=0.01)
        self.assertAlmostEqual(figures["change_pct"][0], 8.928, delta=0.005)

    def test_pair_flatness_hot_worst(self):
        self.assertAlmostEqual(self.figures("gm_cold_worst.sp")["resistance_flatness_pct"][0], 0.5237, delta=0.001)

    def test_pair_flatness_cold_worst(self):
        self.assertAlmostEqual(self.figures("gm_hot_worst.sp")["resistance_flatness_pct"][0], 1.6771, delta=0.001)


class Silicon(DeckMeasureCase):
    # Rs 2300 ohm/sq at 0 C gives a = 0.0671875 on Rx, and Rs 1700 at 70 C gives a = -0.0974325.

    def test_rx_below_rc(self):
        figures = self.figures("silicon_rx_first.sp")
        self.assertAlmostEqual(figures["silicon_scale"][0], 0.982070, delta=1e-5)
        self.assertAlmostEqual(figures["silicon_pair"][0], 3.747188, delta=1e-5)

    def test_rc_below_rx(self):
        figures = self.figures("silicon_rc_first.sp")
        self.assertAlmostEqual(figures["silicon_scale"][0], 0.953352, delta=1e-5)
        self.assertAlmostEqual(figures["silicon_pair"][0], 1.440322, delta=1e-5)

    def test_hot_low_sheet(self):
        figures = self.figures("silicon_hot_low_sheet.sp")
        self.assertAlmostEqual(figures["silicon_scale"][0], 1.027627, delta=1e-5)
        self.assertAlmostEqual(figures["silicon_pair"][0], 3.581068, delta=1e-5)

    def test_missing_rc_voids_run(self):
        self.assertVoided("silicon_no_rc.sp")

    def test_negative_rx_voids_run(self):
        self.assertVoided("silicon_negative_rx.sp")

    def test_missing_sheet_resistance_voids_run(self):
        self.assertVoided("silicon_no_sheet.sp")

    def test_unequal_lengths_void_run(self):
        self.assertVoided("silicon_two_temperatures.sp")


class PowerDown(DeckMeasureCase):
    # PD is high from 100 us to 300 us, so release is at 300.005 us, in the middle of its fall.

    def test_worst_leak_on_branch_2(self):
        figures = self.figures("powerdown_worst_branch2.sp")
        self.assertAlmostEqual(figures["supply_na"][0], 3.0, delta=0.01)
        self.assertAlmostEqual(figures["branch_na"][0], 0.4, delta=0.001)
        self.assertAlmostEqual(figures["release_us"][0], 89.995, delta=0.05)
        self.assertAlmostEqual(figures["peak_pct"][0], 120.0, delta=0.05)

    def test_worst_leak_backwards_on_branch_5(self):
        figures = self.figures("powerdown_worst_branch5.sp")
        self.assertAlmostEqual(figures["supply_na"][0], 1.2, delta=0.01)
        self.assertAlmostEqual(figures["branch_na"][0], 0.3, delta=0.001)
        self.assertAlmostEqual(figures["release_us"][0], 134.995, delta=0.05)
        self.assertAlmostEqual(figures["peak_pct"][0], 115.0, delta=0.05)

    def test_falling_into_band(self):
        figures = self.figures("powerdown_settles_from_above.sp")
        self.assertAlmostEqual(figures["release_us"][0], 119.995, delta=0.05)
        self.assertAlmostEqual(figures["peak_pct"][0], 150.0, delta=0.05)

    def test_branch_that_stays_off_fails_the_row(self):
        figures = self.figures("powerdown_no_restart.sp")
        self.assertAlmostEqual(figures["release_us"][0], 699.995, delta=0.05)

    def test_missing_supply_ammeter_voids_run(self):
        self.assertVoided("powerdown_missing_supply.sp")

    def test_pd_never_high_voids_run(self):
        self.assertVoided("powerdown_pd_low.sp")

    def test_branch_off_before_power_down_voids_run(self):
        self.assertVoided("powerdown_not_running.sp")


class SupplyStep(DeckMeasureCase):
    # Each case settles at its new level from 350 us to 400 us, so the deviation is against that.

    def test_overshoot_on_branch_1(self):
        self.assertAlmostEqual(self.figures("step_branch1_worst.sp")["step_pct"][0], 12.0, delta=0.01)

    def test_dip_on_branch_4(self):
        self.assertAlmostEqual(self.figures("step_branch4_worst.sp")["step_pct"][0], 15.0, delta=0.01)

    def test_level_before_the_step_counts(self):
        self.assertAlmostEqual(self.figures("step_level_change.sp")["step_pct"][0], 4.1667, delta=0.1)

    def test_second_step_keeps_nothing_of_the_first(self):
        figures = self.figures("step_two_steps.sp")
        self.assertAlmostEqual(figures["first"][0], 8.0, delta=0.01)
        self.assertAlmostEqual(figures["second"][0], 2.0, delta=0.01)

    def test_window_past_end_voids_run(self):
        self.assertVoided("step_window_outside.sp")

    def test_missing_ammeter_voids_run(self):
        self.assertVoided("step_missing_ammeter.sp")


class Brownout(DeckMeasureCase):
    # The supply returns at 120 us in every case.

    def test_branch_2_last_branch_5_highest(self):
        figures = self.figures("brownout_branch2_last.sp")
        self.assertAlmostEqual(figures["brownout_us"][0], 180.0, delta=0.1)
        self.assertAlmostEqual(figures["brownout_peak_pct"][0], 130.0, delta=0.05)

    def test_branch_0_last_branch_3_highest(self):
        figures = self.figures("brownout_branch0_last.sp")
        self.assertAlmostEqual(figures["brownout_us"][0], 130.0, delta=0.1)
        self.assertAlmostEqual(figures["brownout_peak_pct"][0], 115.0, delta=0.05)

    def test_branches_that_stay_in_band(self):
        figures = self.figures("brownout_in_band.sp")
        self.assertEqual(figures["brownout_us"][0], 0.0)
        self.assertAlmostEqual(figures["brownout_peak_pct"][0], 104.0, delta=0.05)

    def test_window_past_end_voids_run(self):
        self.assertVoided("brownout_window_outside.sp")

    def test_branch_that_never_returns_voids_run(self):
        self.assertVoided("brownout_no_restart.sp")


if __name__ == "__main__":
    unittest.main()
