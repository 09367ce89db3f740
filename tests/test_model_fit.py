import math
import sys
import tempfile
import unittest
import unittest.mock
from pathlib import Path

sys.path.insert(0, str(Path("benches/model").resolve()))
import fit  # noqa: E402
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path("tests/cases/model")
PAIR = ("v(xtop.xcore.xref.nr)", "v(xtop.xcore.xref.nc0)")
TRANSISTORS = [250.0, 250.0, 170.0, 250.0, 250.0, 250.0] * 2


class Compile(unittest.TestCase):

    def test_cell_models_before_the_sources(self):
        with tempfile.TemporaryDirectory() as root:
            cells = Path(root) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
            cells.mkdir(parents=True)
            for name in ("primitives.v", "sky130_fd_sc_hd.v"):
                (cells / name).write_text("")
            command = measure.iverilog_command("out.vvp", ["model.sv", "rtl.sv"], root)
        self.assertEqual(command[:4], ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1"])
        self.assertEqual(command[4:8], ["-l", str(cells / "primitives.v"), "-l", str(cells / "sky130_fd_sc_hd.v")])
        self.assertEqual(command[8:], ["-o", "out.vvp", "model.sv", "rtl.sv"])

    def test_missing_cell_models_fail(self):
        with tempfile.TemporaryDirectory() as root:
            with self.assertRaises(MeasureError):
                measure.iverilog_command("out.vvp", ["model.sv"], root)
        with self.assertRaises(MeasureError):
            measure.iverilog_command("out.vvp", ["model.sv"], "")


class Tables(unittest.TestCase):

    def test_columns_by_name(self):
        table = measure.read_table(CASES / "table_ramp.txt", ["i(VB0)"])
        self.assertEqual(table["i(vb1)"], [0.0, 2e-6])

    def test_missing_table_fails(self):
        with self.assertRaises(MeasureError):
            measure.read_table(CASES / "no_such_table.txt")

    def test_missing_column_fails(self):
        with self.assertRaises(MeasureError):
            measure.read_table(CASES / "table_ramp.txt", ["i(vb2)"])

    def test_word_in_table_fails(self):
        with self.assertRaises(MeasureError):
            measure.read_table(CASES / "table_garbled.txt")

    def test_short_row_fails(self):
        with self.assertRaises(MeasureError):
            measure.read_table(CASES / "table_short_row.txt")

    def test_time_going_backwards_fails(self):
        with self.assertRaises(MeasureError):
            measure.read_table(CASES / "table_backwards.txt")


class Waveforms(unittest.TestCase):

    def setUp(self):
        table = measure.read_table(CASES / "table_ramp.txt")
        self.times, self.values = table["time"], table["i(vb0)"]

    def test_average_of_a_ramp(self):
        self.assertAlmostEqual(measure.average(self.times, self.values, 2e-6, 6e-6), 0.4e-6, delta=1e-12)

    def test_window_outside_the_run_fails(self):
        with self.assertRaises(MeasureError):
            measure.average(self.times, self.values, 5e-6, 20e-6)

    def test_rising_and_falling_edges_of_a_pulse(self):
        times, values = [0.0, 1.0, 2.0, 3.0, 4.0], [0.0, 1.0, 2.0, 1.0, 0.0]
        self.assertAlmostEqual(measure.crossing(times, values, 1.5), 1.5, delta=1e-12)
        self.assertAlmostEqual(measure.crossing(times, values, 1.5, rising=False), 2.5, delta=1e-12)

    def test_falling_crossing_not_found_on_a_rise(self):
        with self.assertRaises(MeasureError):
            measure.crossing(self.times, self.values, 0.5e-6, rising=False)


class LineFit(unittest.TestCase):

    def fit(self, name):
        table = measure.read_table(CASES / name)
        return measure.fit_line(table["vdd"], table["branch_na"])

    def test_rising_slope(self):
        level, slope = self.fit("line_rising.txt")
        self.assertAlmostEqual(level, 240.0, delta=1e-6)
        self.assertAlmostEqual(slope, 0.02, delta=1e-6)

    def test_falling_slope(self):
        level, slope = self.fit("line_falling.txt")
        self.assertAlmostEqual(level, 240.0, delta=1e-6)
        self.assertAlmostEqual(slope, -0.05, delta=1e-6)

    def test_one_supply_fails(self):
        with self.assertRaises(MeasureError):
            measure.fit_line([1.8, 1.8], [240.0, 241.0])


class StartFit(unittest.TestCase):

    def test_delay_and_time_constant(self):
        table = measure.read_table(CASES / "startup.txt")
        delay, tau = measure.fit_start(table["time"], table["fraction"], 10e-6)
        self.assertAlmostEqual(delay * 1e6, 30.0, delta=0.1)
        self.assertAlmostEqual(tau * 1e6, 20.0, delta=0.1)

    def test_start_after_the_rise_fails(self):
        table = measure.read_table(CASES / "startup.txt")
        with self.assertRaises(MeasureError):
            measure.fit_start(table["time"], table["fraction"], 150e-6)


class WindowTrip(unittest.TestCase):

    def test_rising_edge_ratio(self):
        table = measure.read_table(CASES / "trip.txt")
        ratio = measure.ratio_at_trip(table["v-sweep"], table["ratio"], table["v(above_lo)"], table["v(half)"])
        self.assertAlmostEqual(ratio, 0.86, delta=0.0005)


class ResistorCorrection(unittest.TestCase):

    def coefficients(self, folder):
        files, params = measure.header_files(CASES / folder / "header.spice")
        rs = measure.sheet_resistance(files, params)
        return (rs, *measure.body_coefficients(files, rs))

    def test_kit_coefficients_at_the_high_corner(self):
        rs, tc1, tc2, tnom = self.coefficients("kit")
        self.assertAlmostEqual(rs, 2300.0, delta=1e-9)
        self.assertAlmostEqual(tc1, -2.62e-3, delta=1e-12)
        self.assertAlmostEqual(tc2, 2.7e-6, delta=1e-15)
        self.assertAlmostEqual(tnom, 25.0, delta=1e-12)

    def test_cold_raises_the_xhigh_part(self):
        factor = measure.silicon_factor(-2.62e-3, 2.7e-6, 25.0, 0.0, 1.0, 2.68)
        self.assertAlmostEqual(factor, 3.68 / (1.0671875 + 2.68), delta=1e-9)

    def test_parts_in_the_other_order(self):
        factor = measure.silicon_factor(-2.62e-3, 2.7e-6, 25.0, 0.0, 2.68, 1.0)
        self.assertAlmostEqual(factor, 3.68 / (2.68 * 1.0671875 + 1.0), delta=1e-9)

    def test_hot_lowers_the_xhigh_part(self):
        factor = measure.silicon_factor(-2.32e-3, 2.7e-6, 25.0, 70.0, 1.0, 2.68)
        self.assertAlmostEqual(factor, 3.68 / (0.9010675 + 2.68), delta=1e-9)

    def test_voltages_stand_for_resistances(self):
        volts = measure.silicon_factor(-2.47e-3, 2.7e-6, 25.0, 0.0, 10e-3, 26.8e-3)
        self.assertAlmostEqual(volts, measure.silicon_factor(-2.47e-3, 2.7e-6, 25.0, 0.0, 171e3, 458.28e3), delta=1e-12)

    def test_no_correction_at_tnom(self):
        self.assertEqual(measure.silicon_factor(-2.47e-3, 2.7e-6, 25.0, 25.0, 1.0, 2.68), 1.0)

    def test_missing_or_garbled_part_fails(self):
        for xhigh, other in ((None, 2.68), (1.0, None), (0.0, 2.68), (1.0, -2.68), (float("nan"), 2.68), ("1.0", 2.68)):
            with self.subTest(xhigh=xhigh, other=other), self.assertRaises(MeasureError):
                measure.silicon_factor(-2.47e-3, 2.7e-6, 25.0, 0.0, xhigh, other)

    def test_monte_carlo_switch_on_fails(self):
        with self.assertRaises(MeasureError):
            self.coefficients("kit_mc_on")

    def test_missing_tc2_fails(self):
        with self.assertRaises(MeasureError):
            self.coefficients("kit_no_tc")

    def test_missing_header_fails(self):
        with self.assertRaises(MeasureError):
            self.coefficients("no_such_kit")


class SiliconRange(unittest.TestCase):
    # The kit case is at 2300 ohm/sq, and 0 C gives a = 0.0671875 on the res_xhigh_po part.
    HEADER = CASES / "kit" / "header.spice"
    CURRENTS = [[250.0] * 6, [200.0] * 6]

    def test_each_level_by_its_own_pair(self):
        low, high, kit = fit.silicon_range(self.HEADER, 0.0, self.CURRENTS, [(1.0, 2.68), (2.68, 1.0)])
        self.assertAlmostEqual(low, 200.0 * 3.68 / (2.68 * 1.0671875 + 1.0), delta=1e-6)
        self.assertAlmostEqual(high, 250.0 * 3.68 / (1.0671875 + 2.68), delta=1e-6)

    def test_pairs_in_the_other_order(self):
        low, high, kit = fit.silicon_range(self.HEADER, 0.0, self.CURRENTS, [(2.68, 1.0), (1.0, 2.68)])
        self.assertAlmostEqual(low, 200.0 * 3.68 / (1.0671875 + 2.68), delta=1e-6)
        self.assertAlmostEqual(high, 250.0 * 3.68 / (2.68 * 1.0671875 + 1.0), delta=1e-6)

    def test_missing_pair_fails(self):
        with self.assertRaises(MeasureError):
            fit.silicon_range(self.HEADER, 0.0, self.CURRENTS, [(1.0, 2.68)])

    def test_pair_voltages_by_window(self):
        table = measure.read_table(CASES / "pair_levels.txt")
        pairs = fit.level_pair_voltages(table, [(0.0, 4.0), (6.0, 10.0)], PAIR)
        for (xhigh, other), expected in zip(pairs, [(10e-3, 26.8e-3), (30e-3, 20e-3)]):
            self.assertAlmostEqual(xhigh, expected[0], delta=1e-12)
            self.assertAlmostEqual(other, expected[1], delta=1e-12)

    def test_missing_pair_column_fails(self):
        table = measure.read_table(CASES / "pair_no_middle.txt")
        with self.assertRaises(MeasureError):
            fit.level_pair_voltages(table, [(0.0, 4.0)], PAIR)


class PairProbes(unittest.TestCase):

    def probes(self, name):
        return measure.pair_probes((CASES / name).read_text(), "xtop.xcore")

    def test_extracted_core(self):
        self.assertEqual(self.probes("core_extracted.spice"), ("v(xtop.xcore.xref_nr)", "v(xtop.xcore.xref_nc0)"))

    def test_schematic_core(self):
        self.assertEqual(self.probes("core_schematic.spice"), PAIR)

    def test_reference_without_middle_fails(self):
        with self.assertRaises(MeasureError):
            self.probes("core_old_resistor.spice")

    def test_cut_netlist_fails(self):
        with self.assertRaises(MeasureError):
            self.probes("core_cut.spice")


class Agreement(unittest.TestCase):

    def error(self, name):
        rows = measure.read_model_samples(CASES / name)
        return measure.error_pct([value for row in rows for value in row[1:7]], TRANSISTORS)

    def test_worst_in_the_first_sample(self):
        self.assertAlmostEqual(self.error("replay_worst_first.log"), 3.0, delta=1e-6)

    def test_worst_in_the_last_sample(self):
        self.assertAlmostEqual(self.error("replay_worst_last.log"), 3.0, delta=1e-6)

    def test_short_sample_line_fails(self):
        with self.assertRaises(MeasureError):
            self.error("replay_short_line.log")

    def test_log_without_samples_fails(self):
        with self.assertRaises(MeasureError):
            self.error("replay_no_samples.log")

    def test_unequal_counts_fail(self):
        with self.assertRaises(MeasureError):
            measure.error_pct([250.0], TRANSISTORS)

    def test_extremes_in_both_orders(self):
        self.assertEqual(measure.extremes([181.0, 250.0, 364.0]), (181.0, 364.0))
        self.assertEqual(measure.extremes([364.0, 250.0, 181.0]), (181.0, 364.0))


class HeldBranch(unittest.TestCase):

    def test_local_diode_share_of_the_held_branch(self):
        table = measure.read_table(CASES / "held_levels.txt")
        rows = fit.level_currents(table, [(2.0, 8.0)], held=True)
        for value, expected in zip(rows[0], [250.0, 250.0, 170.0, 250.0, 240.0, 250.0]):
            self.assertAlmostEqual(value, expected, delta=1e-6)

    def test_delivered_current_without_the_hold(self):
        table = measure.read_table(CASES / "held_levels.txt")
        self.assertAlmostEqual(fit.level_currents(table, [(2.0, 8.0)])[0][2], 250.0, delta=1e-6)

    def test_missing_hold_column_fails(self):
        table = measure.read_table(CASES / "held_no_hold.txt")
        with self.assertRaises(MeasureError):
            fit.level_currents(table, [(2.0, 8.0)], held=True)


class TrimFit(unittest.TestCase):
    CODES = [0, 8, 24, 31]

    def gains(self, step, bow):
        return [1 + step * (code - 16) + bow * (code - 16) ** 2 for code in self.CODES]

    def test_straight_step(self):
        step, bow = measure.fit_trim(self.CODES, self.gains(0.015, 0.0))
        self.assertAlmostEqual(step, 0.015, delta=1e-9)
        self.assertAlmostEqual(bow, 0.0, delta=1e-9)

    def test_bowed_step(self):
        step, bow = measure.fit_trim(self.CODES, self.gains(0.015, 2e-4))
        self.assertAlmostEqual(step, 0.015, delta=1e-9)
        self.assertAlmostEqual(bow, 2e-4, delta=1e-9)

    def test_codes_in_the_other_order(self):
        step, bow = measure.fit_trim(self.CODES[::-1], self.gains(0.015, -1e-4)[::-1])
        self.assertAlmostEqual(step, 0.015, delta=1e-9)
        self.assertAlmostEqual(bow, -1e-4, delta=1e-9)

    def test_falling_trim_fails(self):
        with self.assertRaises(MeasureError):
            measure.fit_trim(self.CODES, self.gains(-0.015, 0.0))

    def test_one_code_fails(self):
        with self.assertRaises(MeasureError):
            measure.fit_trim([0, 16], [0.76, 1.0])

    def test_garbled_gain_fails(self):
        with self.assertRaises(MeasureError):
            measure.fit_trim(self.CODES, [0.76, float("nan"), 1.12, 1.23])


class PowerDownFall(unittest.TestCase):

    def test_time_to_one_over_e(self):
        times = [index * 1e-8 for index in range(400)]
        fraction = [1.0 if time < 1e-6 else math.exp(-(time - 1e-6) / 0.5e-6) for time in times]
        self.assertAlmostEqual(measure.fit_fall(times, fraction, 1e-6) * 1e6, 0.5, delta=0.01)

    def test_rise_is_not_a_fall(self):
        times = [index * 1e-8 for index in range(400)]
        fraction = [0.0 if time < 1e-6 else 1 - math.exp(-(time - 1e-6) / 0.5e-6) for time in times]
        with self.assertRaises(MeasureError):
            measure.fit_fall(times, fraction, 1e-6)


class TrimDeck(unittest.TestCase):

    def test_slots_in_order_with_pd_last(self):
        plan = fit.trim_plan(1.8)
        self.assertEqual([slot["code"] for slot in plan["slots"]], [16, 0, 8, 24, 31, 5, 27])
        self.assertEqual(plan["slots"][1]["start"], fit.FIRST_HOLD)
        self.assertEqual(plan["pd"], fit.FIRST_HOLD + 6 * fit.TRIM_SLOT)
        for slot in plan["slots"]:
            self.assertLess(slot["window"][0], slot["window"][1])

    def test_bit_waveforms_follow_the_codes(self):
        plan = fit.trim_plan(1.8)
        for bit in range(5):
            points = fit.trim_waveform(plan, bit)
            for slot in plan["slots"]:
                middle = (slot["window"][0] + slot["window"][1]) / 2
                level = [volts for time, volts in points if time <= middle][-1]
                self.assertEqual(level, 1.8 if slot["code"] >> bit & 1 else 0.0, f"bit {bit}, code {slot['code']}")

    def test_deck_drives_every_trim_pin_and_pd(self):
        with unittest.mock.patch.dict("os.environ", SIGNOFF_HEADER="header.spice", SIGNOFF_NETLIST="cells.spice"):
            plan, text = fit.trim_deck("title", "top.spice", 1.8)
        instance = next(line for line in text.splitlines() if line.startswith("XTOP "))
        self.assertEqual(instance.split()[3:9], ["pd_drive", "trim0", "trim1", "trim2", "trim3", "trim4"])
        for bit in range(5):
            self.assertIn(f"RTRIM{bit} trim{bit}_source trim{bit} 1k", text)
        self.assertIn(f"tran 0.5u {plan['stop']:g}u", text)


def observation_table(plan, hold_na, vdd=1.8):
    """An observation run at 1 us steps: 250 nA branches, copies of 1.01, RR of 50 nA, the window 20 nA."""
    table = {name: [] for name in ["time", "v(vdd)", "i(vtp)", "i(v.xtop.vrrwindow)", "i(vidd)"]
             + [f"i(vb{k})" for k in range(6)]}
    for step in range(int(plan["stop"]) + 1):
        now = float(step)
        slot = next((slot for slot in plan["slots"] if slot["start"] <= now < slot["start"] + slot["length"]), None)
        high = slot["high"] if slot else []
        pin = 0.0
        if "tpen" in high:
            pin = -50e-9 * 0.99 if "sel6" in high else 1.01 * 250e-9
        own = 190e-9 + (20e-9 if "wen" in high else 0.0) + (hold_na * 1e-9 if "hen" in high else 0.0)
        table["time"].append(now * 1e-6)
        table["v(vdd)"].append(vdd)
        table["i(vtp)"].append(pin)
        table["i(v.xtop.vrrwindow)"].append(0.0 if "sel6" in high else 50e-9)
        table["i(vidd)"].append(own + 6 * 250e-9)
        for k in range(6):
            table[f"i(vb{k})"].append(250e-9)
    return table


class ObservationFit(unittest.TestCase):

    def setUp(self):
        self.plan = fit.observe_plan(1.8)

    def test_slots_end_with_rr_and_the_holds(self):
        highs = [slot["high"] for slot in self.plan["slots"]]
        self.assertEqual(highs[6], ["sel6", "tpen", "rren"])
        self.assertEqual(highs[7], ["rren", "wen"])
        self.assertEqual(highs[8], ["rren", "wen", "hen"])
        self.assertEqual(self.plan["slots"][8]["length"], fit.HOLD_SLOT)

    def test_rren_b_is_low_while_rr_is_steered_away(self):
        points = fit.pin_waveform(self.plan, "rren_b", 1.8)
        for slot in self.plan["slots"]:
            middle = (slot["window"][0] + slot["window"][1]) / 2
            level = [volts for time, volts in points if time <= middle][-1]
            self.assertEqual(level, 0.0 if "rren" in slot["high"] else 1.8)

    def test_window_and_hold_supply(self):
        fitted = fit.fit_observe_run(observation_table(self.plan, 1363.5), self.plan, 0.02, 1.8)
        self.assertAlmostEqual(fitted["copy_gain"], 1.01, delta=1e-6)
        self.assertAlmostEqual(fitted["rr_na"], 50.0, delta=1e-6)
        self.assertAlmostEqual(fitted["rr_copy_gain"], 0.99, delta=1e-6)
        self.assertAlmostEqual(fitted["window_na"], 20.0, delta=1e-6)
        self.assertAlmostEqual(fitted["hold_gain"], 0.9, delta=1e-6)

    def test_holds_drawing_nothing_fail(self):
        with self.assertRaises(MeasureError):
            fit.fit_observe_run(observation_table(self.plan, 0.0), self.plan, 0.02, 1.8)

    def test_missing_supply_ammeter_fails(self):
        table = observation_table(self.plan, 1363.5)
        del table["i(vidd)"]
        with self.assertRaises(MeasureError):
            fit.fit_observe_run(table, self.plan, 0.02, 1.8)

    def test_deck_drives_the_new_top_pins(self):
        with unittest.mock.patch.dict("os.environ", SIGNOFF_HEADER="header.spice", SIGNOFF_NETLIST="cells.spice"):
            _, text = fit.observe_deck("title", "top.spice", 1.8)
        instance = next(line for line in text.splitlines() if line.startswith("XTOP "))
        self.assertEqual(instance.split()[9:12], ["rren_b", "wen", "hen"])
        self.assertNotIn("VRREN ", text)
        self.assertIn("i(VIDD)", text)


class AgreementTable(unittest.TestCase):

    LEVELS = [1.85, 1.66]
    TRANSISTORS = [[250.0, 250.0, 170.0, 250.0, 250.0, 250.0], [200.0, 200.0, 136.0, 200.0, 200.0, 200.0]]
    MODEL = [[257.5, 250.0, 170.0, 250.0, 250.0, 250.0], [200.0, 200.0, 136.0, 200.0, 200.0, 194.0]]

    def test_rows_by_rising_supply(self):
        rows = measure.agreement_rows(self.LEVELS, self.TRANSISTORS, self.MODEL, 2)
        self.assertEqual(len(rows), 12)
        self.assertEqual(rows[0][:5], (1.66, 0, 0, 200.0, 200.0))
        self.assertEqual(rows[2][:3], (1.66, 2, 1))
        self.assertAlmostEqual(rows[5][5], -3.0, delta=1e-9)
        self.assertAlmostEqual(rows[6][5], 3.0, delta=1e-9)

    def test_written_table(self):
        rows = measure.agreement_rows(self.LEVELS, self.TRANSISTORS, self.MODEL, 2)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "agreement.txt"
            measure.write_agreement(path, rows)
            lines = [line.split() for line in path.read_text().splitlines()]
        self.assertEqual(lines[0], ["vdd_v", "branch", "held", "transistor_na", "model_na", "difference_pct"])
        self.assertEqual(len(lines), 13)
        self.assertEqual(lines[7], ["1.850", "0", "0", "250.0000", "257.5000", "+3.00000"])

    def test_missing_model_row_fails(self):
        with self.assertRaises(MeasureError):
            measure.agreement_rows(self.LEVELS, self.TRANSISTORS, self.MODEL[:1], 2)

    def test_short_branch_row_fails(self):
        with self.assertRaises(MeasureError):
            measure.agreement_rows(self.LEVELS, self.TRANSISTORS, [self.MODEL[0], self.MODEL[1][:5]], 2)

    def test_dead_transistor_branch_fails(self):
        with self.assertRaises(MeasureError):
            measure.agreement_rows([1.8], [[250.0, 0.0, 250.0, 250.0, 250.0, 250.0]], [[250.0] * 6], 2)


class Ripple(unittest.TestCase):

    def branch(self, k):
        record = measure.read_ripple_log(CASES / "ripple_known.log")
        times = [row[0] * 1e-3 for row in record["trace"]]
        return measure.modulation_ppm(times, [row[2 + k] for row in record["trace"]], 2.0)

    def test_branch_0_swing(self):
        ppm, mean = self.branch(0)
        self.assertAlmostEqual(ppm, 2000.0, delta=5.0)
        self.assertAlmostEqual(mean, 250.0, delta=0.01)

    def test_branch_3_swing(self):
        self.assertAlmostEqual(self.branch(3)[0], 4000.0, delta=10.0)

    def test_pass_bits_and_cycles(self):
        record = measure.read_ripple_log(CASES / "ripple_known.log")
        self.assertEqual((record["pass"], record["cycles"]), (63, 57))
        self.assertEqual(record["ripple_mv"], 100.0)

    def test_missing_done_line_fails(self):
        with self.assertRaises(MeasureError):
            measure.read_ripple_log(CASES / "ripple_no_done.log")

    def test_short_trace_line_fails(self):
        with self.assertRaises(MeasureError):
            measure.read_ripple_log(CASES / "ripple_short_trace.log")


if __name__ == "__main__":
    unittest.main()
