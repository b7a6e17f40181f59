import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

import figures
import hand
import run

LEVELS = (0.1, 1.65, 3.2)


def sweep(lower, upper, step=0.1e-3):
    offset = np.arange(-30e-3, 30e-3 + step / 2, step)
    pmos = np.where(offset > upper, 1e-6 * (offset - upper) / 1e-3 + 100e-9, 1e-9)
    nmos = np.where(offset < lower, 1e-6 * (lower - offset) / 1e-3 + 100e-9, 1e-9)
    return offset, pmos, -nmos


def windows(spread=0.1, count=40, centre=(-1.0, 1.2)):
    rng = np.random.default_rng(7)
    return {s: {level: (centre[0] + spread * rng.standard_normal(), centre[1] + spread * rng.standard_normal())
                for level in LEVELS} for s in range(1, count + 1)}


class DeviceWindowTest(unittest.TestCase):
    def test_open_window(self):
        offset, pmos, nmos = sweep(-1.0e-3, 1.25e-3)
        result = figures.device_window(offset, pmos, nmos)
        self.assertAlmostEqual(result["lower_device_mv"], -1.0, delta=0.11)
        self.assertAlmostEqual(result["upper_device_mv"], 1.25, delta=0.11)
        self.assertAlmostEqual(result["window_mv"], 2.25, delta=0.2)

    def test_closed_window_is_negative(self):
        offset, pmos, nmos = sweep(0.6e-3, -0.4e-3)
        self.assertLess(figures.device_window(offset, pmos, nmos)["window_mv"], -0.8)

    def test_device_on_over_the_whole_sweep_fails(self):
        offset, pmos, nmos = sweep(-1e-3, 1e-3)
        with self.assertRaises(figures.FigureError):
            figures.device_window(offset, np.full_like(pmos, 1e-6), nmos)

    def test_sweep_that_does_not_reach_a_trip_fails(self):
        offset, pmos, nmos = sweep(-1e-3, 40e-3)
        with self.assertRaises(figures.FigureError):
            figures.device_window(offset, pmos, nmos)

    def test_unequal_lengths_and_falling_offsets_fail(self):
        offset, pmos, nmos = sweep(-1e-3, 1e-3)
        with self.assertRaises(figures.FigureError):
            figures.device_window(offset, pmos[:-1], nmos)
        with self.assertRaises(figures.FigureError):
            figures.device_window(offset[::-1], pmos, nmos)

    def test_current_that_is_not_a_number_fails(self):
        offset, pmos, nmos = sweep(-1e-3, 1e-3)
        pmos[5] = np.nan
        with self.assertRaises(figures.FigureError):
            figures.device_window(offset, pmos, nmos)


def both_orders(one, other, levels):
    for first, second in ((one, other), (other, one)):
        data = {s: {levels[0]: first[s], levels[1]: second[s]} for s in (1, 2, 3)}
        yield first, figures.mismatch_statistics(data, [1, 2, 3])


class StatisticsTest(unittest.TestCase):
    def test_mean_sigma_and_closure(self):
        data = {1: {0.1: (-1.0, 1.0)}, 2: {0.1: (-1.2, 1.4)}, 3: {0.1: (-0.8, 1.2)}}
        result = figures.mismatch_statistics(data, [1, 2, 3])
        level = result["levels"][0.1]
        self.assertAlmostEqual(level["lower_mean_mv"], -1.0)
        self.assertAlmostEqual(level["lower_sigma_mv"], 0.2)
        self.assertAlmostEqual(level["upper_3sigma_mv"], 1.2 + 3 * 0.2)
        self.assertAlmostEqual(level["window_mean_mv"], 2.2)
        self.assertAlmostEqual(level["window_sigma_mv"], np.std([2.0, 2.6, 2.0], ddof=1))
        self.assertAlmostEqual(result["closure_sigma"], 2.2 / np.std([2.0, 2.6, 2.0], ddof=1))

    def test_worst_side_in_both_orders(self):
        wide = {1: (-1.0, 1.0), 2: (-1.05, 1.6), 3: (-0.95, 1.2)}
        narrow = {1: (-1.0, 1.0), 2: (-1.1, 1.1), 3: (-0.9, 1.0)}
        for first, result in both_orders(wide, narrow, (0.1, 3.2)):
            level = 0.1 if first is wide else 3.2
            self.assertEqual(result["side_at"], f"upper at {level:g} V")
            self.assertAlmostEqual(result["side_3sigma_mv"], np.mean([1.0, 1.6, 1.2]) + 3 * np.std([1.0, 1.6, 1.2], ddof=1))

    def test_lower_side_counts_by_magnitude(self):
        data = {1: {0.1: (-1.0, 0.5)}, 2: {0.1: (-1.6, 0.6)}, 3: {0.1: (-1.2, 0.55)}}
        result = figures.mismatch_statistics(data, [1, 2, 3])
        self.assertEqual(result["side_at"], "lower at 0.1 V")

    def test_least_closure_in_both_orders(self):
        steady = {1: (-1.0, 1.0), 2: (-1.05, 1.0), 3: (-1.0, 1.05)}
        spread = {1: (-1.0, 1.0), 2: (-0.2, 0.2), 3: (-1.0, 1.6)}
        for first, result in both_orders(steady, spread, (0.1, 1.65)):
            self.assertEqual(result["closure_at"], "0.1 V" if first is spread else "1.65 V")
            self.assertLess(result["closure_sigma"], 3.0)

    def test_missing_sample_fails(self):
        data = windows()
        del data[17]
        with self.assertRaisesRegex(figures.FigureError, "17"):
            figures.mismatch_statistics(data, list(range(1, 41)))

    def test_unexpected_sample_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.mismatch_statistics(windows(count=41), list(range(1, 41)))

    def test_sample_without_a_level_fails(self):
        data = windows()
        del data[3][1.65]
        with self.assertRaises(figures.FigureError):
            figures.mismatch_statistics(data, list(range(1, 41)))

    def test_no_spread_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.mismatch_statistics(windows(spread=0.0), list(range(1, 41)))

    def test_one_sample_is_not_statistics(self):
        with self.assertRaises(figures.FigureError):
            figures.mismatch_statistics(windows(count=1), [1])

    def test_value_that_is_not_finite_fails(self):
        data = windows()
        data[5][0.1] = (float("nan"), 1.0)
        with self.assertRaises(figures.FigureError):
            figures.mismatch_statistics(data, list(range(1, 41)))


class LimitTest(unittest.TestCase):
    def test_just_past_each_limit(self):
        limits = figures.MISMATCH_LIMITS
        self.assertFalse(figures.judge("side_3sigma_mv", [2.31], limits)[1])
        self.assertTrue(figures.judge("side_3sigma_mv", [2.29], limits)[1])
        self.assertFalse(figures.judge("closure_sigma", [4.99], limits)[1])
        self.assertTrue(figures.judge("closure_sigma", [5.01], limits)[1])
        self.assertFalse(figures.judge("iq_ua", [5.01], limits)[1])
        self.assertTrue(figures.judge("iq_ua", [4.99], limits)[1])
        self.assertFalse(figures.judge("ioff_na", [50.01], limits)[1])
        self.assertTrue(figures.judge("ioff_na", [49.99], limits)[1])


def sample_entries(window, iq):
    result = {f"deadzone_{level:g}": {"lower_device_mv": window[0], "upper_device_mv": window[1]} for level in LEVELS}
    result["hold_0.1_small_up_+0u"] = {"iq_ua": iq, "ripple_mv": 0.1, "far_error_mv": 0.5}
    result["quiet_0.8_small_up"] = {"iq_ua": 3.0}
    return result


NAMES = [f"deadzone_{level:g}" for level in LEVELS] + ["hold_0.1_small_up_+0u", "quiet_0.8_small_up"]


class SummaryTest(unittest.TestCase):
    def samples(self, currents):
        rng = np.random.default_rng(3)
        return {s: sample_entries((-1.0 + 0.1 * rng.standard_normal(), 1.0 + 0.1 * rng.standard_normal()), iq)
                for s, iq in enumerate(currents, start=1)}

    def test_greatest_current_in_both_orders(self):
        for currents in ([3.5, 5.01, 3.4], [5.01, 3.5, 3.4]):
            row, failed, missing, _ = run.summarize_mismatch("a", "tt", self.samples(currents), NAMES, 3)
            self.assertEqual((row["iq_ua"], row["iq_sample"]), (5.01, f"s{currents.index(5.01) + 1:02d}"))
            self.assertEqual((failed, missing), (["iq_ua"], []))

    def test_passing_samples(self):
        row, failed, missing, levels = run.summarize_mismatch("a", "tt", self.samples([3.5] * 3), NAMES, 3)
        self.assertEqual((failed, missing, row["samples"]), ([], [], 3))
        self.assertEqual([entry["level"] for entry in levels], list(LEVELS))

    def test_missing_sample_fails(self):
        samples = self.samples([3.5] * 3)
        del samples[2]
        row, failed, missing, _ = run.summarize_mismatch("a", "tt", samples, NAMES, 3)
        self.assertEqual((missing, row["samples"]), (["s02"], 2))
        self.assertNotIn("closure_sigma", row)

    def test_sample_with_a_failed_run_fails(self):
        samples = self.samples([3.5] * 3)
        samples[3]["deadzone_1.65"] = {"error": "ngspice returned 1"}
        self.assertEqual(run.summarize_mismatch("a", "tt", samples, NAMES, 3)[2], ["s03"])

    def test_sample_without_a_run_fails(self):
        samples = self.samples([3.5] * 3)
        del samples[1]["quiet_0.8_small_up"]
        self.assertEqual(run.summarize_mismatch("a", "tt", samples, NAMES, 3)[2], ["s01"])


def two_stage_entries(window, iq, ioff_ua):
    result = sample_entries(window, iq)
    result["deadzone_fade_p"] = {"lower_device_mv": window[0] - 0.2, "upper_device_mv": window[1] + 0.3,
                                 "level_v": 2.6}
    result["hold_0.1_small_up_+0u"].update(ioutp_ua=0.004, ioutn_ua=0.003)
    result["quiet_0.8_small_up"].update(ioutp_ua=ioff_ua, ioutn_ua=0.002)
    return result


TWO_STAGE_NAMES = NAMES + ["deadzone_fade_p"]


class TwoStageSummaryTest(unittest.TestCase):
    def samples(self, offs):
        rng = np.random.default_rng(5)
        return {s: two_stage_entries((-1.0 + 0.1 * rng.standard_normal(), 1.0 + 0.1 * rng.standard_normal()), 3.0,
                                     ioff) for s, ioff in enumerate(offs, start=1)}

    def summary(self, samples, count=3):
        return run.summarize_mismatch(run.BEST_TWO_STAGE, "tt", samples, TWO_STAGE_NAMES, count)

    def test_greatest_device_current_in_both_orders(self):
        for offs in ([0.02, 0.0501, 0.01], [0.0501, 0.02, 0.01]):
            row, failed, missing, _ = self.summary(self.samples(offs))
            self.assertAlmostEqual(row["ioff_na"], 50.1)
            self.assertEqual(row["ioff_sample"], f"s{offs.index(0.0501) + 1:02d}")
            self.assertEqual((failed, missing), (["ioff_na"], []))

    def test_just_inside_the_device_current_limit(self):
        row, failed, missing, _ = self.summary(self.samples([0.0499, 0.02, 0.01]))
        self.assertEqual((failed, missing), ([], []))

    def test_fade_band_is_a_level_of_its_own(self):
        _, _, _, levels = self.summary(self.samples([0.01] * 3))
        self.assertEqual([entry["level"] for entry in levels], [*LEVELS, "fade_p"])
        self.assertAlmostEqual(levels[-1]["lower_mean_mv"] - levels[0]["lower_mean_mv"], -0.2)

    def test_worst_side_in_a_fade_band_is_named(self):
        samples = self.samples([0.01] * 3)
        for entries in samples.values():
            entries["deadzone_fade_p"]["upper_device_mv"] += 1.0
        row = self.summary(samples)[0]
        self.assertEqual(row["side_at"], "upper at fade_p")

    def test_sample_without_device_currents_fails(self):
        samples = self.samples([0.01] * 3)
        for entry in samples[2].values():
            entry.pop("ioutp_ua", None)
            entry.pop("ioutn_ua", None)
        row, failed, missing, _ = self.summary(samples)
        self.assertEqual((missing, row["samples"]), (["s02"], 2))
        self.assertNotIn("ioff_na", row)

    def test_short_run_fails(self):
        row, _, missing, _ = self.summary(self.samples([0.01] * 3), count=4)
        self.assertEqual(missing, ["s04"])

    def test_sample_without_a_fade_band_fails(self):
        samples = self.samples([0.01] * 3)
        del samples[1]["deadzone_fade_p"]
        self.assertEqual(self.summary(samples)[2], ["s01"])

    def test_mismatch_benches_hold_no_load_and_every_dead_zone(self):
        params = {**run.BASE, **run.CASES[run.BEST_TWO_STAGE]}
        names = [name for bench in run.mismatch_benches(run.BEST_TWO_STAGE) for _, name, _ in run.MAKERS[bench](params)]
        self.assertTrue(all(name.endswith("+0u") for name in names if name.startswith("hold")))
        self.assertEqual(len([n for n in names if n.startswith(("hold", "quiet"))]), 14)
        self.assertEqual(sorted(n for n in names if n.startswith("deadzone")),
                         ["deadzone_0.1", "deadzone_1.65", "deadzone_3.2", "deadzone_fade_n", "deadzone_fade_p"])
        self.assertEqual(run.mismatch_benches("k0p65_m0p85_rz500k_cz1p4p_cl3_wp8_fl0p05"), ("hold", "deadzone"))


class DeckTest(unittest.TestCase):
    def test_mismatch_sections_and_seed(self):
        text = run.corner_deck(run.condition("ss_hot"), run.seed_of(7))
        self.assertIn(".lib cornerMOShv.lib mos_ss_mismatch\n", text)
        self.assertIn(".lib cornerRES.lib res_wcs_mismatch\n", text)
        self.assertIn(".lib cornerCAP.lib cap_wcs_mismatch\n", text)
        self.assertIn(".option seed=1007\n", text)
        self.assertNotIn("mismatch", run.corner_deck(run.condition("ss_hot")))

    def test_seeds_are_fixed_and_distinct(self):
        seeds = [run.seed_of(s) for s in range(1, 41)]
        self.assertEqual(len(set(seeds)), 40)
        self.assertEqual(seeds, [run.seed_of(s) for s in range(1, 41)])

    def test_devices_between_the_choppers_carry_no_mismatch(self):
        text = (Path(run.HERE) / "cell.sp").read_text()
        for line in text.splitlines():
            words = line.split()
            if not words or "sg13_hv_" not in line:
                continue
            inside = words[0] in ("xin", "xfb", "xloada", "xloadb", "xcrossa", "xcrossb", "xfloora", "xfloorb",
                                  "xlinka", "xlinkb", "xsa", "xsb", "xmloada", "xmloadb", "xta", "xtb")
            self.assertEqual("mm_ok=0" in words, inside, line)


class ReadTest(unittest.TestCase):
    def measure(self, text, sample):
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "deadzone.dat").write_text(text)
            return run.measure(Path(folder), "deadzone", "deadzone_0.1", {"level": 0.1}, sample)

    def record(self, lower, upper):
        offset, pmos, nmos = sweep(lower, upper)
        net = pmos + nmos
        return "".join(f"{o:g} {o:g} {o:g} {c:g} {o:g} {p:g} {o:g} {n:g} {o:g} 0\n"
                       for o, c, p, n in zip(offset, net, pmos, nmos))

    def test_sample_reads_the_device_window(self):
        result = self.measure(self.record(-1e-3, 1.2e-3), 4)
        self.assertEqual(sorted(result), ["lower_device_mv", "upper_device_mv", "window_mv"])

    def test_closed_sample_is_a_result(self):
        self.assertLess(self.measure(self.record(0.5e-3, -0.5e-3), 4)["window_mv"], 0.0)

    def test_nominal_run_reads_both(self):
        result = self.measure(self.record(-1e-3, 1.2e-3), None)
        self.assertAlmostEqual(result["upper_mv"], result["upper_device_mv"], delta=0.11)

    def test_garbled_sample_fails(self):
        text = self.record(-1e-3, 1.2e-3).replace("e-", "e-x", 3)
        with self.assertRaises(figures.FigureError):
            self.measure(text, 4)

    def test_truncated_sample_fails(self):
        text = self.record(-1e-3, 1.2e-3)
        lines = text.splitlines()
        with self.assertRaises(figures.FigureError):
            self.measure("\n".join(lines[:200]) + "\n", 4)
        with self.assertRaises(figures.FigureError):
            self.measure(text[:len(text) // 2 + 5], 4)

    def test_old_four_column_record_fails(self):
        text = "".join(" ".join(line.split()[:4]) + "\n" for line in self.record(-1e-3, 1.2e-3).splitlines())
        with self.assertRaises(figures.FigureError):
            self.measure(text, 4)


KIT_TEXT = """* made-up coefficients in the kit's format
.param sg13g2_hv_nmos_delvto_mm  = 0.008
.param sg13g2_hv_nmos_factuo_mm  = 0.004
.param sg13g2_hv_nmos_dw_mm      = 0
.param sg13g2_hv_nmos_dl_mm      = 0
.param sg13g2_hv_pmos_delvto_mm  = 0.004
.param sg13g2_hv_pmos_factuo_mm  = 0.003
.param sg13g2_hv_pmos_dw_mm      = 0
.param sg13g2_hv_pmos_dl_mm      = 0
"""


def device(gm_id, area_um2, ids=0.3e-6):
    width = area_um2 ** 0.5 * 1e-6
    return {"gm": gm_id * ids, "ids": ids, "w": width, "l": width}


class HandTest(unittest.TestCase):
    def test_coefficients_are_read(self):
        values = hand.kit_coefficients(KIT_TEXT)
        self.assertEqual((values["nmos", "delvto"], values["pmos", "factuo"]), (0.008, 0.003))

    def test_missing_coefficient_fails(self):
        with self.assertRaises(figures.FigureError):
            hand.kit_coefficients(KIT_TEXT.replace("pmos_dl_mm", "pmos_xx_mm"))

    def test_current_sigma_by_hand(self):
        # 8 mV um over 4 um gives 2 mV, times 20 /V is 4 %; 0.4 % um over 4 um is 0.1 %
        sigma = hand.current_sigma(device(20.0, 16.0), "nmos", hand.kit_coefficients(KIT_TEXT))
        self.assertAlmostEqual(sigma, (0.04 ** 2 + 0.001 ** 2) ** 0.5)

    def test_operating_point_that_is_not_positive_fails(self):
        for key in ("gm", "ids", "w"):
            point = dict(device(20.0, 16.0), **{key: 0.0})
            with self.assertRaises(figures.FigureError):
                hand.current_sigma(point, "nmos", hand.kit_coefficients(KIT_TEXT))

    def test_trip_sigma_divides_by_gain_and_pair(self):
        coefficients = dict(hand.kit_coefficients(KIT_TEXT))
        coefficients["nmos", "factuo"] = coefficients["pmos", "factuo"] = 0.0
        point = {name: device(20.0, 16.0) for name in hand.KIND}
        point["xp.xin"] = point["xp.xfb"] = device(25.0, 24.0)
        for name in ("xlinkd", "xupp", "xupn"):
            point[f"xp.{name}"] = device(10.0, 16.0)
        result = hand.estimate({"upper": point, "lower": point}, "xp", 0.5, coefficients, 3.0)
        # two nmos copies at 4 % and two pmos at 1 %, over g = 3 and 25 /V
        self.assertAlmostEqual(result["upper_sigma_mv"], (2 * 0.04 ** 2 + 2 * 0.01 ** 2) ** 0.5 / 75 * 1e3)
        self.assertAlmostEqual(result["window_sigma_mv"], result["upper_sigma_mv"])
        self.assertAlmostEqual(result["closure_sigma"], 3.0 / result["window_sigma_mv"])

    def test_kinds_of_both_halves_follow_the_cell(self):
        text = (Path(run.HERE) / "cell.sp").read_text()
        halves = {"xp": text.split(".subckt phalf")[1].split(".ends")[0], "xn": text.split(".subckt nhalf")[1].split(".ends")[0]}
        for key, kind in hand.KIND.items():
            half, name = key.split(".")
            line, = [l for l in halves[half].splitlines() if l.split()[:1] == [name]]
            self.assertIn(f"sg13_hv_{kind}", line)
        self.assertEqual(sorted(hand.KIND), sorted(run.SIGMA_DEVICES))

    def test_one_sided_estimate_by_hand(self):
        # 2 (1 - 0.85) / (1.85 x 3 x 25 /V) is 2.162 mV
        self.assertAlmostEqual(hand.one_sided_mv(0.85, 0.5, 25.0), 2.162, places=3)

    def factor_rows(self):
        windows = {level: {"lower_device_mv": -1.0, "upper_device_mv": 2.0} for level in (0.1, 1.65, 3.2)}
        pairs = {(level, side): {"xp": 20.0, "xn": 30.0} for level in (0.1, 1.65, 3.2) for side in ("lower", "upper")}
        return hand.factors(windows, pairs, 0.85, 0.5)

    def test_factor_takes_the_pairs_that_work_at_each_level(self):
        rows = self.factor_rows()
        self.assertEqual([row["gm_id"] for row in rows], [20.0, 20.0, 25.0, 25.0, 30.0, 30.0])
        self.assertAlmostEqual(rows[1]["factor"], 2.0 / hand.one_sided_mv(0.85, 0.5, 20.0))
        self.assertAlmostEqual(rows[0]["factor"], 1.0 / hand.one_sided_mv(0.85, 0.5, 20.0))

    def test_pivot_keeps_each_corner_in_one_row(self):
        rows = [dict(row, corner=corner) for corner in ("tt", "ss_hot") for row in self.factor_rows()]
        table = hand.pivot(rows)
        self.assertEqual([entry["corner"] for entry in table], ["tt", "ss_hot"])
        self.assertEqual(sorted(table[0]), sorted(hand.PIVOT))
        self.assertAlmostEqual(table[1]["upper_3.2"], 2.0 / hand.one_sided_mv(0.85, 0.5, 30.0))

    def test_agreement_just_inside_and_past_in_both_senses(self):
        simulated = {"lower_sigma_mv": 1.0, "upper_sigma_mv": 1.0, "window_sigma_mv": 1.0, "closure_sigma": 1.0}
        for value, agrees in ((1.49, True), (1.51, False), (0.67, True), (0.66, False)):
            estimate = dict(simulated, upper_sigma_mv=value)
            self.assertEqual(hand.compare(estimate, simulated)[1], agrees, value)

    def test_missing_simulated_figure_fails(self):
        estimate = {"lower_sigma_mv": 1.0, "upper_sigma_mv": 1.0, "window_sigma_mv": 1.0, "closure_sigma": 1.0}
        with self.assertRaises(figures.FigureError):
            hand.compare(estimate, {"lower_sigma_mv": 1.0})


def split_entries(window, margin, settle, ripple):
    result = two_stage_entries(window, 3.0, 0.01)
    result["fbloop_0.1_sink"] = {"pm_deg": 60.0}
    result["fbloop_1.65_source_phase1"] = {"pm_deg": margin}
    result["step"] = {"settle_us": settle}
    result["hold_1.65_small_up_+1u"] = {"ripple_mv": ripple}
    result["hold_0.1_small_up_+0u"].update(inet_na=-3.0, rc_mv=0.02)
    return result


SPLIT_NAMES = TWO_STAGE_NAMES + ["fbloop_0.1_sink", "fbloop_1.65_source_phase1", "step", "hold_1.65_small_up_+1u"]
SPLIT_CASE = run.GROUPS_OF_CASES["split_6"][0]


class SplitSummaryTest(unittest.TestCase):
    def samples(self, margins, settles=(2.0, 2.0, 2.0), ripples=(0.2, 0.2, 0.2)):
        rng = np.random.default_rng(7)
        return {s: split_entries((-1.0 + 0.1 * rng.standard_normal(), 1.0 + 0.1 * rng.standard_normal()), *values)
                for s, values in enumerate(zip(margins, settles, ripples), start=1)}

    def summary(self, samples, corner="ss_hot"):
        return run.summarize_mismatch(SPLIT_CASE, corner, samples, SPLIT_NAMES, 3)

    def test_least_margin_in_both_orders(self):
        for margins in ([50.0, 44.9, 47.0], [44.9, 50.0, 47.0]):
            row, failed, missing, _ = self.summary(self.samples(margins))
            self.assertEqual((row["pm_deg"], row["pm_deg_sample"]), (44.9, f"s{margins.index(44.9) + 1:02d}"))
            self.assertEqual((failed, missing), (["pm_deg"], []))

    def test_slowest_settling_and_largest_ripple_in_both_orders(self):
        for settles, ripples in (((2.0, 3.01, 2.5), (1.01, 0.2, 0.3)), ((3.01, 2.0, 2.5), (0.2, 0.3, 1.01))):
            row, failed, _, _ = self.summary(self.samples([50.0] * 3, settles, ripples))
            self.assertEqual((row["settle_us"], row["settle_us_sample"]), (3.01, f"s{settles.index(3.01) + 1:02d}"))
            self.assertEqual((row["ripple_mv"], row["ripple_mv_sample"]), (1.01, f"s{ripples.index(1.01) + 1:02d}"))
            self.assertEqual(failed, ["settle_us", "ripple_mv"])

    def test_just_inside_every_sample_row(self):
        row, failed, missing, _ = self.summary(self.samples([45.1, 50.0, 50.0], (2.99, 2.0, 2.0), (0.99, 0.2, 0.2)))
        self.assertEqual((failed, missing), ([], []))
        self.assertEqual((row["inet_na"], row["rc_mv"]), (-3.0, 0.02))

    def test_sample_without_a_margin_or_a_step_fails(self):
        for name in ("fbloop", "step"):
            samples = self.samples([50.0] * 3)
            for key in [key for key in samples[2] if key.startswith(name)]:
                samples[2][key] = {}
            with self.assertRaises(figures.FigureError):
                self.summary(samples)

    def test_split_samples_without_dead_zones_judge_no_window(self):
        samples = self.samples([50.0] * 3)
        for entries in samples.values():
            for name in [name for name in entries if name.startswith("deadzone_")]:
                del entries[name]
        names = [name for name in SPLIT_NAMES if not name.startswith("deadzone_")]
        row, failed, missing, levels = run.summarize_mismatch(SPLIT_CASE, "ff_cold_rwcs", samples, names, 3)
        self.assertEqual((failed, missing, levels), ([], [], []))
        self.assertNotIn("side_3sigma_mv", row)
        self.assertEqual(row["pm_deg"], 50.0)
        with self.assertRaises(figures.FigureError):
            run.summarize_mismatch(run.BEST_TWO_STAGE, "tt", samples, names, 3)

    def test_part_of_the_benches_only_on_the_split(self):
        environment = {**os.environ, "PDK_ROOT": os.environ.get("PDK_ROOT", "/nonexistent")}
        for case, benches in ((SPLIT_CASE, "fbloop,loop"), (run.BEST_TWO_STAGE, "idle"), (SPLIT_CASE, "cut")):
            done = subprocess.run([sys.executable, "run.py", case, "--samples", "2", "--benches", benches,
                                   "--corners", "tt"], cwd=run.HERE, env=environment, capture_output=True, text=True)
            self.assertNotEqual(done.returncode, 0, (case, benches))
            self.assertIn("mismatch samples run the benches", done.stderr)

    def test_split_benches_under_mismatch(self):
        self.assertEqual(run.mismatch_benches(SPLIT_CASE), ("fbloop", "idle", "step", "deadzone"))
        self.assertEqual(run.mismatch_benches(run.BEST_TWO_STAGE), ("idle", "deadzone"))


if __name__ == "__main__":
    unittest.main()
