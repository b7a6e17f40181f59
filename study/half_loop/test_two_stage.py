import os
import subprocess
import tempfile
import unittest
from pathlib import Path

import numpy as np

import figures
import run


def step_record(rise_both_ua, fall_both_ua):
    time = np.linspace(0.0, 11e-6, 11001)
    pmos = np.where((time > 1e-6) & (time < 2e-6), 300e-6, 0.0)
    nmos = np.where((time > 6e-6) & (time < 7e-6), -300e-6, 0.0)
    pmos = np.where((time > 6e-6) & (time < 7e-6), fall_both_ua * 1e-6, pmos)
    nmos = np.where((time > 1e-6) & (time < 2e-6), -rise_both_ua * 1e-6, nmos)
    return time, pmos, nmos


EDGES = [(1e-6, 0.1, 3.2), (6e-6, 3.2, 0.1)]


class ThroughTest(unittest.TestCase):
    def test_charge_of_both_devices_together(self):
        time, pmos, nmos = step_record(10.0, 2.0)
        result = figures.through_charge(time, pmos, nmos, EDGES)
        self.assertAlmostEqual(result["through_rise_pc"], 10.0, delta=0.05)
        self.assertAlmostEqual(result["through_fall_pc"], 2.0, delta=0.05)

    def test_larger_edge_in_both_orders(self):
        for rise, fall in ((15.1, 4.0), (4.0, 15.1)):
            time, pmos, nmos = step_record(rise, fall)
            result = figures.through_charge(time, pmos, nmos, EDGES)
            self.assertAlmostEqual(result["through_pc"], 15.1, delta=0.05)
            self.assertFalse(figures.judge("through_pc", [result["through_pc"]], figures.TWO_STAGE_LIMITS)[1])

    def test_one_device_alone_passes_no_charge(self):
        time, pmos, nmos = step_record(0.0, 0.0)
        self.assertEqual(figures.through_charge(time, pmos, nmos, EDGES)["through_pc"], 0.0)

    def test_broken_records_fail(self):
        time, pmos, nmos = step_record(1.0, 1.0)
        for record in ((time, pmos[:-1], nmos), (time, pmos, np.where(time > 3e-6, np.nan, nmos))):
            with self.assertRaises(figures.FigureError):
                figures.through_charge(*record, EDGES)
        with self.assertRaises(figures.FigureError):
            figures.through_charge(time, pmos, nmos, EDGES[:1])
        with self.assertRaises(figures.FigureError):
            figures.through_charge(time, pmos, nmos, [(1e-6, 0.1, 3.2), (12e-6, 3.2, 0.1)])


class SupplyChargeTest(unittest.TestCase):
    def record(self):
        # 3 uA standing, 155 pC into the ladder over 5 us and 10 pC through both devices in the first 1 us
        time = np.linspace(0.0, 11e-6, 11001)
        supply = np.full(time.size, 3e-6)
        supply += np.where((time > 1e-6) & (time < 6e-6), 31e-6, 0.0)
        supply += np.where((time > 1e-6) & (time < 2e-6), 10e-6, 0.0)
        supply += np.where((time > 6e-6) & (time < 7e-6), 4e-6, 0.0)
        rise = 0.1 + 3.1 * (1.0 - np.exp(-np.clip(time - 1e-6, 0.0, None) / 0.4e-6))
        far = np.where(time <= 6e-6, rise, 0.1 + 3.1 * np.exp(-np.clip(time - 6e-6, 0.0, None) / 0.4e-6))
        return time, supply, far

    def test_hand_calculation(self):
        time, supply, far = self.record()
        result = figures.supply_charge(time, supply, far, EDGES, 50e-12)
        self.assertAlmostEqual(result["supply_rise_pc"], 10.0, delta=0.1)
        self.assertAlmostEqual(result["supply_fall_pc"], 4.0, delta=0.1)

    def test_no_record_before_the_step_fails(self):
        time, supply, far = self.record()
        keep = time > 0.8e-6
        with self.assertRaises(figures.FigureError):
            figures.supply_charge(time[keep], supply[keep], far[keep], EDGES, 50e-12)

    def test_unequal_lengths_fail(self):
        time, supply, far = self.record()
        with self.assertRaises(figures.FigureError):
            figures.supply_charge(time, supply, far[:-1], EDGES, 50e-12)


class FadeTest(unittest.TestCase):
    inputs = np.linspace(0.05, 3.25, 641)

    def test_half_current_level_of_each_half(self):
        pmos = np.interp(self.inputs, [0.0, 2.5, 2.9, 3.3], [0.6e-6, 0.6e-6, 0.0, 0.0])
        nmos = np.interp(self.inputs, [0.0, 0.4, 0.8, 3.3], [0.0, 0.0, 0.6e-6, 0.6e-6])
        self.assertAlmostEqual(figures.fade_level(self.inputs, pmos, "p"), 2.7, places=3)
        self.assertAlmostEqual(figures.fade_level(self.inputs, nmos, "n"), 0.6, places=3)
        self.assertAlmostEqual(figures.fade_level(self.inputs, pmos, "p", fraction=0.9), 2.54, places=3)

    def test_half_that_never_fades_fails(self):
        flat = np.full(self.inputs.size, 0.6e-6)
        for half in ("p", "n"):
            with self.assertRaises(figures.FigureError):
                figures.fade_level(self.inputs, flat, half)

    def test_broken_sweeps_fail(self):
        pmos = np.interp(self.inputs, [0.0, 2.5, 2.9, 3.3], [0.6e-6, 0.6e-6, 0.0, 0.0])
        with self.assertRaises(figures.FigureError):
            figures.fade_level(self.inputs, pmos, "x")
        with self.assertRaises(figures.FigureError):
            figures.fade_level(self.inputs[:100], pmos[:100], "p")
        with self.assertRaises(figures.FigureError):
            figures.fade_level(self.inputs, np.where(self.inputs > 3.0, np.nan, pmos), "p")
        with self.assertRaises(figures.FigureError):
            figures.fade_level(self.inputs, np.zeros(self.inputs.size), "p")


LISTING = """   348 : n.xb.xbias.nsg13_hv_pmos bias bias vdd vdd xb.xbias:sg13g2_hv_pmos_psp w=2e-06
   348 : n.xb.xp.xtail.nsg13_hv_pmos xb.xp.tail bias vdd vdd xb.xp.xtail:sg13g2_hv_pmos_psp w=6e-06
   223 : n.xb.xp.xloada.nsg13_hv_nmos xb.xp.la xb.xp.la 0 0 xb.xp.xloada:sg13g2_hv_nmos_psp w=5e-07
   223 : n.xb.xclamps.xclampn.nsg13_hv_nmos vdd xb.xclamps.refn xb.gn 0 xb.xclamps.xclampn:psp w=5e-07
   224 : n.xb.xo.xoutp.nsg13_hv_pmos xb.drv xb.gp xb.xo.sp vdd xb.xo.xoutp:psp w=8e-06
"""


class BudgetTest(unittest.TestCase):
    def test_devices_on_the_supply(self):
        names = [device[0] for device in figures.supply_devices(LISTING)]
        self.assertEqual(names, ["n.xb.xbias.nsg13_hv_pmos", "n.xb.xp.xtail.nsg13_hv_pmos",
                                 "n.xb.xclamps.xclampn.nsg13_hv_nmos"])

    def test_garbled_or_empty_listing_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.supply_devices("   12 : n.xb.xp.xtail vdd\n")
        with self.assertRaises(figures.FigureError):
            figures.supply_devices("   12 : vdd vdd 0 3.3\n")

    def test_branches(self):
        devices = figures.supply_devices(LISTING)
        lines = figures.branch_budget(devices, [-0.2e-6, -0.6e-6, 0.02e-6], run.BRANCHES)
        self.assertEqual(sorted(lines), ["bias input", "clamps and replicas", "first pairs"])
        for line, value in (("bias input", 0.2), ("first pairs", 0.6), ("clamps and replicas", 0.02)):
            self.assertAlmostEqual(lines[line], value)

    def test_device_of_no_branch_fails(self):
        devices = figures.supply_devices(LISTING.replace("xp.xtail", "xp.xunknown"))
        with self.assertRaises(figures.FigureError):
            figures.branch_budget(devices, [0.2e-6, 0.6e-6, 0.02e-6], run.BRANCHES)

    def test_missing_or_garbled_current_fails(self):
        devices = figures.supply_devices(LISTING)
        with self.assertRaises(figures.FigureError):
            figures.branch_budget(devices, [0.2e-6, 0.6e-6], run.BRANCHES)
        with self.assertRaises(figures.FigureError):
            figures.branch_budget(devices, [0.2e-6, float("nan"), 0.02e-6], run.BRANCHES)

    def write(self, folder, supply_ua, level):
        devices = figures.supply_devices(LISTING)
        (folder / "budget.dat").write_text(" ".join(f"0 {v:g}" for v in (
            supply_ua * 1e-6, -0.01e-6, 1.5, 1.0, 1.1, 0.5, 2.4, 2.3)) + "\n")
        (folder / "currents.dat").write_text(" ".join(f"0 {v:g}" for v in (-0.2e-6, -0.6e-6, 0.02e-6)) + "\n")
        return run.budget(folder, {"devices": devices, "level": level})

    def test_branches_add_up_to_the_supply(self):
        with tempfile.TemporaryDirectory() as folder:
            result = self.write(Path(folder), 0.83, 0.1)
            self.assertAlmostEqual(result["budget output devices"], 0.01)
            self.assertAlmostEqual(result["vds_mv"], 400.0)
            self.assertAlmostEqual(result["vds_n_mv"], 1800.0)
            self.assertNotIn("vds_mv", self.write(Path(folder), 0.83, 1.65))
            self.assertAlmostEqual(self.write(Path(folder), 0.83, 3.2)["vds_mv"], 1800.0)
            with self.assertRaises(figures.FigureError):
                self.write(Path(folder), 0.9, 0.1)

    def test_garbled_operating_point_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "budget.dat").write_text("0 1 2 x\n")
            (Path(folder) / "currents.dat").write_text("0 1\n")
            with self.assertRaises(figures.FigureError):
                run.budget(Path(folder), {"devices": [("n.xb.xbias.n", "bias", "bias", "vdd", "vdd")],
                                          "level": 0.1})


def entries(sides, ioff, iq=3.0):
    result = {f"deadzone_{level}": {"lower_device_mv": low, "upper_device_mv": high, "window_mv": high - low}
              for level, (low, high) in zip(("0.1", "1.65", "3.2", "fade_p", "fade_n"), sides)}
    result.update({f"hold_{n}": {"ripple_mv": 0.1, "far_error_mv": 0.5, "iq_ua": iq, "ioutp_ua": p, "ioutn_ua": n}
                   for n, (p, n) in enumerate(ioff)})
    result["step"] = {"settle_us": 2.0, "overshoot_mv": 10.0, "turnoff_us": 0.4, "through_pc": 5.0}
    result["loop_0.1_sink"] = {"pm_deg": 50.0, "ugf_mhz": 1.0}
    result["budget_0.1"] = {"vds_mv": 300.0}
    return result


class TwoStageSummaryTest(unittest.TestCase):
    case = "prototype"

    def test_prototype_is_judged_as_two_stage(self):
        self.assertTrue(run.two_stage(self.case))
        self.assertFalse(run.two_stage("start"))

    def test_worst_device_in_both_orders(self):
        for ioff in (((0.01, 0.0501),), ((0.0501, 0.01),), ((0.01, 0.02), (0.0501, 0.0))):
            row, failed, _ = run.summarize(self.case, "ss_hot", entries(((-1, 1),) * 5, ioff))
            self.assertAlmostEqual(row["ioff_na"], 50.1)
            self.assertEqual(failed, ["ioff_na"])
        row, failed, _ = run.summarize(self.case, "ss_hot", entries(((-1, 1),) * 5, ((0.0499, 0.0499),)))
        self.assertEqual(failed, [])

    def test_worst_side_over_levels_in_both_orders(self):
        for sides in (((-1, 1), (-1.81, 1), (-1, 1), (-1, 1), (-1, 1)),
                      ((-1, 1), (-1, 1), (-1, 1), (-1, 1), (-1.81, 1)),
                      ((-1, 1.81), (-1, 1), (-1, 1), (-1, 1), (-1, 1))):
            row, failed, _ = run.summarize(self.case, "ss_hot", entries(sides, ((0.01, 0.01),)))
            self.assertAlmostEqual(abs(row["side_mv"]), 1.81)
            self.assertEqual(failed, ["side_mv"])

    def test_closed_window_at_any_level_fails(self):
        for position in range(5):
            sides = [(-1, 1)] * 5
            sides[position] = (0.5, 0.5)
            row, failed, _ = run.summarize(self.case, "ss_hot", entries(sides, ((0.01, 0.01),)))
            self.assertEqual((row["window_mv"], failed), (0.0, ["window_mv"]))
        sides = [(-1, 1)] * 4 + [(0.5, 0.51)]
        self.assertEqual(run.summarize(self.case, "ss_hot", entries(sides, ((0.01, 0.01),)))[1], [])

    def test_current_ceiling_is_lower_at_tt(self):
        result = entries(((-1, 1),) * 5, ((0.01, 0.01),), iq=3.51)
        self.assertEqual(run.summarize(self.case, "tt", result)[1], ["iq_ua"])
        self.assertEqual(run.summarize(self.case, "ss_hot", result)[1], [])
        result = entries(((-1, 1),) * 5, ((0.01, 0.01),), iq=3.49)
        self.assertEqual(run.summarize(self.case, "tt", result)[1], [])

    def test_compact_rows(self):
        result = entries(((-1, 1),) * 5, ((0.01, 0.01),), iq=3.01)
        self.assertEqual(run.summarize(self.case, "compact_tt", result)[1], ["iq_ua"])
        result["step"]["settle_us"] = 2.01
        self.assertEqual(run.summarize(self.case, "compact_tt", result)[1], ["settle_us", "iq_ua"])

    def test_just_past_each_new_limit(self):
        for figure, failing, passing in (("turnoff_us", 0.601, 0.599), ("through_pc", 15.01, 14.99),
                                         ("ioff_na", 50.1, 49.9), ("side_mv", -1.81, 1.79),
                                         ("window_mv", 0.0, 0.01), ("vds_mv", 149.9, 150.1)):
            self.assertFalse(figures.judge(figure, [failing], figures.TWO_STAGE_LIMITS)[1], figure)
            self.assertTrue(figures.judge(figure, [passing], figures.TWO_STAGE_LIMITS)[1], figure)
        self.assertFalse(figures.judge("turnoff_us", [float("inf")], figures.TWO_STAGE_LIMITS)[1])

    def test_headroom_of_the_working_pair_in_both_orders(self):
        for values in ((149.0, 300.0), (300.0, 149.0)):
            result = entries(((-1, 1),) * 5, ((0.01, 0.01),))
            result["budget_0.1"], result["budget_3.2"] = {"vds_mv": values[0]}, {"vds_mv": values[1]}
            row, failed, _ = run.summarize(self.case, "ss_hot", result)
            self.assertEqual((row["vds_mv"], failed), (149.0, ["vds_mv"]))

    def test_missing_bench_is_not_a_pass(self):
        result = entries(((-1, 1),) * 5, ((0.01, 0.01),))
        result["deadzone_fade_p"] = {"error": "fade: the pmos-input half does not fade within the sweep"}
        self.assertEqual(run.summarize(self.case, "tt", result)[2], ["deadzone_fade_p"])


class PlanTest(unittest.TestCase):
    def test_fade_levels_only_for_two_stage(self):
        params = {**run.BASE, **run.CASES["prototype"]}
        names = [name for _, name, _ in run.deadzone_runs(params)]
        self.assertEqual(names[-2:], ["deadzone_fade_p", "deadzone_fade_n"])
        self.assertNotIn("deadzone_fade_p", [name for _, name, _ in run.deadzone_runs(run.BASE)])
        self.assertEqual([name for _, name, _ in run.budget_runs(params)], ["budget_0.1", "budget_1.65", "budget_3.2"])

    def test_bias_scale_only_where_asked(self):
        setting = run.condition("sf_hot")
        self.assertAlmostEqual(run.bias_current(setting, {"scaled": 1}), 0.26e-6)
        self.assertAlmostEqual(run.bias_current(setting, {"scaled": 0}), 0.2e-6)
        self.assertAlmostEqual(run.bias_current(run.condition("compact_tt"), {"scaled": 1}), 0.2e-6)


RPPD_DECK = """rppd resistance at a corner
.lib cornerRES.lib {res}
.temp {temp}
vr a 0 1
xr a 0 0 rppd w=0.5u l=200u
.control
op
wrdata r.dat i(vr)
.endc
.end
"""


def simulate(files, deck, read):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise figures.FigureError("PDK_ROOT is not set, so the deck cannot be simulated")
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        (folder / ".spiceinit").write_bytes((Path(root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit").read_bytes())
        for name, text in files.items():
            (folder / name).write_text(text)
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                              env={**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"})
        if done.returncode != 0:
            raise figures.FigureError(f"ngspice returned {done.returncode}: {done.stdout[-300:]}")
        return read(folder)


def rppd_resistance(res, temp):
    current = simulate({"r.sp": RPPD_DECK.format(res=res, temp=temp)}, "r.sp",
                       lambda folder: figures.read_table(folder / "r.dat", 2, "rppd operating point")[0, 1])
    return 1.0 / abs(current)


WIDTH_LISTING = """
   283 : n.xb.xp.xr1n.nsg13_hv_nmos xb.xp.u1 xb.xp.dn 0 0 xb.xp.xr1n:sg13g2_hv_nmos_psp w=    2.9999999999999997e-07     l=    1.0e-05
   284 : n.xb.xo.xoutp.nsg13_hv_pmos xb.drv xb.gp xb.xo.sp vdd xb.xo.xoutp:sg13g2_hv_pmos_psp w=    8.0e-06     l=    5.0e-07
   285 : n.xb.xsense.xsensen.nsg13_hv_nmos xb.nsense xb.gn 0 0 xb.xsense.xsensen:sg13g2_hv_nmos_psp w=    2.9e-07     l=    5.0e-07
"""


class WidthTest(unittest.TestCase):
    def test_just_below_the_least_width(self):
        self.assertEqual(figures.narrow_devices(WIDTH_LISTING), [("n.xb.xsense.xsensen.nsg13_hv_nmos", 2.9e-07)])

    def test_garbled_or_empty_listing_fails(self):
        for text in ("", "   12 : n.xb.xp.xin.nsg13_hv_pmos a b c d model l=1e-06"):
            with self.assertRaises(figures.FigureError):
                figures.narrow_devices(text)

    def listing(self, case):
        setting = run.condition("tt")
        params = {**run.BASE, **run.CASES[case]}
        values = {**params, "rsec": setting["rsec"], "csec": setting["csec"],
                  "ibias": run.bias_current(setting, params), "level": 1.65}
        with tempfile.TemporaryDirectory() as folder:
            run.write_case(Path(folder), values)
            case_deck = (Path(folder) / "case.sp").read_text()
        files = {"cell.sp": (run.HERE / "cell.sp").read_text(), "budget.sp": (run.HERE / "budget.sp").read_text(),
                 "corner.sp": run.corner_deck(setting), "case.sp": case_deck}
        return simulate(files, "budget.sp", lambda folder: (folder / "listing.txt").read_text())

    def test_best_point_has_no_device_below_the_kit_width(self):
        self.assertEqual(figures.narrow_devices(self.listing(run.BEST_TWO_STAGE)), [])

    def test_prototype_draws_devices_below_the_kit_width(self):
        narrow = dict(figures.narrow_devices(self.listing("prototype")))
        self.assertAlmostEqual(narrow["n.xb.xp.xr1n.nsg13_hv_nmos"], 0.2e-6)
        self.assertAlmostEqual(narrow["n.xb.xclamps.xsink.nsg13_hv_nmos"], 0.1e-6)


class BiasScaleTest(unittest.TestCase):
    def test_scale_against_an_rppd_operating_point(self):
        typical = rppd_resistance("res_typ", 27)
        self.assertAlmostEqual(typical / 1e6, 0.1, delta=0.01)
        for name, setting in run.CORNERS.items():
            hand = (setting["temp"] + 273.15) / 300.15 * typical / rppd_resistance(setting["res"], setting["temp"])
            self.assertAlmostEqual(setting["scale"] / hand, 1.0, delta=0.01, msg=name)


if __name__ == "__main__":
    unittest.main()
