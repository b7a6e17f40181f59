import math
import re
import tempfile
import unittest
from pathlib import Path

import numpy as np

import figures
import hand
import hand2
import raw
import run

KIT_TEXT = """
.param sg13g2_hv_nmos_delvto_mm  = 0.007
.param sg13g2_hv_nmos_factuo_mm  = 0.005
.param sg13g2_hv_nmos_dw_mm      = 3e-9
.param sg13g2_hv_nmos_dl_mm      = 3e-9
.param sg13g2_hv_pmos_delvto_mm  = 0.0045
.param sg13g2_hv_pmos_factuo_mm  = 0.004
.param sg13g2_hv_pmos_dw_mm      = 3e-9
.param sg13g2_hv_pmos_dl_mm      = 3e-9
"""


def device(gm_id, width_um, length_um, ids=0.3e-6):
    return {"gm": gm_id * ids, "ids": ids, "w": width_um * 1e-6, "l": length_um * 1e-6}


def threshold_only(delvto=0.004):
    coefficients = dict(hand.kit_coefficients(KIT_TEXT))
    for kind in ("nmos", "pmos"):
        coefficients[kind, "delvto"] = delvto
        coefficients[kind, "factuo"] = coefficients[kind, "dw"] = coefficients[kind, "dl"] = 0.0
    return coefficients


def front(pair=25.0, load=5.0, second=28.0):
    return {"xin": device(pair, 24, 1), "xfb": device(pair, 24, 1), "xloada": device(load, 0.5, 10),
            "xloadb": device(load, 0.5, 10), "xsa": device(second, 4, 1, 0.1e-6), "xsb": device(second, 4, 1, 0.1e-6)}


def trip_point(half, balanced, pair=25.0, load=5.0, second=28.0):
    point = {key: device(10.0, 2, 2, 0.1e-6) for key in hand2.KIND}
    point.update({f"{half}.{name}": value for name, value in front(pair, load, second).items()})
    other = "N" if balanced == "P" else "P"
    up, down = hand2.COMPARATORS[other]
    point[f"{half}.{up}"] = device(10.0, 2, 2, 0.12e-6)
    point[f"{half}.{down}"] = device(10.0, 2, 2, 0.08e-6)
    return point


def cell_lines(text, subckt):
    # the first line of each device, which is the two-stage branch where the cell draws a third stage
    body = text.split(f".subckt {subckt} ")[1].split(".ends")[0]
    lines = {}
    for line in body.splitlines():
        if line.startswith("x"):
            lines.setdefault(line.split()[0], line)
    return lines


class BalanceTest(unittest.TestCase):
    def test_crossing_in_both_directions(self):
        difference = np.arange(-10e-3, 10e-3 + 1e-6, 1e-3)
        rising = 100e-9 + 2e-6 * (difference - 1.25e-3)
        for a, b in ((rising, np.full_like(difference, 100e-9)), (np.full_like(difference, 100e-9), rising)):
            self.assertAlmostEqual(raw.balance(difference, -a, -b), 1.25e-3)

    def test_no_crossing_fails(self):
        difference = np.arange(-10e-3, 10e-3 + 1e-6, 1e-3)
        with self.assertRaises(figures.FigureError):
            raw.balance(difference, difference + 1.0, np.zeros_like(difference))

    def test_two_crossings_fail(self):
        difference = np.arange(-10e-3, 10e-3 + 1e-6, 1e-3)
        with self.assertRaises(figures.FigureError):
            raw.balance(difference, difference ** 2, np.full_like(difference, 1e-5))

    def test_falling_or_unequal_sweep_fails(self):
        difference = np.arange(-10e-3, 10e-3 + 1e-6, 1e-3)
        with self.assertRaises(figures.FigureError):
            raw.balance(difference[::-1], difference, np.zeros_like(difference))
        with self.assertRaises(figures.FigureError):
            raw.balance(difference, difference[:-1], np.zeros_like(difference))

    def test_current_that_is_not_a_number_fails(self):
        difference = np.arange(-10e-3, 10e-3 + 1e-6, 1e-3)
        branch = difference.copy()
        branch[3] = np.nan
        with self.assertRaises(figures.FigureError):
            raw.balance(difference, branch, np.zeros_like(difference))


class RawEstimateTest(unittest.TestCase):
    def test_pair_offset_by_hand(self):
        result = raw.parts(front(), "xp", hand.kit_coefficients(KIT_TEXT))
        per_device = ((0.0045 / 24 ** 0.5 * 25) ** 2 + (0.004 / 24 ** 0.5) ** 2 + (3e-9 / 24e-6) ** 2
                      + (3e-9 / 1e-6) ** 2) ** 0.5
        self.assertAlmostEqual(result["pair_mv"], 2 ** 0.5 * per_device / 25 * 1e3)
        self.assertAlmostEqual(result["pair_mv"], 1.311, places=3)

    def test_load_and_second_pair_referred_to_the_input(self):
        result = raw.parts(front(), "xp", threshold_only())
        load = 0.004 / 5 ** 0.5 * 5
        second = 0.004 / 4 ** 0.5 * 28
        self.assertAlmostEqual(result["load_mv"], 2 ** 0.5 * load / 5 * 5 / 25 * 1e3)
        self.assertAlmostEqual(result["second_mv"], 2 ** 0.5 * second / 28 / (25 / 5) * 1e3)
        self.assertAlmostEqual(result["hand_mv"], math.sqrt(result["pair_mv"] ** 2 + result["load_mv"] ** 2
                                                            + result["second_mv"] ** 2))

    def test_kinds_of_the_nmos_input_half(self):
        coefficients = threshold_only()
        coefficients["pmos", "delvto"] = 0.008
        one, other = raw.parts(front(), "xp", coefficients), raw.parts(front(), "xn", coefficients)
        self.assertAlmostEqual(other["pair_mv"], one["pair_mv"] / 2)
        self.assertAlmostEqual(other["load_mv"], one["load_mv"] * 2)

    def test_agreement_just_inside_and_past_in_both_senses(self):
        offsets = np.array([-1.0, 1.0]) / 2 ** 0.5
        for value, agrees in ((1.49, True), (1.51, False), (0.67, True), (0.66, False)):
            row, inside = raw.compare({"hand_mv": value}, offsets)
            self.assertEqual((inside, row["agrees"]), (agrees, "yes" if agrees else "no"), value)
            self.assertAlmostEqual(row["ratio"], value)

    def test_no_spread_fails(self):
        with self.assertRaises(figures.FigureError):
            raw.compare({"hand_mv": 1.0}, np.zeros(40))

    def test_missing_sample_fails(self):
        results = {s: 0.1 * s for s in range(1, 41)}
        del results[17]
        with self.assertRaisesRegex(figures.FigureError, "17"):
            raw.sample_offsets(results, 40)

    def test_short_run_fails(self):
        with self.assertRaisesRegex(figures.FigureError, "5, "):
            raw.sample_offsets({s: 0.1 * s for s in range(1, 5)}, 40)

    def test_unexpected_sample_or_number_fails(self):
        with self.assertRaises(figures.FigureError):
            raw.sample_offsets({s: 0.1 * s for s in range(1, 42)}, 40)
        with self.assertRaises(figures.FigureError):
            raw.sample_offsets({1: 0.1, 2: float("nan")}, 2)

    def test_garbled_operating_point_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "rawop.dat").write_text("1 2 3\n")
            with self.assertRaises(figures.FigureError):
                raw.front_point(Path(folder))
            (Path(folder) / "raw.dat").write_text("not a number\n")
            with self.assertRaises(figures.FigureError):
                raw.sweep_offset(Path(folder))


class StructureTest(unittest.TestCase):
    def test_two_stages_with_copies_in_each_half_pass(self):
        hand2.check_structure({**run.BASE, **run.CASES[run.BEST_TWO_STAGE]})

    def test_third_stage_or_one_set_of_copies_fails(self):
        for group in ("gain_2", "shared_1"):
            with self.assertRaises(figures.FigureError):
                hand2.check_structure({**run.BASE, **run.CASES[run.GROUPS_OF_CASES[group][0]]})


class RawDeckTest(unittest.TestCase):
    def test_front_end_follows_the_cell(self):
        cell = (Path(run.HERE) / "cell.sp").read_text()
        deck = (Path(run.HERE) / "raw.sp").read_text()
        halves = deck.split(".if (level < 1.65)\n")[1].split(".endif\n.else\n")
        for subckt, text, suffix in (("ptwo", halves[0], "p"), ("ntwo", halves[1], "n")):
            drawn = {line.split()[0]: line for line in text.splitlines() if line.startswith("x")}
            lines = cell_lines(cell, subckt)
            for name in (*raw.FRONT, "xtail", "xtail2", "xtail2a", "xtail2b"):
                line = lines[name]
                expected = re.sub(r"\b(wl|w2|w1)\b", rf"\g<1>{suffix}", line.replace(" vss", " 0"))
                if name in raw.FRONT:
                    self.assertEqual(drawn[name], expected.replace(" mm_ok=0", ""), name)
                else:
                    self.assertEqual(drawn[name].replace(" mm_ok=0", ""), expected, name)
            self.assertEqual(sorted(set(raw.FRONT) - set(drawn)), [])
            for name in raw.FRONT:
                self.assertIn(f"sg13_hv_{raw.KIND['x' + suffix][name]}", drawn[name])

    def test_tails_and_bias_are_drawn_without_mismatch(self):
        deck = (Path(run.HERE) / "raw.sp").read_text()
        for line in deck.splitlines():
            if line.split()[:1] and line.split()[0] in ("xbias", "xref", "xrefd", "xtail", "xtail2", "xtail2a",
                                                         "xtail2b"):
                self.assertIn("mm_ok=0", line)

    def test_operating_point_columns_follow_the_deck(self):
        deck = (Path(run.HERE) / "raw.sp").read_text()
        written = re.search(r"^wrdata rawop\.dat (.*)$", deck, re.M).group(1).split()
        self.assertEqual(written, [f"{q}_{name}" for name in raw.FRONT for q in ("gm", "ids", "w", "l")])


class SigmaDeckTest(unittest.TestCase):
    def test_columns_and_kinds_follow_the_deck_and_the_cell(self):
        deck = (Path(run.HERE) / "sigma2.sp").read_text()
        written = re.search(r"^wrdata sigma2\.dat (.*)$", deck, re.M).group(1).split()
        self.assertEqual(written, [f"{q}_{key.replace('.', '_')}" for key in hand2.KIND
                                   for q in ("gm", "ids", "w", "l")])
        cell = (Path(run.HERE) / "cell.sp").read_text()
        lines = {"xp": cell_lines(cell, "ptwo"), "xn": cell_lines(cell, "ntwo")}
        for key, kind in hand2.KIND.items():
            half, name = key.split(".")
            self.assertIn(f"sg13_hv_{kind}", lines[half][name], key)
            self.assertIn(f"@n.xb.{key}.nsg13_hv_{kind}[gm]", deck)

    def test_node_voltages_name_nodes_of_the_cell(self):
        deck = (Path(run.HERE) / "sigma2.sp").read_text()
        cell = (Path(run.HERE) / "cell.sp").read_text()
        nodes = re.search(r"^wrdata nodes2\.dat (.*)$", deck, re.M).group(1).split()
        self.assertEqual(len(nodes), 4)
        for node in nodes:
            path = re.fullmatch(r"v\(xb\.(.*)\)", node).group(1).split(".")
            subckt = {"": "buffer", "xp": "ptwo", "xn": "ntwo"}[".".join(path[:-1])]
            body = cell.split(f".subckt {subckt} ")[1].split(".ends")[0]
            ports = body.splitlines()[0].split("params:")[0].split()
            self.assertNotIn(path[-1], ports[1:], node)
            self.assertTrue(any(path[-1] in [word for word in line.split()[1:-1] if "=" not in word]
                                for line in body.splitlines() if line.startswith("x")), node)

    def test_side_devices_are_copies_of_the_diode_nodes(self):
        cell = (Path(run.HERE) / "cell.sp").read_text()
        for half, subckt in (("xp", "ptwo"), ("xn", "ntwo")):
            lines = cell_lines(cell, subckt)
            for comparator, names in hand2.SIDE_DEVICES[half].items():
                self.assertEqual(len(set(names)), 6)
                for name in hand2.COMPARATORS[comparator]:
                    self.assertIn(name, names)
                gates = {lines[name].split()[2] for name in names}
                self.assertEqual(gates, {"da", "db", "ca", "cb", "dn" if half == "xp" else "dp"}, (half, comparator))


class ComparatorTest(unittest.TestCase):
    def test_balanced_comparator_in_both_orders(self):
        for upper, lower in (("P", "N"), ("N", "P")):
            points = {"upper": trip_point("xp", upper), "lower": trip_point("xp", lower)}
            self.assertEqual(hand2.comparators(points, "xp"), {"upper": upper, "lower": lower})

    def test_one_comparator_at_both_trips_fails(self):
        points = {"upper": trip_point("xp", "P"), "lower": trip_point("xp", "P")}
        with self.assertRaises(figures.FigureError):
            hand2.comparators(points, "xp")

    def test_copy_without_current_fails(self):
        point = trip_point("xp", "P")
        point["xp.xdownn"]["ids"] = 0.0
        with self.assertRaises(figures.FigureError):
            hand2.imbalance(point, "xp", "N")


class TwoStageEstimateTest(unittest.TestCase):
    def test_window_gain_by_hand(self):
        self.assertAlmostEqual(hand2.window_gain(trip_point("xn", "P"), "xn"), 25 * 28 / 5)

    def test_side_sigma_by_hand(self):
        points = {"upper": trip_point("xp", "P"), "lower": trip_point("xp", "N")}
        result = hand2.estimate(points, "xp", threshold_only(), 1.5)
        self.assertAlmostEqual(result["upper_sigma_mv"], 6 ** 0.5 * 0.02 / 140 * 1e3)
        self.assertAlmostEqual(result["upper_sigma_mv"], 0.3499, places=4)
        self.assertAlmostEqual(result["window_sigma_mv"], 4 ** 0.5 * 0.02 / 140 * 1e3)
        self.assertAlmostEqual(result["closure_sigma"], 1.5 / result["window_sigma_mv"])
        self.assertEqual(result["upper_devices"], hand2.SIDE_DEVICES["xp"]["P"])

    def test_diodes_between_the_choppers_are_left_out(self):
        points = {"upper": trip_point("xn", "N"), "lower": trip_point("xn", "P")}
        result = hand2.estimate(points, "xn", threshold_only(), 1.5, gatechop=1)
        self.assertEqual(result["lower_devices"], ("xdownp", "xlink", "xdp", "xupp"))
        self.assertAlmostEqual(result["lower_sigma_mv"], 4 ** 0.5 * 0.02 / 140 * 1e3)
        self.assertAlmostEqual(result["window_sigma_mv"],
                               hand2.estimate(points, "xn", threshold_only(), 1.5)["window_sigma_mv"])

    def test_agreement_just_inside_and_past_in_both_senses(self):
        points = {"upper": trip_point("xp", "P"), "lower": trip_point("xp", "N")}
        estimate = hand2.estimate(points, "xp", threshold_only(), 1.5)
        for value, agrees in ((1.49, True), (1.51, False), (0.67, True), (0.66, False)):
            simulated = {figure: estimate[figure] for figure in
                         ("lower_sigma_mv", "upper_sigma_mv", "window_sigma_mv", "closure_sigma")}
            simulated["lower_sigma_mv"] = estimate["lower_sigma_mv"] / value
            rows, agreed = hand.compare(estimate, simulated)
            self.assertEqual(agreed, agrees, value)
            self.assertEqual(rows[0]["agrees"], "yes" if agrees else "no")


def record(count=40, level=0.1):
    rng = np.random.default_rng(11)
    return {f"s{s:02d}": {f"deadzone_{level:g}": {"lower_device_mv": -1.0 + 0.2 * rng.standard_normal(),
                                                 "upper_device_mv": 0.6 + 0.3 * rng.standard_normal(),
                                                 "window_mv": 1.6},
                         "hold_0.1_small_up_+0u": {"iq_ua": 3.0}}
            for s in range(1, count + 1)}


class RecordTest(unittest.TestCase):
    def test_statistics_of_the_record(self):
        data = record()
        result = hand2.record_statistics(data, 0.1, 40)
        upper = [data[f"s{s:02d}"]["deadzone_0.1"]["upper_device_mv"] for s in range(1, 41)]
        self.assertAlmostEqual(result["upper_sigma_mv"], np.std(upper, ddof=1))
        self.assertAlmostEqual(result["upper_mean_mv"], np.mean(upper))

    def test_missing_sample_fails(self):
        data = record()
        del data["s23"]
        with self.assertRaisesRegex(figures.FigureError, "23"):
            hand2.record_statistics(data, 0.1, 40)

    def test_short_run_fails(self):
        with self.assertRaises(figures.FigureError):
            hand2.record_statistics(record(count=4), 0.1, 40)

    def test_record_of_another_level_fails(self):
        with self.assertRaises(figures.FigureError):
            hand2.record_statistics(record(level=3.2), 0.1, 40)

    def test_garbled_record_fails(self):
        garbled = []
        for change in ({"s05": "text"}, {"x05": record()["s05"]}, {"s05": {"deadzone_0.1": {"error": "ngspice"}}},
                       {"s05": {"deadzone_0.1": {"lower_device_mv": "low", "upper_device_mv": 0.5}}},
                       {"s05": {"deadzone_0.1": {"upper_device_mv": 0.5}}}):
            data = record()
            del data["s05"]
            garbled.append(dict(data, **change))
        garbled.append(["s01"])
        for data in garbled:
            with self.assertRaises(figures.FigureError, msg=str(data)[:60]):
                hand2.record_statistics(data, 0.1, 40)

    def test_garbled_operating_point_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "sigma2.dat").write_text("1 2 3 4\n")
            with self.assertRaises(figures.FigureError):
                hand2.operating_point(Path(folder))


if __name__ == "__main__":
    unittest.main()
