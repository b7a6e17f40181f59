import json
import tempfile
import unittest
from pathlib import Path

import numpy as np

import figures
import rest
import run
import zero


class CornerTest(unittest.TestCase):
    def test_five_corners_of_the_table(self):
        self.assertEqual(run.corner_names("corners"), ["tt", "ss_hot", "ff_cold", "sf_hot", "fs_cold"])

    def test_corner_deck(self):
        text = run.corner_deck(run.condition("ss_hot"))
        self.assertIn(".lib cornerMOShv.lib mos_ss\n", text)
        self.assertIn(".lib cornerRES.lib res_wcs\n", text)
        self.assertIn(".lib cornerCAP.lib cap_wcs\n", text)
        self.assertIn(".temp 125\n", text)
        text = run.corner_deck(run.condition("ff_cold"))
        self.assertIn("mos_ff\n", text)
        self.assertIn("res_bcs\n", text)
        self.assertIn(".temp -40\n", text)

    def test_design_cases(self):
        fast = run.condition("ff_cold_rwcs")
        self.assertEqual((fast["mos"], fast["temp"], fast["res"]), ("mos_ff", -40, "res_wcs"))
        compact = run.condition("compact_tt")
        self.assertEqual((compact["rsec"], compact["csec"]), (1e3, 5e-12))
        self.assertEqual(compact["mos"], "mos_tt")
        self.assertAlmostEqual(run.condition("tt")["rsec"] * 5, 10e3)
        self.assertAlmostEqual(run.condition("tt")["csec"] * 5e12, 50.0)

    def test_groups_expand_once(self):
        self.assertEqual(run.corner_names("tt,corners,tt")[:2], ["tt", "ss_hot"])
        self.assertEqual(len(run.corner_names("all")), 7)

    def test_unknown_corner_fails(self):
        for text in ("nokit_tt", "tt,ss_cold", "compact_nokit", "compact_"):
            with self.assertRaises(figures.FigureError):
                run.corner_names(text)

    def test_missing_corner_fails(self):
        for text in ("", " ", "tt,"):
            with self.assertRaises(figures.FigureError):
                run.corner_names(text)


class HoldPlanTest(unittest.TestCase):
    def test_eighteen_loaded_holds(self):
        runs = run.hold_runs(run.BASE)
        loaded = [name for _, name, extra in runs if extra["iload"] != 0.0]
        self.assertEqual(len(loaded), 12)
        self.assertEqual(len({name.rsplit("_", 1)[0] for _, name, _ in runs if name.endswith("+1u")}), 6)

    def test_approaches_from_both_sides(self):
        self.assertEqual([(e, d, s) for e, d, s, _ in run.approaches(1.65)],
                         [("full", "up", 0.1), ("full", "down", 3.2), ("small", "up", 1.63), ("small", "down", 1.67)])
        self.assertEqual([(e, d) for e, d, _, _ in run.approaches(0.1)], [("full", "down"), ("small", "up"), ("small", "down")])
        self.assertEqual([(e, d) for e, d, _, _ in run.approaches(3.2)], [("full", "up"), ("small", "up"), ("small", "down")])

    def test_quiescent_after_full_and_small_steps(self):
        names = [name for _, name, _ in run.hold_runs(run.BASE) if name.startswith("quiet")]
        self.assertEqual(sorted(names), ["quiet_0.8_full_down", "quiet_0.8_small_up", "quiet_2.5_full_up", "quiet_2.5_small_up"])

    def test_two_stage_cases_integrate_by_gear(self):
        with tempfile.TemporaryDirectory() as folder:
            run.write_case(Path(folder), dict(run.BASE, form=2))
            self.assertIn(".options method=gear\n", (Path(folder) / "case.sp").read_text())
            run.write_case(Path(folder), dict(run.BASE, form=0))
            self.assertNotIn("method", (Path(folder) / "case.sp").read_text())

    def test_tenfold_cut(self):
        (_, _, extra), = run.cut_runs(dict(run.BASE, wp=12e-6))
        self.assertEqual(extra["cut"], 10)
        self.assertNotIn("wp", extra)


def entries(trip, far, pm, iq, turnoff):
    result = {f"deadzone_{level}": {"lower_mv": low, "upper_mv": high, "deadzone_mv": high - low}
              for level, (low, high) in zip(run.LEVELS, trip)}
    result.update({f"hold_{n}": {"ripple_mv": 0.1, "far_error_mv": value, "iq_ua": current}
                   for n, (value, current) in enumerate(zip(far, iq))})
    result.update({f"loop_{n}": {"pm_deg": value, "ugf_mhz": 1.0 + n} for n, value in enumerate(pm)})
    result["step"] = {"settle_us": 2.0, "overshoot_mv": 10.0, "turnoff_us": turnoff}
    return result


class SummaryTest(unittest.TestCase):
    def test_worst_side_in_both_orders(self):
        for trip in (((-1.0, 1.2), (-1.9, 0.5), (-0.4, 1.0)), ((-0.4, 1.0), (-1.0, 1.2), (-1.9, 0.5))):
            row, failed, _ = run.summarize("a", "tt", entries(trip, [0.1], [50.0], [3.0], 0.3))
            self.assertEqual(row["trip_mv"], -1.9)
            self.assertEqual(failed, ["trip_mv"])
        trip = ((-0.4, 1.81), (-1.0, 1.2), (-0.9, 0.5))
        row, failed, _ = run.summarize("a", "tt", entries(trip, [0.1], [50.0], [3.0], 0.3))
        self.assertEqual((row["trip_mv"], failed), (1.81, ["trip_mv"]))

    def test_far_error_in_both_orders(self):
        for far in ([0.5, -1.81, 1.2], [1.2, 0.5, -1.81]):
            row, failed, _ = run.summarize("a", "tt", entries(((-1, 1),) * 3, far, [50.0], [3.0] * 3, 0.3))
            self.assertEqual(row["far_error_mv"], -1.81)
            self.assertEqual(failed, ["far_error_mv"])
        row, failed, _ = run.summarize("a", "tt", entries(((-1, 1),) * 3, [1.79, -1.2], [50.0], [3.0] * 2, 0.3))
        self.assertEqual((row["far_error_mv"], failed), (1.79, []))

    def test_least_margin_and_its_crossing_in_both_orders(self):
        for pm in ([50.0, 44.9], [44.9, 50.0]):
            row, failed, _ = run.summarize("a", "tt", entries(((-1, 1),) * 3, [0.1], pm, [3.0], 0.3))
            self.assertEqual(row["pm_deg"], 44.9)
            self.assertEqual(row["ugf_mhz"], 1.0 + pm.index(44.9))
            self.assertEqual(failed, ["pm_deg"])

    def test_greatest_current_in_both_orders(self):
        for iq in ([3.0, 5.01, 4.0], [5.01, 3.0, 4.0]):
            row, failed, _ = run.summarize("a", "tt", entries(((-1, 1),) * 3, [0.1] * 3, [50.0], iq, 0.3))
            self.assertEqual(row["iq_ua"], 5.01)
            self.assertEqual(failed, ["iq_ua"])

    def test_compact_ladder_takes_its_own_rows(self):
        trip = ((-1, 1),) * 3
        for corner, failed_expected in (("tt", []), ("compact_tt", ["settle_us", "iq_ua"])):
            result = entries(trip, [0.1], [50.0], [3.01], 0.3)
            result["step"]["settle_us"] = 2.01
            row, failed, _ = run.summarize("a", corner, result)
            self.assertEqual(failed, failed_expected)
        result = entries(trip, [0.1], [50.0], [2.99], 0.3)
        result["step"]["settle_us"] = 1.99
        self.assertEqual(run.summarize("a", "compact_tt", result)[1], [])

    def test_unknown_corner_in_summary_fails(self):
        with self.assertRaises(figures.FigureError):
            run.summarize("a", "nokit", entries(((-1, 1),) * 3, [0.1], [50.0], [3.0], 0.3))

    def test_missing_bench_is_not_judged_as_passed(self):
        row, failed, errors = run.summarize("a", "tt", {"step": {"error": "ngspice returned 1"}})
        self.assertEqual(errors, ["step"])
        self.assertNotIn("pm_deg", row)


def edge(rise_at, cross_at, off_at, rising=True):
    time = np.linspace(0.0, 5e-6, 5001)
    out = np.where(time < cross_at, 0.1, 3.2) if rising else np.where(time < cross_at, 3.2, 0.1)
    current = np.where((time > rise_at) & (time < off_at), 1e-3, 1e-6)
    return time, out, current


class TurnOffTest(unittest.TestCase):
    def test_delay_from_crossing(self):
        time, out, current = edge(1e-6, 1.3e-6, 1.75e-6)
        self.assertAlmostEqual(figures.turn_off(time, out, current, 1e-6, 3.2), 0.45, places=2)

    def test_falling_edge_reads_current_magnitude(self):
        time, out, current = edge(1e-6, 1.2e-6, 1.5e-6, rising=False)
        self.assertAlmostEqual(figures.turn_off(time, out, -current, 1e-6, 0.1), 0.3, places=2)

    def test_tail_above_one_percent_is_still_on(self):
        time, out, current = edge(1e-6, 1.3e-6, 1.5e-6)
        current = np.where((time >= 1.5e-6) & (time < 2.1e-6), 0.011e-3, current)
        self.assertAlmostEqual(figures.turn_off(time, out, current, 1e-6, 3.2), 0.8, places=2)
        current = np.where((time >= 1.5e-6) & (time < 2.1e-6), 0.009e-3, current)
        self.assertAlmostEqual(figures.turn_off(time, out, current, 1e-6, 3.2), 0.2, places=2)

    def test_never_turns_off(self):
        time, out, current = edge(1e-6, 1.3e-6, 9e-6)
        self.assertEqual(figures.turn_off(time, out, current, 1e-6, 3.2), float("inf"))

    def test_target_never_reached_reads_never(self):
        time, out, current = edge(1e-6, 1.3e-6, 1.75e-6)
        self.assertEqual(figures.turn_off(time, out, current, 1e-6, 3.3), float("inf"))

    def test_unequal_lengths_fail(self):
        time, out, current = edge(1e-6, 1.3e-6, 1.75e-6)
        with self.assertRaises(figures.FigureError):
            figures.turn_off(time, out[:-1], current, 1e-6, 3.2)

    def test_slower_edge_in_both_orders(self):
        time = np.linspace(0.0, 11e-6, 11001)
        for rise_us, fall_us in ((0.3, 0.5), (0.5, 0.3)):
            out = np.where((time > 1.2e-6) & (time < 6.2e-6), 3.2, 0.1)
            pmos = np.where((time > 1e-6) & (time < 1.2e-6 + rise_us * 1e-6), 1e-3, 0.0)
            nmos = np.where((time > 6e-6) & (time < 6.2e-6 + fall_us * 1e-6), -1e-3, 0.0)
            edges = [(1e-6, 0.1, 3.2), (6e-6, 3.2, 0.1)]
            result = figures.step_turn_off(time, out, pmos, nmos, edges)
            self.assertAlmostEqual(result["turnoff_us"], 0.5, places=2)
            self.assertAlmostEqual(result["turnoff_rise_us"], rise_us, places=2)


class RecoveryTest(unittest.TestCase):
    def supply(self, until_us, level=9e-6):
        time = np.linspace(0.0, 41e-6, 4101)
        return time, np.where((time > 1e-6) & (time < until_us * 1e-6), level, 3.4e-6)

    def test_time_until_the_current_stays_below_the_row(self):
        time, supply = self.supply(18.0)
        self.assertAlmostEqual(figures.recovery(time, supply, 1e-6), 17.0, places=1)

    def test_just_above_the_row_is_not_recovered(self):
        time, supply = self.supply(18.0, level=5.01e-6)
        self.assertAlmostEqual(figures.recovery(time, supply, 1e-6), 17.0, places=1)
        time, supply = self.supply(18.0, level=4.99e-6)
        self.assertEqual(figures.recovery(time, supply, 1e-6), 0.0)

    def test_never_recovers(self):
        time, supply = self.supply(50.0)
        self.assertEqual(figures.recovery(time, supply, 1e-6), float("inf"))

    def test_record_must_cover_the_step(self):
        time, supply = self.supply(18.0)
        with self.assertRaises(figures.FigureError):
            figures.recovery(time, supply, 50e-6)

    def test_slower_level_in_both_orders(self):
        for first, second in ((4.0, 17.0), (17.0, 4.0)):
            result = {"recover_3.2": {"recovery_us": first}, "recover_0.1": {"recovery_us": second}}
            self.assertEqual(run.summarize("a", "tt", result)[0]["recovery_us"], 17.0)

    def test_long_holds(self):
        runs = run.recovery_runs(run.BASE)
        self.assertEqual([(name, extra["v0"], extra["v1"]) for _, name, extra in runs],
                         [("recover_3.2", 0.1, 3.2), ("recover_0.1", 3.2, 0.1)])
        self.assertAlmostEqual(runs[0][2]["tstop"], 41e-6)


def measure_record(name, text, deck, run_name, extra):
    with tempfile.TemporaryDirectory() as folder:
        (Path(folder) / name).write_text(text)
        return run.measure(Path(folder), deck, run_name, extra)


class ReadTest(unittest.TestCase):
    def measure(self, name, text, deck, run_name, extra):
        return measure_record(name, text, deck, run_name, extra)

    def test_short_transient_record_fails(self):
        row = " ".join(["0"] * 16)
        with self.assertRaises(figures.FigureError):
            self.measure("tran.dat", f"{row}\n{row}\n", "tran", "step", {"tstop": 11e-6})

    def test_garbled_transient_fails(self):
        with self.assertRaises(figures.FigureError):
            self.measure("tran.dat", "0 1 2\nnot a number\n", "tran", "step", {"tstop": 11e-6})

    def test_missing_transient_fails(self):
        with self.assertRaises(figures.FigureError):
            self.measure("other.dat", "", "tran", "step", {"tstop": 11e-6})

    def test_transient_that_stops_early_fails(self):
        rows = "\n".join(" ".join([f"{t * 1e-6:g}"] + ["1"] * (2 * run.TRAN_VECTORS - 1)) for t in range(5))
        with self.assertRaises(figures.FigureError):
            self.measure("tran.dat", rows + "\n", "tran", "hold_0.1_full_down_+0u",
                         {"tstop": 11e-6, "iload": 0.0, "t1": 1e-6})

    def test_two_stage_step_reads_the_ring_down(self):
        time = np.linspace(0.0, 11e-6, 11001)
        out = np.where((time > 1.3e-6) & (time < 6.3e-6), 3.2, 0.1)
        pmos = np.where((time > 1e-6) & (time < 1.4e-6), 1e-4, 0.0)
        pmos = np.where((time > 1.6e-6) & (time < 1.7e-6), 1e-5, pmos)
        nmos = np.where((time > 6e-6) & (time < 6.4e-6), -1e-4, 0.0)
        vectors = [out, out, out, np.full_like(time, 3e-6), *[np.zeros_like(time)] * 2, pmos, nmos,
                   *[np.zeros_like(time)] * 4, out, *[np.zeros_like(time)] * 2]
        rows = "\n".join(" ".join(f"{t:g} {v[k]:g}" for v in vectors) for k, t in enumerate(time))
        extra = {"tstop": 11e-6, "t1": 1e-6, "t2": 6e-6, "v0": 0.1, "v1": 3.2, "v2": 0.1, "form": 2,
                 "csec": 10e-12}
        result = self.measure("tran.dat", rows + "\n", "tran", "step", extra)
        self.assertEqual((result["reengage_rise"], result["reengage_fall"]), (1, 0))

    def test_garbled_dead_zone_fails(self):
        with self.assertRaises(figures.FigureError):
            self.measure("deadzone.dat", "1 2 3 x\n", "deadzone", "deadzone_0.1", {"level": 0.1})



def dead_zone_record(rows=601):
    offset = np.linspace(-30e-3, 30e-3, rows)
    gp = 2.9 - 0.05 * np.maximum(0.0, offset * 1e3) + 0.02 * np.minimum(0.0, offset * 1e3)
    gn = 0.4 + 0.05 * np.maximum(0.0, -offset * 1e3) - 0.02 * np.minimum(0.0, -offset * 1e3)
    pmos, nmos = 5e-9 * np.exp((2.9 - gp) / 0.04), -5e-9 * np.exp((gn - 0.4) / 0.04)
    sweep = "".join(f"{o:g} {o:g} {o:g} {p + n:g} {o:g} {p:g} {o:g} {n:g} {o:g} 0\n"
                    for o, p, n in zip(offset, pmos, nmos))
    gates = "".join(f"{o:g} {p:g} {o:g} {n:g}\n" for o, p, n in zip(offset, gp, gn))
    return sweep, gates


class GateRestReadTest(unittest.TestCase):
    def measure(self, sweep, gates):
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "deadzone.dat").write_text(sweep)
            if gates is not None:
                (Path(folder) / "gates.dat").write_text(gates)
            return run.measure(Path(folder), "deadzone", "deadzone_0.1", {"level": 0.1, "form": 2})

    def test_two_stage_run_reads_both_gates(self):
        result = self.measure(*dead_zone_record())
        self.assertAlmostEqual(result["gate_p_v"], 2.9, places=4)
        self.assertAlmostEqual(result["gate_n_v"], 0.4, places=4)
        self.assertAlmostEqual(result["short_p_mv"], 119.8, delta=0.1)
        self.assertAlmostEqual(result["short_n_mv"], 119.8, delta=0.1)
        self.assertAlmostEqual(result["rest_p_na"], 5.0, delta=0.01)

    def test_missing_gate_record_fails(self):
        sweep, _ = dead_zone_record()
        with self.assertRaises(figures.FigureError):
            self.measure(sweep, None)

    def test_garbled_or_short_gate_record_fails(self):
        sweep, gates = dead_zone_record()
        with self.assertRaises(figures.FigureError):
            self.measure(sweep, gates.replace("2.9", "2.x9", 1))
        with self.assertRaises(figures.FigureError):
            self.measure(sweep, "".join(gates.splitlines(keepends=True)[:300]))


def rest_entry(level="0.1", **change):
    entry = {"gate_p_v": 2.9, "gate_p_100n_v": 2.78, "short_p_mv": 120.0, "rest_p_na": 5.0, "gate_n_v": 0.4,
             "gate_n_100n_v": 0.52, "short_n_mv": 120.0, "rest_n_na": 4.0}
    if level.startswith("fade"):
        entry["level_v"] = 2.7
    return {**entry, **change}


class RestTableTest(unittest.TestCase):
    def record(self):
        return {f"deadzone_{level}": rest_entry(level) for level in rest.LEVELS}

    def test_one_row_a_level(self):
        rows = rest.rest_rows(self.record(), "a", "tt")
        self.assertEqual([row["level"] for row in rows], list(rest.LEVELS))
        self.assertEqual([row["out_v"] for row in rows], [0.1, 1.65, 3.2, 2.7, 2.7])

    def test_missing_level_or_figure_fails(self):
        record = self.record()
        del record["deadzone_fade_p"]
        with self.assertRaises(figures.FigureError):
            rest.rest_rows(record, "a", "tt")
        record = self.record()
        del record["deadzone_3.2"]["short_n_mv"]
        with self.assertRaises(figures.FigureError):
            rest.rest_rows(record, "a", "tt")

    def test_failed_run_or_garbled_value_fails(self):
        record = self.record()
        record["deadzone_1.65"] = {"error": "ngspice returned 1"}
        with self.assertRaises(figures.FigureError):
            rest.rest_rows(record, "a", "tt")
        record = self.record()
        record["deadzone_0.1"]["rest_p_na"] = "5"
        with self.assertRaises(figures.FigureError):
            rest.rest_rows(record, "a", "tt")

    def test_garbled_or_missing_record_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "clamp.json"
            with self.assertRaises(figures.FigureError):
                rest.read_record(path)
            path.write_text('{"deadzone_0.1": {')
            with self.assertRaises(figures.FigureError):
                rest.read_record(path)
            path.write_text("[1, 2]")
            with self.assertRaises(figures.FigureError):
                rest.read_record(path)

def branch_record(resistances, capacitance=0.5e-12):
    frequency = np.logspace(3, 8, 201)
    columns = []
    for resistance in resistances:
        impedance = resistance + 1.0 / (2j * np.pi * frequency * capacitance)
        columns += [frequency, impedance.real, impedance.imag]
    return "".join(" ".join(f"{v:.9e}" for v in row) + "\n" for row in np.array(columns).T)


class ZeroReadTest(unittest.TestCase):
    def measure(self, files):
        with tempfile.TemporaryDirectory() as folder:
            for name, text in files.items():
                (Path(folder) / name).write_text(text)
            return run.measure(Path(folder), "zero", "zero_1.65", {"level": 1.65})

    def test_both_branches_in_the_order_of_the_deck(self):
        result = self.measure({"zero.dat": branch_record((0.4e6, 0.6e6)), "zeroop.dat": "3.3 2.89 3.3 0.503\n"})
        self.assertAlmostEqual(result["n_r_mohm"], 0.4, places=6)
        self.assertAlmostEqual(result["p_r_mohm"], 0.6, places=6)
        self.assertAlmostEqual(result["p_zero_khz"], 1e-3 / (2 * np.pi * 0.6e6 * 0.5e-12), places=3)
        self.assertEqual((result["gp_v"], result["gn_v"]), (2.89, 0.503))

    def test_missing_record_fails(self):
        with self.assertRaises(figures.FigureError):
            self.measure({"zeroop.dat": "3.3 2.89 3.3 0.503\n"})
        with self.assertRaises(figures.FigureError):
            self.measure({"zero.dat": branch_record((0.5e6, 0.5e6))})

    def test_garbled_or_short_record_fails(self):
        text = branch_record((0.5e6, 0.5e6))
        three_columns = "".join(line.rsplit(" ", 3)[0] + "\n" for line in text.splitlines())
        for broken in (text.replace("e+", "e+x", 5), three_columns, text.splitlines()[0] + "\n"):
            with self.assertRaises(figures.FigureError):
                self.measure({"zero.dat": broken, "zeroop.dat": "3.3 2.89 3.3 0.503\n"})

    def test_three_levels_at_balance(self):
        self.assertEqual([(name, extra["level"]) for _, name, extra in run.zero_runs(run.BASE)],
                         [("zero_0.1", 0.1), ("zero_1.65", 1.65), ("zero_3.2", 3.2)])


class ZeroTableTest(unittest.TestCase):
    def write(self, folder, record):
        path = Path(folder) / "kit_zero.json"
        path.write_text(record if isinstance(record, str) else json.dumps(record))
        return path

    def record(self, value=600.0):
        return {f"zero_{level}": {"p_zero_khz": value, "n_zero_khz": value + 10.0} for level in run.LEVELS}

    def test_record_reads_both_branches_at_every_level(self):
        with tempfile.TemporaryDirectory() as folder:
            zeros = zero.read_record(self.write(folder, self.record()), run.LEVELS)
        self.assertEqual(len(zeros), 6)
        self.assertEqual(zeros["gn", 3.2], 610.0)

    def test_missing_garbled_or_failed_record_fails(self):
        failed = self.record()
        failed["zero_3.2"] = {"error": "ngspice returned 1"}
        short = self.record()
        del short["zero_0.1"]
        one_branch = self.record()
        del one_branch["zero_1.65"]["n_zero_khz"]
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(figures.FigureError):
                zero.read_record(Path(folder) / "kit_zero.json", run.LEVELS)
            for record in (failed, short, one_branch, '{"zero_0.1": '):
                with self.assertRaises(figures.FigureError):
                    zero.read_record(self.write(folder, record), run.LEVELS)

    def test_largest_over_least_over_conditions_branches_and_levels(self):
        zeros = {("prototype_a", c): {(b, l): 600.0 for b in zero.BRANCHES for l in run.LEVELS}
                 for c in ("tt", "ss_hot")}
        zeros["prototype_a", "ss_hot"]["gn", 3.2] = 400.0
        zeros["prototype_a", "tt"]["gp", 0.1] = 800.0
        result = zero.spreads(zeros, ["prototype_a"], ["tt", "ss_hot"], run.LEVELS)["prototype_a"]
        self.assertAlmostEqual(result["spread"], 2.0)
        self.assertEqual((result["largest_at"], result["least_at"]), (("tt", "gp", 0.1), ("ss_hot", "gn", 3.2)))

    def test_sizes_are_those_of_the_cell(self):
        cell = (run.HERE / "cell.sp").read_text()
        params = {**run.BASE, **run.CASES["prototype_triode"]}
        sizes = zero.resistor_sizes(params)
        self.assertIn("rhigh w=0.5u l={308u*rm/1meg}", cell)
        self.assertIn("rppd w=0.5u l={1964u*rm/1meg}", cell)
        self.assertIn("xrmp gp triodep mp vdd sg13_hv_pmos w=0.5u l={6.6u*rm/500k}", cell)
        self.assertIn("xrmn gn trioden mn vss sg13_hv_nmos w=0.5u l={12.3u*rm/500k}", cell)
        self.assertEqual((sizes["rhigh"]["gp"], sizes["rppd"]["gn"]), ((0.5, 154.0), (0.5, 982.0)))
        self.assertAlmostEqual(sizes["triode"]["gp"][1], 6.6)
        self.assertAlmostEqual(sizes["triode"]["gn"][1], 12.3)
        for line in ("xreplicap triodep triodep gp vdd sg13_hv_pmos w=0.5u l=70u",
                     "xsinkp triodep nref vss vss sg13_hv_nmos w=1u l=20u",
                     "xreturnp gp bias vdd vdd sg13_hv_pmos w=1u l=10u",
                     "xreplican trioden trioden gn vss sg13_hv_nmos w=0.5u l=100u",
                     "xsourcen trioden bias vdd vdd sg13_hv_pmos w=1u l=10u",
                     "xreturnn gn nref vss vss sg13_hv_nmos w=1u l=20u"):
            self.assertIn(line, cell)
        self.assertEqual(zero.replica_area(params), {"gp": 65.0, "gn": 80.0})
        self.assertAlmostEqual(zero.capacitor_area(params), 14.0 ** 2 * 0.5 / 0.296)


class LimitTest(unittest.TestCase):
    def test_just_past_each_new_limit(self):
        self.assertFalse(figures.judge("iq_ua", [5.01])[1])
        self.assertTrue(figures.judge("iq_ua", [4.99])[1])
        self.assertFalse(figures.judge("trip_mv", [-1.81])[1])
        self.assertFalse(figures.judge("trip_mv", [1.81])[1])
        self.assertTrue(figures.judge("trip_mv", [-1.79, 1.79])[1])
        self.assertFalse(figures.judge("far_error_mv", [1.81])[1])
        self.assertTrue(figures.judge("far_error_mv", [-1.79])[1])


class DeckTest(unittest.TestCase):
    def test_every_deck_passes_every_buffer_parameter(self):
        cell = (run.HERE / "cell.sp").read_text()
        header = next(line for line in cell.splitlines() if line.startswith(".subckt buffer "))
        names = [word.split("=")[0] for word in header.split("params:")[1].split()]
        self.assertEqual(sorted(n for n in names if n in run.BASE), sorted(names))
        for deck in sorted(run.HERE.glob("*.sp")):
            for line in deck.read_text().splitlines():
                words = line.split()
                if words[:1] == ["xb"] and "buffer" in words:
                    passed = {word.split("=")[0] for word in words if "=" in word}
                    self.assertEqual(sorted(set(names) - passed), [], deck.name)


class CaseTest(unittest.TestCase):
    def test_plan_rows(self):
        self.assertEqual(len(run.PLAN_TABLE), 7)
        start = {**run.BASE, **run.CASES["start"]}
        self.assertEqual((start["kx"], start["mr"], start["rz"], start["cz"], start["cl"]), (0.5, 0.85, 0.35e6, 0.5e-12, 3e-6))
        self.assertEqual((start["wp"], start["wn"], start["kit"]), (12e-6, 4.8e-6, 1))

    def test_grid_names_reproduce_their_values(self):
        for name in run.GROUPS_OF_CASES["map_k"]:
            point = run.CASES[name]
            self.assertIn(f"_m{run.tag(point['mr'])}_", name)
            self.assertTrue(name.startswith(f"k{run.tag(point['kx'])}_"))

    def test_aid_only_in_its_group(self):
        aided = set(run.GROUPS_OF_CASES["fallback_aid"] + run.GROUPS_OF_CASES["fallback_aid_trials"]
                    + run.GROUPS_OF_CASES["fallback_both"])
        self.assertEqual(len(run.GROUPS_OF_CASES["fallback_aid"]), 14)
        for name, change in run.CASES.items():
            self.assertEqual(change.get("aid", 0) > 0, name in aided, name)
        self.assertEqual(run.BASE["aid"], 0)

    def test_both_fallbacks_keep_the_second_stage(self):
        self.assertEqual(len(run.GROUPS_OF_CASES["fallback_both"]), 3)
        for name in run.GROUPS_OF_CASES["fallback_both"]:
            point = run.CASES[name]
            self.assertEqual((point["form"], point["aid"], point["aidclamp"]), (1, 1, point["wp"]), name)

    def test_kit_cases_differ_from_the_prototype_only_in_the_resistor(self):
        self.assertEqual(run.GROUPS_OF_CASES["two_stage_kit"],
                         ["prototype_rhigh", "prototype_rppd", "prototype_triode"])
        for name, kit in (("prototype_rhigh", 1), ("prototype_rppd", 2), ("prototype_triode", 3)):
            self.assertEqual(run.CASES[name], dict(run.CASES["prototype"], kit=kit))

    def test_aid_names_reproduce_their_values(self):
        for name in run.GROUPS_OF_CASES["fallback_aid"] + run.GROUPS_OF_CASES["fallback_aid_trials"]:
            point = run.CASES[name]
            self.assertTrue(name.startswith(f"aid{point['aid']}_k{run.tag(point['kx'])}_"), name)
            for key, unit in run.AID_UNITS.items():
                if key in point:
                    self.assertIn(f"_{key[3:]}{run.tag(point[key] * unit)}", name)

    def test_return_only_in_its_groups(self):
        returned = {name for group, names in run.GROUPS_OF_CASES.items()
                    if group.startswith(("return_", "joined_")) or group in run.MOVED for name in names}
        self.assertTrue(returned)
        for name, change in run.CASES.items():
            self.assertEqual(change.get("ret", 0) > 0, name in returned, name)
        self.assertEqual(run.BASE["ret"], 0)

    def test_joined_names_reproduce_their_values(self):
        for group in ("joined_1", "joined_2", "joined_3"):
            for name in run.GROUPS_OF_CASES[group]:
                point = {**run.BASE, **run.CASES[name]}
                clamp = {**run.BASE, **run.CASES["held_p6_n4_tilt_share2"]}
                self.assertEqual(point["clamp"], 2, name)
                self.assertIn(f"_ret{point['ret']}", name)
                for key, label, unit in run.JOINED_KEYS:
                    if f"_{label}{run.tag(point[key] * unit)}" not in name:
                        self.assertEqual(point[key], clamp[key], (name, key))

    def test_best_point_has_kit_elements_and_legal_widths(self):
        point = run.CASES[run.BEST_TWO_STAGE]
        self.assertIn(run.BEST_TWO_STAGE, run.GROUPS_OF_CASES["joined_2"])
        self.assertIn(point["kit"], (1, 2))
        self.assertGreaterEqual(point["wleast"], 0.3e-6)

    def test_return_names_reproduce_their_values(self):
        for group in ("return_1", "return_2", "return_3"):
            for name in run.GROUPS_OF_CASES[group]:
                point = run.CASES[name]
                self.assertTrue(name.startswith(f"return{point['ret']}_copy{run.tag(point['retcopy'])}_"), name)
                self.assertIn(f"_level{run.tag(point['retlevel'])}", name)
                self.assertEqual("_hold" in name, point["ret"] == 2, name)
                if point["ret"] == 2:
                    self.assertTrue(name.endswith(f"_hold{run.tag(point['rethold'])}"), name)
                self.assertEqual({k: point[k] for k in run.TWO_STAGE}, run.TWO_STAGE, name)


if __name__ == "__main__":
    unittest.main()
