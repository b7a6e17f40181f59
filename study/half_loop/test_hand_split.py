import math
import tempfile
import unittest
from pathlib import Path

import figures
import hand_split

COEFFICIENTS = {(kind, quantity): value for kind in ("nmos", "pmos")
                for quantity, value in (("delvto", 0.005), ("factuo", 0.0), ("dw", 0.0), ("dl", 0.0))}


def device(gm_id=25.0, ids=1e-6, w=1e-6, l=1e-6, gds=1e-9):
    return {"gm": gm_id * ids, "ids": ids, "gds": gds, "w": w, "l": l}


class DeckTest(unittest.TestCase):
    def test_deck_reads_every_device_of_both_types(self):
        text = "title\nxb stuff\n.control\nop\n.endc\n.end\n"
        deck, names = hand_split.op_deck(text, True)
        self.assertEqual(len(names), 6 * len(hand_split.QUANTITIES))
        self.assertIn("let gm_xlimitn = @n.xb.xo.xlimitn.nsg13_hv_nmos[gm]", deck)
        self.assertIn("let gds_xsmallp = @n.xb.xo.xsmallp.nsg13_hv_pmos[gds]", deck)
        self.assertEqual(deck.count(".control"), 1)
        self.assertTrue(deck.rstrip().endswith(".end"))
        _, names = hand_split.op_deck(text, False)
        self.assertFalse(any("xlimit" in name for name in names))

    def test_short_or_garbled_operating_point_fails(self):
        _, names = hand_split.op_deck(".control\n", False)
        for text in ("1 2 3\n", " ".join(["0", "x"] * len(names)) + "\n", ""):
            with tempfile.TemporaryDirectory() as folder:
                path = Path(folder) / "splitop.dat"
                path.write_text(text)
                with self.assertRaises(figures.FigureError):
                    hand_split.read_op(path, names)

    def test_operating_point_by_device(self):
        _, names = hand_split.op_deck(".control\n", False)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "splitop.dat"
            path.write_text(" ".join(f"0 {-(n + 1)}" for n in range(len(names))) + "\n")
            point = hand_split.read_op(path, names)
        self.assertEqual(point["xsmallp"]["gm"], 1.0)
        self.assertEqual(point["xoutn"]["l"], float(len(names)))


class SigmaTest(unittest.TestCase):
    def test_branch_without_limiter_is_the_device(self):
        # 5 mV um over 1 um2 at gm/ID 25: 12.5 %
        self.assertAlmostEqual(hand_split.branch_sigma(device(), None, "nmos", COEFFICIENTS), 0.125)

    def test_limiter_degenerates_the_small_stage(self):
        # gm_small 25 uA/V against a limiter gds of 25 uA/V: both sigmas of 12.5 % weigh half each
        small, limiter = device(), device(gds=25e-6)
        self.assertAlmostEqual(hand_split.branch_sigma(small, limiter, "nmos", COEFFICIENTS),
                               math.sqrt(2) * 0.125 / 2)
        with self.assertRaises(figures.FigureError):
            hand_split.branch_sigma(small, device(gds=0.0), "nmos", COEFFICIENTS)

    def test_share_sigma_by_hand(self):
        # small stage 1 um2 at 12.5 %, big stage 4 um2 at 6.25 %, share 0.25: 0.75 sqrt(12.5^2 + 6.25^2) %
        point = {"xsmalln": device(ids=0.25e-6), "xoutn": device(ids=0.75e-6, w=4e-6)}
        share, sigma, small, big = hand_split.share_sigma(point, "nmos", COEFFICIENTS, False)
        self.assertAlmostEqual(share, 0.25)
        self.assertAlmostEqual(big, 0.0625)
        self.assertAlmostEqual(sigma, 0.75 * math.hypot(0.125, 0.0625))


class CompareTest(unittest.TestCase):
    def test_slope_in_both_orders(self):
        self.assertAlmostEqual(hand_split.margin_slope(40.0, 50.0), 10.0 / (2 * math.log(1.1)))
        self.assertAlmostEqual(hand_split.margin_slope(50.0, 40.0), -10.0 / (2 * math.log(1.1)))
        with self.assertRaises(figures.FigureError):
            hand_split.margin_slope(math.nan, 40.0)

    def test_just_past_the_agreement_in_both_senses(self):
        for hand_value, simulated, agrees in ((1.49, 1.0, True), (1.51, 1.0, False), (1.0, 1.49, True),
                                              (1.0, 1.51, False)):
            self.assertEqual(hand_split.compare(hand_value, simulated, "x")[1], agrees, (hand_value, simulated))
        with self.assertRaises(figures.FigureError):
            hand_split.compare(1.0, 0.0, "x")

    def test_spread_needs_three_finite_samples(self):
        self.assertAlmostEqual(hand_split.spread([1.0, 2.0, 3.0], "x"), 1.0)
        for values in ([1.0, 2.0], [1.0, math.nan, 3.0], [1.0, "2", 3.0]):
            with self.assertRaises(figures.FigureError):
                hand_split.spread(values, "x")

    def test_sample_without_the_run_fails(self):
        record = {"s01": {"fbloop_0.1_sink": {"pm_deg": 50.0, "drop_mv": 5.0}}, "s02": {}}
        with self.assertRaises(figures.FigureError):
            hand_split.sample_figures(record, "fbloop_0.1_sink", -1e-6)
        record["s02"] = {"fbloop_0.1_sink": {"error": "ngspice returned 1"}}
        with self.assertRaises(figures.FigureError):
            hand_split.sample_figures(record, "fbloop_0.1_sink", -1e-6)
        record["s02"] = {"fbloop_0.1_sink": {"pm_deg": 48.0, "drop_mv": 5.5}}
        # 5 mV across r_s at a 1 uA load is 5 kOhm, whatever the sign of the load
        self.assertEqual(hand_split.sample_figures(record, "fbloop_0.1_sink", -1e-6), ([50.0, 48.0], [5.0, 5.5]))

    def test_scaled_r_c_and_tracking_switches(self):
        fixed = hand_split.scaled({"rc": 20e3, "rckind": 2, "track": 0}, 1.1)
        self.assertAlmostEqual(fixed["rc"], 22e3)
        self.assertEqual(fixed["track"], 0)
        tracking = hand_split.scaled({"rc": 200e3, "rckind": 4, "track": 3}, 1.1)
        self.assertAlmostEqual(tracking["rc"], 220e3)
        self.assertAlmostEqual(tracking["track"], 3 / 1.1)


if __name__ == "__main__":
    unittest.main()
