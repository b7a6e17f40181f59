import math
import re
import tempfile
import unittest
from pathlib import Path

import numpy as np

import figures
import hand
import hand2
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
    body = text.split(f".subckt {subckt} ")[1].split(".ends")[0]
    return {line.split()[0]: line for line in body.splitlines() if line.startswith("x")}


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

    def test_side_devices_are_copies_of_the_diode_nodes(self):
        cell = (Path(run.HERE) / "cell.sp").read_text()
        for half, subckt in (("xp", "ptwo"), ("xn", "ntwo")):
            lines = cell_lines(cell, subckt)
            for comparator, names in hand2.SIDE_DEVICES[half].items():
                self.assertEqual(len(set(names)), 6)
                for name in hand2.COMPARATORS[comparator]:
                    self.assertIn(name, names)
                gates = {lines[name].split()[2] for name in names}
                self.assertEqual(gates, {"da", "db", "dn" if half == "xp" else "dp"}, (half, comparator))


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
