import math
import tempfile
import unittest
from pathlib import Path

import numpy as np

import figures


def integrator_loop(unity_hz, margin_deg):
    frequency = np.logspace(1, 9, 801)
    gain = (unity_hz / frequency) * np.exp(-1j * np.radians(180.0 - margin_deg))
    return frequency, gain


class LoopTest(unittest.TestCase):
    def test_margin_read_at_unity(self):
        frequency, gain = integrator_loop(2e6, 50.0)
        result = figures.loop_figures(frequency, gain)
        self.assertAlmostEqual(result["ugf_mhz"], 2.0, places=2)
        self.assertAlmostEqual(result["pm_deg"], 50.0, places=1)

    def test_just_below_limit_fails(self):
        frequency, gain = integrator_loop(1e6, 44.9)
        worst, passed = figures.judge("pm_deg", [figures.loop_figures(frequency, gain)["pm_deg"]])
        self.assertFalse(passed)
        self.assertAlmostEqual(worst, 44.9, places=1)

    def test_just_above_limit_passes(self):
        frequency, gain = integrator_loop(1e6, 45.1)
        self.assertTrue(figures.judge("pm_deg", [figures.loop_figures(frequency, gain)["pm_deg"]])[1])

    def test_negative_margin(self):
        frequency, gain = integrator_loop(1e6, -20.0)
        self.assertAlmostEqual(figures.loop_figures(frequency, gain)["pm_deg"], -20.0, places=1)

    def test_least_margin_of_two_crossings_in_both_orders(self):
        frequency = np.logspace(3, 8, 2001)
        magnitude = np.where(frequency < 1e5, 1e5 / frequency, np.where(frequency < 1e6, 1.0 + 1e-3, 1e6 / frequency))
        magnitude = np.where((frequency > 2e4) & (frequency < 5e4), 0.5, magnitude)
        for early, late in ((30.0, 60.0), (60.0, 30.0)):
            phase = np.where(frequency < 1e5, early - 180.0, late - 180.0)
            gain = magnitude * np.exp(1j * np.radians(phase))
            self.assertAlmostEqual(figures.loop_figures(frequency, gain)["pm_deg"], 30.0, places=0)

    def test_no_crossing_fails(self):
        frequency = np.logspace(1, 3, 50)
        with self.assertRaises(figures.FigureError):
            figures.loop_figures(frequency, np.full(50, 10.0 + 0j))

    def test_unequal_lengths_fail(self):
        with self.assertRaises(figures.FigureError):
            figures.loop_figures([1.0, 2.0, 3.0], [10.0, 1.0])

    def test_falling_frequency_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.loop_figures([3.0, 2.0, 1.0], [10.0, 1.0, 0.1])


class FileTest(unittest.TestCase):
    def assert_refused(self, text, columns):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "loop.dat"
            path.write_text(text)
            with self.assertRaises(figures.FigureError):
                figures.read_complex(path, columns)

    def test_missing_file(self):
        with self.assertRaises(figures.FigureError):
            figures.read_complex(Path("no_such_file.dat"), 1)

    def test_garbled_file(self):
        self.assert_refused("1 2 3\nnot numbers here\n", 1)

    def test_wrong_column_count(self):
        self.assert_refused("1 2 3\n2 3 4\n", 2)

    def test_not_finite(self):
        self.assert_refused("1 nan 3\n2 3 4\n", 1)


def ladder_response(overshoot, settle_s, level0=0.1, level1=3.2):
    time = np.linspace(0.0, 11e-6, 11001)
    far = np.full(time.size, level0)
    edges = [(1e-6, level0, level1), (6e-6, level1, level0)]
    for start, before, after in edges:
        sign = 1.0 if after > before else -1.0
        span = (time > start) & (time <= start + 5e-6)
        far[span] = after + sign * overshoot * np.exp(-((time[span] - start - 0.5e-6) / 0.2e-6) ** 2)
        far[(time > start) & (time < start + settle_s)] = after - sign * 0.5
    return time, far, edges


class StepTest(unittest.TestCase):
    def test_overshoot_just_past_limit(self):
        time, far, edges = ladder_response(0.0301, 0.2e-6)
        result = figures.step_figures(time, far, edges)
        self.assertAlmostEqual(result["overshoot_mv"], 30.1, places=1)
        self.assertFalse(figures.judge("overshoot_mv", [result["overshoot_mv"]])[1])

    def test_overshoot_just_inside_limit(self):
        time, far, edges = ladder_response(0.0299, 0.2e-6)
        self.assertTrue(figures.judge("overshoot_mv", [figures.step_figures(time, far, edges)["overshoot_mv"]])[1])

    def test_settling_just_past_limit(self):
        time, far, edges = ladder_response(0.0, 3.01e-6)
        result = figures.step_figures(time, far, edges)
        self.assertAlmostEqual(result["settle_us"], 3.01, places=2)
        self.assertFalse(figures.judge("settle_us", [result["settle_us"]])[1])

    def test_slower_edge_in_both_orders(self):
        time, far, edges = ladder_response(0.0, 1e-6)
        late = (time > 6e-6) & (time < 8.5e-6)
        far[late] = 0.6
        self.assertAlmostEqual(figures.step_figures(time, far, edges)["settle_us"], 2.5, places=2)
        time, far, edges = ladder_response(0.0, 1e-6)
        early = (time > 1e-6) & (time < 3.5e-6)
        far[early] = 2.7
        self.assertAlmostEqual(figures.step_figures(time, far, edges)["settle_us"], 2.5, places=2)

    def test_larger_overshoot_in_both_orders(self):
        time, far, edges = ladder_response(0.0, 0.2e-6)
        rising = (time > 2e-6) & (time < 2.2e-6)
        far[rising] = 3.2 + 0.012
        falling = (time > 7e-6) & (time < 7.2e-6)
        far[falling] = 0.1 - 0.021
        self.assertAlmostEqual(figures.step_figures(time, far, edges)["overshoot_mv"], 21.0, places=3)
        far[rising] = 3.2 + 0.021
        far[falling] = 0.1 - 0.012
        self.assertAlmostEqual(figures.step_figures(time, far, edges)["overshoot_mv"], 21.0, places=3)

    def test_never_settles(self):
        time, far, edges = ladder_response(0.0, 1e-6)
        far[-5:] = 0.5
        self.assertTrue(math.isinf(figures.step_figures(time, far, edges)["settle_us"]))

    def test_one_edge_fails(self):
        time, far, edges = ladder_response(0.0, 1e-6)
        with self.assertRaises(figures.FigureError):
            figures.step_figures(time, far, edges[:1])

    def test_edge_outside_record_fails(self):
        time, far, edges = ladder_response(0.0, 1e-6)
        with self.assertRaises(figures.FigureError):
            figures.step_figures(time, far, [(1e-6, 0.1, 3.2), (20e-6, 3.2, 0.1)])


class HoldTest(unittest.TestCase):
    def test_ripple_just_past_limit(self):
        time = np.linspace(0.0, 11e-6, 1101)
        out = 1.65 + 0.5005e-3 * np.sin(2 * np.pi * 3e6 * time)
        value = figures.ripple(time, out, 9e-6)
        self.assertGreater(value, 1.0)
        self.assertFalse(figures.judge("ripple_mv", [value])[1])

    def test_ripple_only_in_window(self):
        time = np.linspace(0.0, 11e-6, 1101)
        out = np.where(time < 8e-6, 2.0, 1.65)
        self.assertEqual(figures.ripple(time, out, 9e-6), 0.0)

    def test_largest_ripple_in_both_orders(self):
        self.assertEqual(figures.judge("ripple_mv", [0.2, 1.2])[0], 1.2)
        self.assertEqual(figures.judge("ripple_mv", [1.2, 0.2])[0], 1.2)

    def test_least_margin_in_both_orders(self):
        self.assertEqual(figures.judge("pm_deg", [50.0, 44.0])[0], 44.0)
        self.assertEqual(figures.judge("pm_deg", [44.0, 50.0])[0], 44.0)

    def test_window_past_record_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.ripple([0.0, 1e-6], [1.0, 1.0], 9e-6)


class DeadZoneTest(unittest.TestCase):
    def test_trip_points(self):
        offset = np.linspace(-0.01, 0.01, 201)
        current = np.where(offset < -0.002, (offset + 0.002) * 1e-3, np.where(offset > 0.003, (offset - 0.003) * 1e-3, 0.0))
        result = figures.trip_points(offset, current)
        self.assertAlmostEqual(result["lower_mv"], -2.1, places=2)
        self.assertAlmostEqual(result["upper_mv"], 3.1, places=2)
        self.assertAlmostEqual(result["deadzone_mv"], 5.2, places=2)

    def test_closed_dead_zone_fails(self):
        offset = np.linspace(-0.01, 0.01, 201)
        current = np.where(np.abs(offset) < 0.001, 1e-6, -1e-6) * np.sign(offset + 1e-9)
        with self.assertRaises(figures.FigureError):
            figures.trip_points(offset, current)

    def test_sweep_too_narrow_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.trip_points(np.linspace(-1e-3, 1e-3, 21), np.zeros(21))



def gate_sweep(rest_na, device="p", slope=0.05, swing=0.04):
    # the gate moves toward conduction fast past zero offset and away from it slowly before, and the output
    # current grows exponentially with the swing
    offset = np.arange(-30e-3, 30e-3 + 0.05e-3, 0.1e-3)
    toward = offset * 1e3 if device == "p" else -offset * 1e3
    moved = np.where(toward > 0.0, slope * toward, 0.02 * toward)
    if device == "p":
        gate = 2.9 - moved
        return offset, gate, rest_na * 1e-9 * np.exp((2.9 - gate) / swing)
    gate = 0.4 + moved
    return offset, gate, -rest_na * 1e-9 * np.exp((gate - 0.4) / swing)


class GateRestTest(unittest.TestCase):
    def test_rest_and_conduction_of_each_device(self):
        for device, rest in (("p", 2.9), ("n", 0.4)):
            result = figures.gate_rest(*gate_sweep(5.0, device), device)
            self.assertAlmostEqual(result[f"gate_{device}_v"], rest, places=6)
            self.assertAlmostEqual(result[f"short_{device}_mv"], 40.0 * math.log(20.0), delta=0.05)
            self.assertAlmostEqual(result[f"rest_{device}_na"], 5.0, places=6)
            self.assertAlmostEqual(abs(result[f"gate_{device}_100n_v"] - rest) * 1e3, 119.8, delta=0.05)

    def test_just_past_conduction_at_rest_is_negative(self):
        for device in ("p", "n"):
            self.assertLess(figures.gate_rest(*gate_sweep(101.0, device), device)[f"short_{device}_mv"], 0.0)
            self.assertGreater(figures.gate_rest(*gate_sweep(99.0, device), device)[f"short_{device}_mv"], 0.0)

    def test_device_that_never_conducts_fails(self):
        offset, gate, current = gate_sweep(5.0)
        with self.assertRaises(figures.FigureError):
            figures.gate_rest(offset, gate, np.full_like(current, 1e-9), "p")
        with self.assertRaises(figures.FigureError):
            figures.gate_rest(offset, gate, np.full_like(current, 1e-6), "p")

    def test_zero_current_next_to_the_crossing(self):
        offset, gate, current = gate_sweep(5.0)
        j = int(np.where(current < 100e-9)[0][-1])
        current[j] = 0.0
        result = figures.gate_rest(offset, gate, current, "p")
        self.assertTrue(gate[j + 1] <= result["gate_p_100n_v"] <= gate[j])

    def test_sweep_without_zero_offset_fails(self):
        offset, gate, current = gate_sweep(5.0)
        with self.assertRaises(figures.FigureError):
            figures.gate_rest(offset + 0.05, gate, current, "p")

    def test_garbled_sweeps_fail(self):
        offset, gate, current = gate_sweep(5.0)
        with self.assertRaises(figures.FigureError):
            figures.gate_rest(offset, gate[:-1], current, "p")
        with self.assertRaises(figures.FigureError):
            figures.gate_rest(offset[::-1], gate, current, "p")
        broken = gate.copy()
        broken[3] = np.nan
        with self.assertRaises(figures.FigureError):
            figures.gate_rest(offset, broken, current, "p")
        with self.assertRaises(figures.FigureError):
            figures.gate_rest(offset, gate, current, "nokit")

class LagTest(unittest.TestCase):
    def test_single_pole_lags_45_degrees_at_its_pole(self):
        frequency = np.logspace(2, 8, 601)
        pole = 1.0 / (1.0 + 1j * frequency / 1e5)
        self.assertAlmostEqual(figures.lag_at(frequency, pole, 1e5), 45.0, delta=0.1)
        self.assertAlmostEqual(figures.angle_at(frequency, pole, 1e5), -45.0, delta=0.1)


class AverageTest(unittest.TestCase):
    def test_average_over_window(self):
        time = np.linspace(0.0, 11e-6, 1101)
        supply = np.where(time < 10e-6, 50e-6, 3.4e-6)
        self.assertAlmostEqual(figures.average(time, supply, 10e-6) * 1e6, 3.4, places=6)

    def test_window_past_record_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.average([0.0, 1e-6], [1.0, 1.0], 5e-6)


class NodeTest(unittest.TestCase):
    def test_parallel_rc(self):
        frequency = np.logspace(0, 8, 161)
        admittance = 1e-6 + 2j * np.pi * frequency * 200e-15
        result = figures.node_pole(frequency, admittance, "line", 2.0)
        self.assertAlmostEqual(result["line_g_us"], 2.0, places=6)
        self.assertAlmostEqual(result["line_c_ff"], 400.0, places=3)
        self.assertAlmostEqual(result["line_pole_khz"], 1e3 / (2 * np.pi * 0.2), places=3)

    def test_sweep_too_short_fails(self):
        frequency = np.logspace(2, 5, 31)
        with self.assertRaises(figures.FigureError):
            figures.node_pole(frequency, 1e-6 + 1j * frequency * 1e-12, "gate", 1.0)

    def test_negative_conductance_fails(self):
        frequency = np.logspace(0, 8, 161)
        with self.assertRaises(figures.FigureError):
            figures.node_pole(frequency, -1e-6 + 2j * np.pi * frequency * 1e-13, "gate", 1.0)


def series_branch(resistance, capacitance, frequency=None):
    frequency = np.logspace(3, 8, 201) if frequency is None else frequency
    return frequency, resistance + 1.0 / (2j * np.pi * frequency * capacitance)


class ZeroTest(unittest.TestCase):
    def test_series_branch(self):
        result = figures.branch_zero(*series_branch(0.5e6, 0.5e-12))
        self.assertAlmostEqual(result["r_mohm"], 0.5, places=6)
        self.assertAlmostEqual(result["c_pf"], 0.5, places=6)
        self.assertAlmostEqual(result["zero_khz"], 1e-3 / (2 * np.pi * 0.5e6 * 0.5e-12), places=3)
        self.assertAlmostEqual(result["branch_khz"], result["zero_khz"], delta=0.5)

    def test_zero_just_within_a_decade_of_the_reading_fails(self):
        capacitance = 0.5e-12
        for zero_hz, passes in ((99e3, False), (101e3, True)):
            frequency, impedance = series_branch(1.0 / (2 * np.pi * zero_hz * capacitance), capacitance)
            if passes:
                result = figures.branch_zero(frequency, impedance)
                self.assertAlmostEqual(result["zero_khz"], zero_hz / 1e3, places=3)
            else:
                with self.assertRaises(figures.FigureError):
                    figures.branch_zero(frequency, impedance)

    def test_capacitance_to_ground_moves_the_branch_zero(self):
        frequency = np.logspace(3, 8, 201)
        s = 2j * np.pi * frequency
        # lumped: 0.5 MOhm to a node with 0.1 pF to ground and 0.5 pF to out, read at the out end
        impedance = (0.5e6 + 1.0 / (s * 0.6e-12)) * 0.6 / 0.5
        result = figures.branch_zero(frequency, impedance)
        self.assertAlmostEqual(result["r_mohm"], 0.6, places=6)
        self.assertAlmostEqual(result["zero_khz"], 1e-3 / (2 * np.pi * 0.6e6 * 0.5e-12), places=3)

    def test_sweep_below_the_zero_fails(self):
        frequency = np.logspace(3, 5.5, 101)
        with self.assertRaises(figures.FigureError):
            figures.branch_zero(*series_branch(0.5e6, 0.5e-12, frequency))

    def test_sweep_above_the_reading_fails(self):
        frequency = np.logspace(4.5, 8, 101)
        with self.assertRaises(figures.FigureError):
            figures.branch_zero(*series_branch(0.5e6, 0.5e-12, frequency))

    def test_branch_that_is_not_a_series_rc_fails(self):
        frequency = np.logspace(3, 8, 201)
        for impedance in (np.full(frequency.size, 0.5e6 + 0j), -0.5e6 + 1.0 / (2j * np.pi * frequency * 0.5e-12)):
            with self.assertRaises(figures.FigureError):
                figures.branch_zero(frequency, impedance)

    def test_unequal_lengths_and_values_that_are_not_finite_fail(self):
        frequency, impedance = series_branch(0.5e6, 0.5e-12)
        with self.assertRaises(figures.FigureError):
            figures.branch_zero(frequency[:-1], impedance)
        impedance[50] = complex("nan")
        with self.assertRaises(figures.FigureError):
            figures.branch_zero(frequency, impedance)


class SpreadTest(unittest.TestCase):
    def test_largest_over_least_in_both_orders(self):
        for values in ({"a": 600.0, "b": 480.0, "c": 800.0}, {"c": 800.0, "b": 480.0, "a": 600.0}):
            result = figures.spread(values)
            self.assertAlmostEqual(result["spread"], 800.0 / 480.0)
            self.assertEqual((result["largest_at"], result["least_at"]), ("c", "b"))

    def test_one_value_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.spread({"a": 600.0})

    def test_value_that_is_not_positive_or_finite_fails(self):
        for bad in (0.0, -1.0, float("nan"), float("inf"), "600"):
            with self.assertRaises(figures.FigureError):
                figures.spread({"a": 600.0, "b": bad})


class ChoiceTest(unittest.TestCase):
    def test_least_spread_in_both_orders(self):
        areas = {"rhigh": 77.0, "triode": 60.5}
        for spreads in ({"rhigh": 1.67, "triode": 1.53}, {"triode": 1.53, "rhigh": 1.67}):
            self.assertEqual(figures.choose_resistor(spreads, areas, 331.0), "triode")

    def test_area_just_past_the_limit_is_left_out(self):
        spreads = {"rhigh": 1.67, "rppd": 1.51}
        self.assertEqual(figures.choose_resistor(spreads, {"rhigh": 77.0, "rppd": 331.1}, 331.0), "rhigh")
        self.assertEqual(figures.choose_resistor(spreads, {"rhigh": 77.0, "rppd": 331.0}, 331.0), "rppd")

    def test_nothing_within_the_limit_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.choose_resistor({"rppd": 1.51}, {"rppd": 491.0}, 331.0)

    def test_resistor_without_an_area_fails(self):
        with self.assertRaises(figures.FigureError):
            figures.choose_resistor({"rppd": 1.51, "rhigh": 1.67}, {"rppd": 491.0}, 331.0)


def ringing(rise_pulses=(), fall_pulses=(), other=0.0):
    # pulses are (start_us, stop_us, amperes) of the driving device after its edge; other is the opposite device
    time = np.linspace(0.0, 11e-6, 11001)
    out = np.where((time > 1.3e-6) & (time < 6.3e-6), 3.2, 0.1)
    out = np.where((time > 1.3e-6) & (time < 1.5e-6), 3.25, out)
    pmos = np.where((time > 1e-6) & (time < 1.4e-6), 1e-4, 0.0)
    nmos = np.where((time > 6e-6) & (time < 6.4e-6), -1e-4, 0.0)
    for start, stop, amperes in rise_pulses:
        pmos = np.where((time > start * 1e-6) & (time < stop * 1e-6), amperes, pmos)
    for start, stop, amperes in fall_pulses:
        nmos = np.where((time > start * 1e-6) & (time < stop * 1e-6), -amperes, nmos)
    nmos = np.where((time > 1.6e-6) & (time < 1.7e-6), -other, nmos)
    return time, out, pmos, nmos, [(1e-6, 0.1, 3.2), (6e-6, 3.2, 0.1)]


class RingDownTest(unittest.TestCase):
    def test_clean_edges(self):
        result = figures.ring_down(*ringing())
        self.assertEqual((result["reengage"], result["reengage_rise"], result["reengage_fall"]), (0, 0, 0))
        self.assertAlmostEqual(result["swing_rise_mv"], 50.0, places=6)
        self.assertAlmostEqual(result["swing_fall_mv"], 0.0, places=6)

    def test_pulses_just_past_the_level_count(self):
        pulses = ((1.6, 1.7, 5.01e-6), (1.9, 2.0, 5.01e-6))
        self.assertEqual(figures.ring_down(*ringing(rise_pulses=pulses))["reengage_rise"], 2)
        pulses = ((1.6, 1.7, 4.99e-6), (1.9, 2.0, 4.99e-6))
        self.assertEqual(figures.ring_down(*ringing(rise_pulses=pulses))["reengage_rise"], 0)

    def test_pulses_after_the_window_do_not_count(self):
        result = figures.ring_down(*ringing(rise_pulses=((2.9, 3.0, 1e-5),)))
        self.assertEqual(result["reengage_rise"], 0)

    def test_worse_edge_in_both_orders(self):
        one_rise, two_rise = ((1.6, 1.7, 1e-5),), ((1.6, 1.7, 1e-5), (1.9, 2.0, 1e-5))
        one_fall, two_fall = ((6.6, 6.7, 1e-5),), ((6.6, 6.7, 1e-5), (6.9, 7.0, 1e-5))
        for rise, fall, counts in ((one_rise, two_fall, (1, 2)), (two_rise, one_fall, (2, 1))):
            result = figures.ring_down(*ringing(rise_pulses=rise, fall_pulses=fall))
            self.assertEqual(result["reengage"], 2)
            self.assertEqual((result["reengage_rise"], result["reengage_fall"]), counts)

    def test_other_device_current(self):
        result = figures.ring_down(*ringing(other=2.5e-5))
        self.assertAlmostEqual(result["other_rise_ua"], 25.0, places=6)
        self.assertAlmostEqual(result["other_ua"], 25.0, places=6)

    def test_unequal_lengths_fail(self):
        time, out, pmos, nmos, edges = ringing()
        with self.assertRaises(figures.FigureError):
            figures.ring_down(time, out, pmos[:-1], nmos, edges)

    def test_not_finite_fails(self):
        time, out, pmos, nmos, edges = ringing()
        pmos[5000] = np.nan
        with self.assertRaises(figures.FigureError):
            figures.ring_down(time, out, pmos, nmos, edges)

    def test_target_never_reached_reads_never(self):
        time, out, pmos, nmos, edges = ringing()
        result = figures.ring_down(time, np.minimum(out, 3.1), pmos, nmos, edges)
        self.assertEqual(result["swing_rise_mv"], float("inf"))
        self.assertEqual(result["reengage"], float("inf"))

    def test_one_edge_fails(self):
        time, out, pmos, nmos, edges = ringing()
        with self.assertRaises(figures.FigureError):
            figures.ring_down(time, out, pmos, nmos, edges[:1])


class JudgeTest(unittest.TestCase):
    def test_unknown_figure(self):
        with self.assertRaises(figures.FigureError):
            figures.judge("gain_db", [1.0])

    def test_empty_values(self):
        with self.assertRaises(figures.FigureError):
            figures.judge("pm_deg", [])

    def test_not_a_number(self):
        with self.assertRaises(figures.FigureError):
            figures.judge("settle_us", [1.0, float("nan")])
        with self.assertRaises(figures.FigureError):
            figures.judge("settle_us", ["2.0"])


if __name__ == "__main__":
    unittest.main()
