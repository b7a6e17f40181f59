import math
import tempfile
import unittest
from pathlib import Path

import numpy as np

import figures
import run
from test_run import measure_record
from test_two_stage import simulate


def tran_row(values):
    # one record row of tran.dat, every vector at its column after the time
    row = np.zeros(2 * run.TRAN_VECTORS)
    for vector, value in values.items():
        row[2 * vector + 1] = value
    return row.reshape(1, -1)


OUT, PMOS, NMOS, FB, SMALLP, SMALLN = 1, 6, 7, 12, 13, 14


class LimitTest(unittest.TestCase):
    def test_just_past_each_new_limit_in_both_senses(self):
        limits = figures.TWO_STAGE_LIMITS
        for figure, limit in (("inet_na", 25.0), ("rc_mv", 0.1), ("loop_gap_deg", 1.0)):
            for sign in (1.0, -1.0):
                self.assertFalse(figures.judge(figure, [sign * limit * 1.004], limits)[1], (figure, sign))
                self.assertTrue(figures.judge(figure, [sign * limit * 0.996], limits)[1], (figure, sign))

    def test_compact_ladder_halves_the_net_current(self):
        limits = run.limits_for(run.GROUPS_OF_CASES["split_4"][0], "compact_tt")
        self.assertFalse(figures.judge("inet_na", [12.51], limits)[1])
        self.assertTrue(figures.judge("inet_na", [-12.49], limits)[1])
        self.assertEqual(run.limits_for(run.GROUPS_OF_CASES["split_4"][0], "tt")["inet_na"], ("magnitude", 25.0))


class EndOfHoldTest(unittest.TestCase):
    def test_net_current_of_both_stages_in_both_senses(self):
        for pmos, nmos, net in ((30e-9, 10e-9, 20.0), (10e-9, 30e-9, -20.0)):
            result = run.end_of_record(tran_row({PMOS: pmos, NMOS: nmos}), split=3)
            self.assertAlmostEqual(result["inet_na"], net)
            self.assertAlmostEqual(result["ioutp_ua"], pmos * 1e6)

    def test_small_stage_and_its_drop_in_both_senses(self):
        for small_p, small_n in ((8e-9, 2e-9), (2e-9, 8e-9)):
            drop = (small_p - small_n) * 20e3
            result = run.end_of_record(tran_row({OUT: 1.65, FB: 1.65 + drop, SMALLP: small_p, SMALLN: small_n}), 3)
            self.assertAlmostEqual(result["small_na"], (small_p - small_n) * 1e9)
            self.assertAlmostEqual(result["rc_mv"], drop * 1e3)

    def test_no_drop_without_the_split(self):
        result = run.end_of_record(tran_row({OUT: 1.65, FB: 1.65}), split=0)
        self.assertNotIn("rc_mv", result)
        self.assertIn("inet_na", result)


def hold_entries(first, second, figure):
    return {"hold_0.1_full_down_+0u": {figure: first}, "hold_1.65_full_up_+0u": {figure: second}}


class WorstTest(unittest.TestCase):
    case = run.GROUPS_OF_CASES["split_4"][0]

    def test_worst_net_current_over_the_holds_in_both_orders(self):
        for first, second in ((-30.0, 20.0), (20.0, -30.0)):
            row, failed, _ = run.summarize(self.case, "tt", hold_entries(first, second, "inet_na"))
            self.assertEqual(row["inet_na"], -30.0)
            self.assertIn("inet_na", failed)

    def test_worst_drop_over_the_holds_in_both_orders(self):
        for first, second in ((0.05, -0.12), (-0.12, 0.05)):
            row, failed, _ = run.summarize(self.case, "tt", hold_entries(first, second, "rc_mv"))
            self.assertEqual(row["rc_mv"], -0.12)
            self.assertIn("rc_mv", failed)

    def test_least_margin_over_both_chop_phases_in_both_orders(self):
        for zero, one in ((50.0, 44.0), (44.0, 50.0)):
            entries = {"fbloop_1.65_sink": {"pm_deg": zero, "ugf_mhz": 1.0},
                       "fbloop_1.65_sink_phase1": {"pm_deg": one, "ugf_mhz": 2.0}}
            row, failed, _ = run.summarize(self.case, "tt", entries)
            self.assertEqual(row["pm_deg"], 44.0)
            self.assertEqual(row["ugf_mhz"], 1.0 if zero < one else 2.0)
            self.assertIn("pm_deg", failed)
            self.assertNotIn("loop_gap_deg", row)

    def test_gap_of_the_two_benches_in_both_orders(self):
        for out, fb in ((47.0, 45.5), (45.5, 47.0)):
            entries = {"loop_0.1_sink": {"pm_deg": out, "ugf_mhz": 1.0},
                       "loop_3.2_sink": {"pm_deg": 60.0, "ugf_mhz": 1.0},
                       "fbloop_0.1_sink": {"pm_deg": fb, "ugf_mhz": 1.0},
                       "fbloop_3.2_sink_phase1": {"pm_deg": 61.0, "ugf_mhz": 1.0}}
            row, failed, _ = run.summarize(self.case, "tt", entries)
            self.assertEqual((row["pm_out_deg"], row["pm_fb_deg"]), (out, fb))
            self.assertAlmostEqual(row["loop_gap_deg"], fb - out)
            self.assertIn("loop_gap_deg", failed)
            self.assertEqual(row["pm_deg"], 45.5)


class AgreementTest(unittest.TestCase):
    def test_least_of_each_bench(self):
        result = figures.loop_agreement([50.0, 46.0, 48.0], [47.0, 46.4])
        self.assertEqual((result["pm_out_deg"], result["pm_fb_deg"]), (46.0, 46.4))
        self.assertAlmostEqual(result["loop_gap_deg"], 0.4)

    def test_missing_or_garbled_margins_fail(self):
        for out, fb in (([], [45.0]), ([45.0], []), ([45.0], [math.nan]), ([float("inf")], [45.0]),
                        (["45"], [45.0])):
            with self.assertRaises(figures.FigureError):
                figures.loop_agreement(out, fb)


def window_sweep(drop):
    offset = np.linspace(-5e-3, 5e-3, 1001)
    pmos = 100e-9 * np.exp((offset - 1e-3) / 0.2e-3)
    nmos = 100e-9 * np.exp((-1.5e-3 - offset) / 0.2e-3)
    return offset, pmos, nmos, np.broadcast_to(np.asarray(drop, dtype=float), offset.shape)


class ReferredWindowTest(unittest.TestCase):
    def test_sides_at_out_without_a_drop(self):
        result = figures.device_window(*window_sweep(0.0)[:3])
        self.assertAlmostEqual(result["upper_device_mv"], 1.0, places=3)
        self.assertAlmostEqual(result["lower_device_mv"], -1.5, places=3)

    def test_constant_drop_moves_both_sides(self):
        offset, pmos, nmos, drop = window_sweep(0.5e-3)
        result = figures.device_window(offset, pmos, nmos, drop=drop)
        self.assertAlmostEqual(result["upper_device_mv"], 0.5, places=3)
        self.assertAlmostEqual(result["lower_device_mv"], -2.0, places=3)
        self.assertAlmostEqual(result["window_mv"], 2.5, places=3)

    def test_drop_read_at_each_edge(self):
        # the small stage sources at the upper edge and sinks at the lower one, so the window widens at fb
        offset, pmos, nmos, _ = window_sweep(0.0)
        drop = np.where(offset > 0.0, 0.3e-3, -0.2e-3)
        result = figures.device_window(offset, pmos, nmos, drop=drop)
        self.assertAlmostEqual(result["upper_device_mv"], 0.7, places=3)
        self.assertAlmostEqual(result["lower_device_mv"], -1.3, places=3)

    def test_short_or_garbled_drop_fails(self):
        offset, pmos, nmos, _ = window_sweep(0.0)
        with self.assertRaises(figures.FigureError):
            figures.device_window(offset, pmos, nmos, drop=np.zeros(offset.size - 1))
        drop = np.zeros(offset.size)
        drop[10] = math.nan
        with self.assertRaises(figures.FigureError):
            figures.device_window(offset, pmos, nmos, drop=drop)


class ShareTest(unittest.TestCase):
    def test_share_of_the_small_stage(self):
        self.assertAlmostEqual(figures.small_share(-0.75e-6, -0.25e-6), 0.25)
        self.assertAlmostEqual(figures.small_share(0.25e-6, 0.75e-6), 0.75)

    def test_no_current_or_garbled_current_fails(self):
        for big, small in ((0.0, 0.0), (math.nan, 1e-6), (1e-6, float("inf")), ("1e-6", 1e-6)):
            with self.assertRaises(figures.FigureError):
                figures.small_share(big, small)

    def test_fb_loop_reads_the_share_of_the_conducting_type(self):
        frequency = np.logspace(1, 9, 321)
        gain = 1e5 / (1j * frequency / 10.0) / (1 + 1j * frequency / 3e6)
        # the gain, then lines and gates at unity, each vector written as frequency, real and imaginary part
        text = "".join(" ".join(f"{x:.9g}" for x in (f, g.real, g.imag, f, 1, 0, f, 1, 0, f, 1, 0)) + "\n"
                       for f, g in zip(frequency, gain))
        # pmos big and small, then nmos big and small, as op.dat writes them, and fb 5 mV above out
        op = "0 1.65 0 2.9 0 0.4 0 3e-6 0 1e-6 0 3e-6 0 1e-7 0 1e-6 0 1.655\n"
        for load, share in ((1e-6, 0.25), (-1e-6, 1 / 11)):
            with tempfile.TemporaryDirectory() as folder:
                (Path(folder) / "fbloop.dat").write_text(text)
                (Path(folder) / "op.dat").write_text(op)
                result = run.measure(Path(folder), "fbloop", "fbloop_1.65_x",
                                     {"vin": 1.65, "iload": load, "split": 3, "rc": 20e3})
            self.assertAlmostEqual(result["small_share"], share)
            self.assertAlmostEqual(result["rs_kohm"], 20.0 * share)
            self.assertAlmostEqual(result["drop_mv"], 5.0)
        # the same bench at 30 nA keeps its figures apart from the row at 1 uA
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "fbloop.dat").write_text(text)
            (Path(folder) / "op.dat").write_text(op)
            result = run.measure(Path(folder), "fbloop", "fbslow_1.65_source",
                                 {"vin": 1.65, "iload": 30e-9, "split": 3, "rc": 20e3})
        self.assertNotIn("pm_deg", result)
        self.assertIn("pm30_deg", result)
        self.assertIn("ugf30_mhz", result)
        self.assertAlmostEqual(result["drop_mv_30n"], 5.0)

    def test_fb_loop_without_fb_in_the_operating_point_fails(self):
        frequency = np.logspace(1, 9, 321)
        gain = 1e5 / (1j * frequency / 10.0) / (1 + 1j * frequency / 3e6)
        text = "".join(" ".join(f"{x:.9g}" for x in (f, g.real, g.imag, f, 1, 0, f, 1, 0, f, 1, 0)) + "\n"
                       for f, g in zip(frequency, gain))
        with tempfile.TemporaryDirectory() as folder:
            (Path(folder) / "fbloop.dat").write_text(text)
            (Path(folder) / "op.dat").write_text("0 1.65 0 2.9 0 0.4 0 3e-6 0 1e-6 0 3e-6 0 1e-7 0 1e-6\n")
            with self.assertRaises(figures.FigureError):
                run.measure(Path(folder), "fbloop", "fbloop_1.65_source",
                            {"vin": 1.65, "iload": 1e-6, "split": 3, "rc": 20e3})


class RecordTest(unittest.TestCase):
    def measure(self, name, text, deck, run_name, extra):
        return measure_record(name, text, deck, run_name, extra)

    def test_transient_without_the_small_stage_fails(self):
        rows = "\n".join(" ".join([f"{t * 1e-6:g}"] + ["1"] * 23) for t in range(12))
        with self.assertRaises(figures.FigureError):
            self.measure("tran.dat", rows + "\n", "tran", "hold_0.1_full_down_+0u",
                         {"tstop": 11e-6, "iload": 0.0, "t1": 1e-6, "split": 3})

    def test_dead_zone_without_the_drop_fails(self):
        offset, pmos, nmos, _ = window_sweep(0.0)
        text = "".join(f"{o:g} {o:g} {o:g} 0 {o:g} {p:g} {o:g} {-n:g}\n" for o, p, n in zip(offset, pmos, nmos))
        with self.assertRaises(figures.FigureError):
            self.measure("deadzone.dat", text, "deadzone", "deadzone_0.1", {"level": 0.1})

    def test_dead_zone_reads_the_drop(self):
        offset, pmos, nmos, _ = window_sweep(0.0)
        text = "".join(f"{o:g} {o:g} {o:g} {p - n:g} {o:g} {p:g} {o:g} {-n:g} {o:g} 0.0005\n"
                       for o, p, n in zip(offset, pmos, nmos))
        result = self.measure("deadzone.dat", text, "deadzone", "deadzone_0.1", {"level": 0.1})
        self.assertAlmostEqual(result["upper_device_mv"], 0.5, places=3)

    def test_missing_or_garbled_fb_loop_fails(self):
        extra = {"vin": 1.65, "iload": 1e-6}
        with self.assertRaises(figures.FigureError):
            self.measure("loop.dat", "", "fbloop", "fbloop_1.65_source", extra)
        with self.assertRaises(figures.FigureError):
            self.measure("fbloop.dat", "1 2 3\n4 x 6\n", "fbloop", "fbloop_1.65_source", extra)
        with self.assertRaises(figures.FigureError):
            self.measure("fbloop.dat", " ".join(["1"] * 15) + "\n" + " ".join(["2"] * 15) + "\n", "fbloop",
                         "fbloop_1.65_source", extra)


class RunsTest(unittest.TestCase):
    def test_both_chop_phases_with_the_input_chopper(self):
        params = {**run.BASE, **run.CASES[run.GROUPS_OF_CASES["split_4"][0]]}
        runs = run.fbloop_runs(params)
        self.assertEqual(len(runs), 12)
        self.assertEqual(len({name for _, name, _ in runs}), 12)
        self.assertEqual({deck for deck, _, _ in runs}, {"fbloop"})
        self.assertEqual(sorted({extra["phase"] for _, _, extra in runs}), [0, 1])
        for _, name, extra in runs:
            self.assertEqual(name.endswith("_phase1"), extra["phase"] == 1, name)

    def test_slow_bench_at_30_na_of_both_signs(self):
        params = {**run.BASE, **run.CASES[run.GROUPS_OF_CASES["split_4"][0]]}
        fast, slow = run.fbloop_runs(params), run.fbslow_runs(params)
        self.assertEqual(len(slow), 12)
        for (_, name, extra), (deck, slow_name, slow_extra) in zip(fast, slow):
            self.assertEqual(deck, "fbloop")
            self.assertEqual(slow_name, "fbslow" + name[len("fbloop"):])
            self.assertAlmostEqual(slow_extra["iload"], 30e-9 if extra["iload"] > 0 else -30e-9)
            self.assertEqual(slow_extra["phase"], extra["phase"])

    def test_least_slow_margin_in_both_orders_and_not_judged_as_the_row(self):
        case = run.GROUPS_OF_CASES["split_4"][0]
        for first, second in ((-5.0, 12.0), (12.0, -5.0)):
            entries = {"fbloop_0.1_sink": {"pm_deg": 50.0, "ugf_mhz": 1.0},
                       "fbslow_0.1_sink": {"pm30_deg": first, "ugf30_mhz": 0.1},
                       "fbslow_3.2_source": {"pm30_deg": second, "ugf30_mhz": 0.2}}
            row, failed, _ = run.summarize(case, "tt", entries)
            self.assertEqual(row["pm30_deg"], -5.0)
            self.assertEqual(row["ugf30_mhz"], 0.1 if first < second else 0.2)
            self.assertEqual(row["pm_deg"], 50.0)
            self.assertNotIn("pm_deg", failed)

    def test_one_phase_without_the_input_chopper(self):
        params = {**run.BASE, **run.CASES[run.CHOSEN]}
        runs = run.loop_runs(params)
        self.assertEqual(len(runs), 6)
        self.assertTrue(all("phase" not in extra for _, _, extra in runs))


class CaseTest(unittest.TestCase):
    def test_named_cases_of_the_split_table(self):
        rows = {"split_1": (10, 44e3, 0, 0.6e-12, 2, 1.5, 0), "split_2": (10, 33e3, 0, 0.6e-12, 1.5, 1, 0),
                "split_3": (10, 44e3, 0, 0.5e-12, 1.5, 1, 0), "split_4": (3, 20e3, 2e-6, 0.6e-12, 2, 1.5, 0),
                "split_5": (3, 20e3, 2e-6, 0.6e-12, 2, 1.5, 1), "split_6": (3, 20e3, 2e-6, 0.6e-12, 2, 1.5, 2)}
        for group, (split, rc, limit, cm, shiftp, shiftn, kind) in rows.items():
            point = {**run.BASE, **run.CASES[run.GROUPS_OF_CASES[group][0]]}
            self.assertEqual((point["split"], point["rc"], point["ilimit"], point["cm"]), (split, rc, limit, cm), group)
            self.assertEqual((point["shiftp"], point["shiftn"]), (shiftp, shiftn), group)
            self.assertEqual((point["rm"], point["kit"], point["rckind"]), (0.3e6, 1, kind), group)
            self.assertEqual((point["gatechop"], point["inchop"], point["mr"]), (1, 1, 0.8), group)
        self.assertEqual(sorted(rows), sorted(run.SPLIT_GROUPS))
        # r_s = r_c / (n + 1): 4, 3, 4 and 5 kOhm
        points = [run.CASES[run.GROUPS_OF_CASES[group][0]] for group in run.SPLIT_GROUPS[:4]]
        self.assertEqual([point["rc"] / (point["split"] + 1) for point in points], [4e3, 3e3, 4e3, 5e3])

    def test_reference_points_differ_only_in_the_input_chopper(self):
        references = run.GROUPS_OF_CASES["split_reference"]
        self.assertEqual(len(references), 4)
        for group, name in zip(run.SPLIT_GROUPS, references):
            self.assertEqual(run.CASES[name], dict(run.CASES[run.GROUPS_OF_CASES[group][0]], inchop=0))

    def test_one_finger_points_differ_only_in_the_big_stage(self):
        references, points = run.GROUPS_OF_CASES["split_reference"], run.GROUPS_OF_CASES["split_onefinger"]
        self.assertEqual(len(points), 5)
        for reference, name in zip(references, points):
            self.assertEqual(run.CASES[name], dict(run.CASES[reference], fingers=0))
        self.assertEqual(run.CASES[points[4]], dict(run.CASES[points[3]], limitfixed=1))
        self.assertEqual(run.BASE["fingers"], 1)

    def test_fixed_limit_undoes_the_bias_scale(self):
        params = {**run.BASE, **run.CASES[run.GROUPS_OF_CASES["split_onefinger"][4]]}
        build = run.BUILD
        self.addCleanup(setattr, run, "BUILD", build)
        with tempfile.TemporaryDirectory() as folder:
            run.BUILD = Path(folder)
            for corner, scale in (("fs_cold", 0.784), ("ss_hot", 1.182)):
                _, values = run.prepare(corner, "fixed", params, "fbloop", "fbloop_0.1_sink", {})
                self.assertAlmostEqual(values["ilimit"] * values["ibias"] / run.BIAS_A, 2e-6)
                self.assertAlmostEqual(values["ilimit"], 2e-6 / scale)
            _, values = run.prepare("fs_cold", "scaled", {**params, "limitfixed": 0}, "fbloop", "fbloop_0.1_sink", {})
            self.assertEqual(values["ilimit"], 2e-6)

    def test_loop_check_is_the_chosen_point_with_the_input_chopper(self):
        self.assertEqual(run.CASES[run.SPLIT_START], dict(run.CASES[run.CHOSEN], inchop=1))


class CellTest(unittest.TestCase):
    def outstage(self):
        cell = (run.HERE / "cell.sp").read_text()
        return {line.split()[0]: line for line in cell.split(".subckt outstage ")[1].split(".ends")[0].splitlines()
                if line.startswith(("x", "v"))}

    def test_small_stage_is_one_finger_of_each_output_device(self):
        lines = self.outstage()
        for name in ("xsmallp", "xsmalln"):
            self.assertIn(f"w={{w{name[-1]}/split}} l={{lo}} ng=1", lines[name])
        self.assertIn("w={wp/cut} l={lo} ng={fingers == 1 ? split : 1}", lines["xoutp"])
        self.assertIn("w={wn} l={lo} ng={fingers == 1 ? split : 1}", lines["xoutn"])

    def test_benches_count_both_stages(self):
        tran = (run.HERE / "tran.sp").read_text().splitlines()
        for line in ("let ismallp = i(v.xb.xo.vsmallp)", "let ismalln = i(v.xb.xo.vsmalln)",
                     "let ioutp = i(v.xb.xo.vsensep)+ismallp", "let ioutn = i(v.xb.xo.vsensen)+ismalln"):
            self.assertIn(line, tran)
        deadzone = (run.HERE / "deadzone.sp").read_text().splitlines()
        for line in ("let ioutp = i(v.xb.xo.vsensep)+i(v.xb.xo.vsmallp)",
                     "let ioutn = i(v.xb.xo.vsensen)+i(v.xb.xo.vsmalln)"):
            self.assertIn(line, deadzone)
        self.assertIn("let ioutp = i(v.xb.xo.vsensep)+i(v.xb.xo.vsmallp)",
                      (run.HERE / "budget.sp").read_text().splitlines())


def compres_resistance(kind, level, rc=20e3, gp=3.3, gn=0.0, track=0):
    deck = f"""r_c of the split stage
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.include cell.sp
vdd vdd 0 3.3
ibias bias 0 0.2u
xbias bias bias vdd vdd sg13_hv_pmos w=2u l=4u ng=1
vd drv 0 {level}
vs sdrv 0 {level + 0.01}
vgp gp 0 {gp}
vgn gn 0 {gn}
xr sdrv drv gp gn vdd 0 bias compres rc={rc:g} rckind={kind} track={track} wp=8u wn=3.2u split=3 lo=0.5u
.control
op
wrdata r.dat i(vs)
.endc
.end
"""
    current = simulate({"r.sp": deck, "cell.sp": (run.HERE / "cell.sp").read_text()}, "r.sp",
                       lambda folder: figures.read_table(folder / "r.dat", 2, "r_c operating point")[0, 1])
    return 0.01 / abs(current)


def case_files(case, deck, corner="tt", **extra):
    setting = run.condition(corner)
    params = {**run.BASE, **run.CASES[case]}
    values = {**params, "rsec": setting["rsec"], "csec": setting["csec"],
              "ibias": run.bias_current(setting, params), **extra}
    with tempfile.TemporaryDirectory() as folder:
        run.write_case(Path(folder), values)
        case_deck = (Path(folder) / "case.sp").read_text()
    return {"cell.sp": (run.HERE / "cell.sp").read_text(), f"{deck}.sp": (run.HERE / f"{deck}.sp").read_text(),
            "corner.sp": run.corner_deck(setting), "case.sp": case_deck}


class KitTest(unittest.TestCase):
    def test_kit_resistors_hold_r_c_at_tt(self):
        for kind in (1, 2):
            self.assertAlmostEqual(compres_resistance(kind, 1.65) / 20e3, 1.0, delta=0.01)

    def test_tracking_pair_is_r_c_at_rest_and_falls_with_the_output_current(self):
        # output devices off: r_c alone; gates open by 0.2 V past the clamps' rest: the switches take over
        self.assertAlmostEqual(compres_resistance(4, 1.65, rc=200e3, track=8) / 200e3, 1.0, delta=0.03)
        for level in (0.1, 1.65):
            self.assertLess(compres_resistance(4, level, rc=200e3, gp=3.3, gn=0.9, track=8), 100e3, level)
        for level in (1.65, 3.2):
            self.assertLess(compres_resistance(4, level, rc=200e3, gp=2.4, gn=0.0, track=8), 100e3, level)

    def test_triode_pair_near_twice_r_c_at_the_rails(self):
        for level in (0.1, 3.2):
            self.assertAlmostEqual(compres_resistance(3, level) / 40e3, 1.0, delta=0.1)

    def test_fb_bench_against_the_bench_at_out(self):
        # one point of the chosen point, where the two benches cut the same single loop
        margins = {}
        for deck in ("loop", "fbloop"):
            files = case_files(run.SPLIT_START, deck, vin=1.65, iload=1e-6)
            frequency, (gain, *_) = simulate(files, f"{deck}.sp", lambda folder: figures.read_complex(
                folder / f"{deck}.dat", 5 if deck == "loop" else 4))
            margins[deck] = figures.loop_figures(frequency, gain)["pm_deg"]
        self.assertLess(abs(margins["fbloop"] - margins["loop"]), 1.0)
        self.assertGreater(margins["loop"], 30.0)

    def test_drop_across_r_c_against_the_small_stage_current(self):
        # rc_mv is read as fb less out; at balance it is the small stage's net current times r_c, less the
        # junction currents on fb, which the sources of the small stage do not carry
        case = run.GROUPS_OF_CASES["split_4"][0]
        for level in (0.1, 3.2):
            files = case_files(case, "budget", level=level)
            files["budget.sp"] = files["budget.sp"].replace(".endc", "let drop = v(fb)-v(out)\n"
                                                            "let small = i(v.xb.xo.vsmallp)-i(v.xb.xo.vsmalln)\n"
                                                            "wrdata drop.dat drop small\n.endc")
            drop, small = simulate(files, "budget.sp", lambda folder: figures.read_table(
                folder / "drop.dat", 4, "drop across r_c")[0, 1::2])
            self.assertGreater(abs(drop), 20e-6, level)
            self.assertAlmostEqual(drop / (small * 20e3), 1.0, delta=0.1, msg=level)

    def test_budget_counts_the_small_stage(self):
        case = run.GROUPS_OF_CASES["split_4"][0]
        files = case_files(case, "budget", level=1.65)
        listing = simulate(files, "budget.sp", lambda folder: (folder / "listing.txt").read_text())
        widths = {line.split()[2]: float(line.split("w=")[1].split()[0]) for line in listing.splitlines()
                  if " : n.xb.xo." in line}
        self.assertAlmostEqual(widths["n.xb.xo.xsmallp.nsg13_hv_pmos"], 8e-6 / 3)
        self.assertAlmostEqual(widths["n.xb.xo.xoutp.nsg13_hv_pmos"], 8e-6)
        self.assertAlmostEqual(widths["n.xb.xo.xlimitp.nsg13_hv_pmos"], 20e-6)


if __name__ == "__main__":
    unittest.main()
