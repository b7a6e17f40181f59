import math
import re
import sys

import numpy as np


class FigureError(Exception):
    pass


def read_complex(path, count):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise FigureError(f"{path}: cannot read ({error})")
    if data.shape[0] < 2 or data.shape[1] != 3 * count:
        raise FigureError(f"{path}: expected {3 * count} columns and at least two rows, "
                          f"found {data.shape[1]} columns and {data.shape[0]} rows")
    if not np.all(np.isfinite(data)):
        raise FigureError(f"{path}: contains values that are not finite")
    frequency = data[:, 0]
    return frequency, [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(count)]


def read_table(path, columns, what):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise FigureError(f"{path}: cannot read the {what} ({error})")
    if data.shape[1] != columns:
        raise FigureError(f"{path}: expected {columns} columns in the {what}, found {data.shape[1]}")
    return data


def phase_deg(values):
    phase = np.degrees(np.unwrap(np.angle(values)))
    return phase - 360.0 * math.ceil((phase[0] - 90.0) / 360.0)


def loop_figures(frequency, gain):
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 2 or frequency.size != gain.size:
        raise FigureError("loop: frequency and gain must have the same length, at least two points")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise FigureError("loop: frequency must be positive and rising")
    magnitude = np.abs(gain)
    phase = phase_deg(gain)
    if magnitude[0] <= 1.0:
        raise FigureError("loop: gain is below unity at the lowest frequency")
    crossings = np.where((magnitude[:-1] > 1.0) & (magnitude[1:] <= 1.0))[0]
    if crossings.size == 0:
        raise FigureError("loop: gain never falls below unity in the swept range")
    margins = []
    for j in crossings:
        a, b = math.log(magnitude[j]), math.log(magnitude[j + 1])
        x = a / (a - b)
        ugf = math.exp(math.log(frequency[j]) + x * math.log(frequency[j + 1] / frequency[j]))
        margins.append((180.0 + phase[j] + x * (phase[j + 1] - phase[j]), ugf))
    pm, ugf = min(margins)
    return {"gain_db": 20.0 * math.log10(magnitude[0]), "ugf_mhz": ugf / 1e6, "pm_deg": pm}


def loop_agreement(out_margins, fb_margins):
    # least margin of the bench at out and of the bench on the fb wire over the same runs, and their gap
    margins = {}
    for name, values in (("out", out_margins), ("fb", fb_margins)):
        values = list(values)
        if not values:
            raise FigureError(f"loop agreement: no margin of the bench {'at out' if name == 'out' else 'on fb'}")
        if any(not isinstance(v, (int, float)) or not math.isfinite(v) for v in values):
            raise FigureError("loop agreement: a margin is not a finite number")
        margins[name] = min(values)
    return {"pm_out_deg": margins["out"], "pm_fb_deg": margins["fb"], "loop_gap_deg": margins["fb"] - margins["out"]}


def small_share(big, small):
    # the small stage's part of the conducting type's current, which for devices of one finger width and one
    # length at one gate voltage is also its part of the transconductance
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in (big, small)):
        raise FigureError("share: a current is not a finite number")
    big, small = abs(big), abs(small)
    if big + small <= 0.0:
        raise FigureError("share: neither stage conducts")
    return small / (big + small)


def lag_at(frequency, values, at):
    phase = np.degrees(np.unwrap(np.angle(values)))
    return float(phase[0] - np.interp(at, frequency, phase))


def angle_at(frequency, values, at):
    phase = np.degrees(np.unwrap(np.angle(values)))
    return float(np.interp(at, frequency, phase))


def node_pole(frequency, admittance, name, scale, low_hz=10.0, high_hz=1e6):
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if not frequency[0] <= low_hz < high_hz <= frequency[-1]:
        raise FigureError(f"{name}: the sweep does not cover {low_hz:g} Hz to {high_hz:g} Hz")
    low = np.interp(low_hz, frequency, admittance.real)
    high = np.interp(high_hz, frequency, admittance.imag) / (2.0 * math.pi * high_hz)
    if low <= 0 or high <= 0:
        raise FigureError(f"{name}: conductance or capacitance is not positive")
    conductance, capacitance = scale * low, scale * high
    return {f"{name}_g_us": conductance * 1e6, f"{name}_c_ff": capacitance * 1e15,
            f"{name}_pole_khz": conductance / (2.0 * math.pi * capacitance) / 1e3}


def step_figures(time, far, edges, band=0.010):
    time, far = np.asarray(time, dtype=float), np.asarray(far, dtype=float)
    if time.size != far.size or time.size < 2:
        raise FigureError("step: time and far end must have the same length")
    if np.any(np.diff(time) <= 0):
        raise FigureError("step: time must rise")
    if len(edges) < 2:
        raise FigureError("step: two edges are needed, a rising and a falling one")
    settle, overshoot = [], []
    for n, (start, before, level) in enumerate(edges):
        stop = edges[n + 1][0] if n + 1 < len(edges) else time[-1]
        if not time[0] <= start < stop <= time[-1]:
            raise FigureError(f"step: edge at {start * 1e6:.3g} us lies outside the record")
        keep = (time > start) & (time <= stop)
        error = far[keep] - level
        outside = np.where(np.abs(error) > band)[0]
        if outside.size and outside[-1] == error.size - 1:
            settle.append(float("inf"))
        else:
            settled = time[keep][outside[-1] + 1] if outside.size else time[keep][0]
            settle.append(settled - start)
        excess = error if level > before else -error
        overshoot.append(max(0.0, float(np.max(excess))))
    return {"settle_us": max(settle) * 1e6, "overshoot_mv": max(overshoot) * 1e3}


def ripple(time, values, start):
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if time.size != values.size or time.size < 2:
        raise FigureError("hold: time and output must have the same length")
    window = values[time >= start]
    if window.size < 2:
        raise FigureError(f"hold: fewer than two points after {start * 1e6:.2f} us")
    return float(np.ptp(window)) * 1e3


def average(time, values, start):
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    keep = time >= start
    if np.count_nonzero(keep) < 2:
        raise FigureError(f"average: fewer than two points after {start * 1e6:.2f} us")
    return float(np.trapezoid(values[keep], time[keep]) / (time[keep][-1] - time[keep][0]))


def trip_points(offset, current, threshold=100e-9):
    offset, current = np.asarray(offset, dtype=float), np.asarray(current, dtype=float)
    if offset.size != current.size or offset.size < 2 or np.any(np.diff(offset) <= 0):
        raise FigureError("deadzone: offsets must rise and match the currents")
    sinking = np.where(current <= -threshold)[0]
    sourcing = np.where(current >= threshold)[0]
    if sinking.size == 0 or sourcing.size == 0:
        raise FigureError("deadzone: the sweep does not reach both trip points")
    lower_index, upper_index = sinking[-1], sourcing[0]
    if lower_index >= upper_index:
        raise FigureError("deadzone: the output sinks and sources at once (dead zone closed)")
    lower = np.interp(-threshold, [current[lower_index], current[lower_index + 1]],
                      [offset[lower_index], offset[lower_index + 1]])
    upper = np.interp(threshold, [current[upper_index - 1], current[upper_index]],
                      [offset[upper_index - 1], offset[upper_index]])
    return {"lower_mv": lower * 1e3, "upper_mv": upper * 1e3, "deadzone_mv": (upper - lower) * 1e3}


def device_window(offset, ioutp, ioutn, threshold=100e-9, drop=None):
    # offset is the input less out, which the sweep raises; with drop (fb less out, the small stage's current
    # through r_c) each side is referred to fb, which is what the preamp compares with the input
    offset = np.asarray(offset, dtype=float)
    pmos, nmos = np.abs(np.asarray(ioutp, dtype=float)), np.abs(np.asarray(ioutn, dtype=float))
    drop = np.zeros_like(offset) if drop is None else np.asarray(drop, dtype=float)
    if not offset.size == pmos.size == nmos.size == drop.size or offset.size < 2 or np.any(np.diff(offset) <= 0):
        raise FigureError("deadzone: offsets must rise and match the device currents")
    if not np.all(np.isfinite(pmos)) or not np.all(np.isfinite(nmos)) or not np.all(np.isfinite(drop)):
        raise FigureError("deadzone: a device current or the drop across r_c is not finite")
    if pmos[-1] < threshold or nmos[0] < threshold:
        raise FigureError("deadzone: the sweep does not turn both output devices on")
    pmos_off, nmos_off = np.where(pmos < threshold)[0], np.where(nmos < threshold)[0]
    if pmos_off.size == 0 or nmos_off.size == 0:
        raise FigureError("deadzone: an output device is on over the whole sweep")
    # the last point with the pmos off and the first with the nmos off bound the window
    j, i = pmos_off[-1], nmos_off[0]
    upper = np.interp(threshold, [pmos[j], pmos[j + 1]], [offset[j] - drop[j], offset[j + 1] - drop[j + 1]])
    lower = np.interp(threshold, [nmos[i], nmos[i - 1]], [offset[i] - drop[i], offset[i - 1] - drop[i - 1]])
    return {"lower_device_mv": lower * 1e3, "upper_device_mv": upper * 1e3, "window_mv": (upper - lower) * 1e3}



def gate_rest(offset, gate, current, device, threshold=100e-9):
    # the gate at zero offset against the gate at which its output device passes the threshold, both read from
    # the dead-zone sweep, so the device sees the drain voltage of the level
    offset, gate = np.asarray(offset, dtype=float), np.asarray(gate, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    if not offset.size == gate.size == current.size or offset.size < 2 or np.any(np.diff(offset) <= 0):
        raise FigureError("gate rest: offsets must rise and match the gate and the current")
    if not np.all(np.isfinite(gate)) or not np.all(np.isfinite(current)):
        raise FigureError("gate rest: a gate voltage or a current is not finite")
    if not offset[0] <= 0.0 <= offset[-1]:
        raise FigureError("gate rest: the sweep does not cover zero offset")
    if device not in ("p", "n"):
        raise FigureError(f"gate rest: unknown device '{device}'")
    off, on = np.where(current < threshold)[0], np.where(current >= threshold)[0]
    if off.size == 0 or on.size == 0:
        raise FigureError(f"gate rest: the {device}mos output device does not cross {threshold * 1e9:g} nA")
    # the pmos conducts above its last point off, the nmos below its first point off
    j = off[-1] if device == "p" else off[0] - 1
    if not 0 <= j < offset.size - 1:
        raise FigureError(f"gate rest: the {device}mos output device does not cross {threshold * 1e9:g} nA")
    if current[j] > 0.0:
        fraction = (math.log(threshold) - math.log(current[j])) / (math.log(current[j + 1]) - math.log(current[j]))
    else:
        fraction = threshold / current[j + 1]
    conducting = float(gate[j] + fraction * (gate[j + 1] - gate[j]))
    rest = float(np.interp(0.0, offset, gate))
    sign = 1.0 if device == "p" else -1.0
    return {f"gate_{device}_v": rest, f"gate_{device}_100n_v": conducting,
            f"short_{device}_mv": sign * (rest - conducting) * 1e3,
            f"rest_{device}_na": float(np.interp(0.0, offset, current)) * 1e9}


def level_order(level):
    return (1, level, 0.0) if isinstance(level, str) else (0, "", float(level))


def level_name(level):
    return level if isinstance(level, str) else f"{level:g} V"


def mismatch_statistics(windows, expected):
    missing = sorted(set(expected) - set(windows))
    if missing:
        raise FigureError(f"mismatch: no result for sample {', '.join(str(s) for s in missing)}")
    extra = sorted(set(windows) - set(expected))
    if extra:
        raise FigureError(f"mismatch: unexpected sample {', '.join(str(s) for s in extra)}")
    if len(expected) < 2:
        raise FigureError("mismatch: at least two samples are needed")
    # levels are volts, or the name of a band where a half fades ('fade_p'), which follow the volts
    levels = sorted(next(iter(windows.values())), key=level_order)
    if not levels or any(sorted(w, key=level_order) != levels for w in windows.values()):
        raise FigureError("mismatch: every sample must have the same levels")
    result = {"levels": {}}
    sides, closures = [], []
    for level in levels:
        lower = np.array([windows[s][level][0] for s in expected], dtype=float)
        upper = np.array([windows[s][level][1] for s in expected], dtype=float)
        width = upper - lower
        if not np.all(np.isfinite(lower)) or not np.all(np.isfinite(upper)):
            raise FigureError(f"mismatch: a trip point at {level_name(level)} is not finite")
        figures = {}
        for name, values in (("lower", lower), ("upper", upper), ("window", width)):
            sigma = float(np.std(values, ddof=1))
            if sigma <= 0.0:
                raise FigureError(f"mismatch: no spread in the {name} side at {level_name(level)}")
            figures[f"{name}_mean_mv"], figures[f"{name}_sigma_mv"] = float(np.mean(values)), sigma
        for name in ("lower", "upper"):
            figures[f"{name}_3sigma_mv"] = abs(figures[f"{name}_mean_mv"]) + 3.0 * figures[f"{name}_sigma_mv"]
            sides.append((figures[f"{name}_3sigma_mv"], f"{name} at {level_name(level)}"))
        figures["closure_sigma"] = figures["window_mean_mv"] / figures["window_sigma_mv"]
        closures.append((figures["closure_sigma"], level_name(level)))
        result["levels"][level] = figures
    result["side_3sigma_mv"], result["side_at"] = max(sides)
    result["closure_sigma"], result["closure_at"] = min(closures)
    return result


def turn_off(time, out, current, start, target, fraction=0.01):
    time, out, current = (np.asarray(v, dtype=float) for v in (time, out, current))
    if not time.size == out.size == current.size or time.size < 2:
        raise FigureError("turn-off: time, output and current must have the same length")
    keep = time > start
    time, out, current = time[keep], out[keep], np.abs(current[keep])
    if time.size < 2:
        raise FigureError(f"turn-off: no record after {start * 1e6:.3g} us")
    rising = out[0] < target
    reached = np.where(out >= target if rising else out <= target)[0]
    # an edge that never reaches its target never lets its device turn off
    if reached.size == 0:
        return float("inf")
    crossing = reached[0]
    peak = float(np.max(current[:crossing + 1]))
    if peak <= 0.0:
        raise FigureError("turn-off: the output device carries no current before the crossing")
    below = np.where(current[crossing:] <= fraction * peak)[0]
    if below.size == 0:
        return float("inf")
    return float(time[crossing + below[0]] - time[crossing]) * 1e6


def recovery(time, supply, start, limit=5e-6):
    time, supply = np.asarray(time, dtype=float), np.asarray(supply, dtype=float)
    if time.size != supply.size or time.size < 2 or not time[0] <= start < time[-1]:
        raise FigureError("recovery: the record must cover the step")
    above = np.where((time > start) & (supply > limit))[0]
    if above.size == 0:
        return 0.0
    if above[-1] == time.size - 1:
        return float("inf")
    return float(time[above[-1] + 1] - start) * 1e6


def step_turn_off(time, out, pmos, nmos, edges):
    (rise_at, _, high), (fall_at, _, low) = edges
    early = np.asarray(time) <= fall_at
    rising = turn_off(np.asarray(time)[early], np.asarray(out)[early], np.asarray(pmos)[early], rise_at, high)
    falling = turn_off(time, out, nmos, fall_at, low)
    return {"turnoff_rise_us": rising, "turnoff_fall_us": falling, "turnoff_us": max(rising, falling)}


def through_charge(time, ioutp, ioutn, edges):
    time = np.asarray(time, dtype=float)
    pmos, nmos = np.abs(np.asarray(ioutp, dtype=float)), np.abs(np.asarray(ioutn, dtype=float))
    if not time.size == pmos.size == nmos.size or time.size < 2:
        raise FigureError("through: time and both device currents must have the same length")
    if not np.all(np.isfinite(pmos)) or not np.all(np.isfinite(nmos)):
        raise FigureError("through: a device current is not finite")
    if len(edges) != 2:
        raise FigureError("through: two edges are needed, a rising and a falling one")
    both = np.minimum(pmos, nmos)
    charges = []
    for n, (start, _, _) in enumerate(edges):
        stop = edges[n + 1][0] if n + 1 < len(edges) else time[-1]
        if not time[0] <= start < stop <= time[-1]:
            raise FigureError(f"through: edge at {start * 1e6:.3g} us lies outside the record")
        keep = (time >= start) & (time <= stop)
        charges.append(float(np.trapezoid(both[keep], time[keep])) * 1e12)
    return {"through_rise_pc": charges[0], "through_fall_pc": charges[1], "through_pc": max(charges)}


def ring_down(time, out, ioutp, ioutn, edges, window=1.5e-6, level=5e-6):
    # over window after out first reaches the target: the times the driving device comes back above level, the
    # swing of out, and the largest current of the other device
    time, out = np.asarray(time, dtype=float), np.asarray(out, dtype=float)
    pmos, nmos = np.abs(np.asarray(ioutp, dtype=float)), np.abs(np.asarray(ioutn, dtype=float))
    if not time.size == out.size == pmos.size == nmos.size or time.size < 2:
        raise FigureError("ring-down: time, output and both device currents must have the same length")
    if not all(np.all(np.isfinite(v)) for v in (out, pmos, nmos)):
        raise FigureError("ring-down: a value is not finite")
    if len(edges) != 2:
        raise FigureError("ring-down: two edges are needed, a rising and a falling one")
    result = {}
    for n, ((start, before, target), name) in enumerate(zip(edges, ("rise", "fall"))):
        stop = edges[n + 1][0] if n + 1 < len(edges) else time[-1]
        if not time[0] <= start < stop <= time[-1]:
            raise FigureError(f"ring-down: edge at {start * 1e6:.3g} us lies outside the record")
        keep = (time > start) & (time <= stop)
        rising = target > before
        driving, other = (pmos, nmos) if rising else (nmos, pmos)
        reached = np.where(keep & ((out >= target) if rising else (out <= target)))[0]
        if reached.size == 0:
            for figure in (f"reengage_{name}", f"swing_{name}_mv", f"other_{name}_ua"):
                result[figure] = float("inf")
            continue
        crossing = time[reached[0]]
        inside = keep & (time >= crossing) & (time <= crossing + window)
        on = driving[inside] > level
        result[f"reengage_{name}"] = int(np.count_nonzero(on[1:] & ~on[:-1]))
        result[f"swing_{name}_mv"] = float(np.ptp(out[inside])) * 1e3
        result[f"other_{name}_ua"] = float(np.max(other[inside])) * 1e6
    for figure, rise, fall in (("reengage", "reengage_rise", "reengage_fall"),
                               ("swing_mv", "swing_rise_mv", "swing_fall_mv"),
                               ("other_ua", "other_rise_ua", "other_fall_ua")):
        result[figure] = max(result[rise], result[fall])
    return result


def supply_charge(time, supply, far, edges, capacitance, before=0.5e-6):
    # the supply charge of an edge less the charge the ladder keeps and the standing current before the step;
    # the standing current is read before the first edge, because a fight may still go on at the second
    time, supply, far = (np.asarray(v, dtype=float) for v in (time, supply, far))
    if not time.size == supply.size == far.size or time.size < 2:
        raise FigureError("supply charge: time, supply and far end must have the same length")
    if len(edges) != 2:
        raise FigureError("supply charge: two edges are needed, a rising and a falling one")
    first = edges[0][0]
    if not time[0] <= first - before:
        raise FigureError(f"supply charge: no record {before * 1e6:.3g} us before the step")
    standing = average(time[time <= first], supply[time <= first], first - before)
    result = []
    for n, (start, _, _) in enumerate(edges):
        stop = edges[n + 1][0] if n + 1 < len(edges) else time[-1]
        if not time[0] <= start < stop <= time[-1]:
            raise FigureError(f"supply charge: edge at {start * 1e6:.3g} us lies outside the record")
        keep = (time >= start) & (time <= stop)
        kept = capacitance * (np.interp(stop, time, far) - np.interp(start, time, far))
        charge = np.trapezoid(supply[keep], time[keep]) - max(0.0, kept) - standing * (stop - start)
        result.append(float(charge) * 1e12)
    return {"supply_rise_pc": result[0], "supply_fall_pc": result[1]}


def fade_level(inputs, current, half, fraction=0.5, middle=1.65):
    # the input at which a half's first-pair current has fallen to a fraction of its value at mid-range
    inputs, current = np.asarray(inputs, dtype=float), np.abs(np.asarray(current, dtype=float))
    if inputs.size != current.size or inputs.size < 2 or np.any(np.diff(inputs) <= 0):
        raise FigureError("fade: inputs must rise and match the currents")
    if not np.all(np.isfinite(current)):
        raise FigureError("fade: a current is not finite")
    if not inputs[0] < middle < inputs[-1]:
        raise FigureError(f"fade: the sweep does not cover {middle:g} V")
    reference = float(np.interp(middle, inputs, current))
    if reference <= 0.0:
        raise FigureError("fade: the half carries no current at mid-range")
    level = fraction * reference
    if half == "p":
        above = np.where((inputs > middle) & (current < level))[0]
        if above.size == 0:
            raise FigureError("fade: the pmos-input half does not fade within the sweep")
        j = above[0]
        return float(np.interp(level, [current[j], current[j - 1]], [inputs[j], inputs[j - 1]]))
    if half == "n":
        below = np.where((inputs < middle) & (current < level))[0]
        if below.size == 0:
            raise FigureError("fade: the nmos-input half does not fade within the sweep")
        j = below[-1]
        return float(np.interp(level, [current[j], current[j + 1]], [inputs[j], inputs[j + 1]]))
    raise FigureError(f"fade: unknown half '{half}'")


def narrow_devices(listing, least=0.3e-6):
    # mos instances of the expanded listing drawn narrower than the kit's least width: (name, width)
    found, devices = 0, []
    for line in listing.splitlines():
        words = line.split(":", 1)[-1].split()
        if not words or not words[0].startswith("n."):
            continue
        match = re.search(r"\bw=\s*([-+0-9.eE]+)", line)
        if not match:
            raise FigureError(f"width: cannot read the listing line '{line.strip()[:60]}'")
        found += 1
        if float(match.group(1)) < least * (1 - 1e-9):
            devices.append((words[0], float(match.group(1))))
    if not found:
        raise FigureError("width: no device in the listing")
    return devices


def supply_devices(listing, supply="vdd"):
    # mos instances of the expanded listing with a terminal on the supply: (name, drain, gate, source, bulk)
    devices = []
    for line in listing.splitlines():
        words = line.split(":", 1)[-1].split()
        if not words or not words[0].startswith("n."):
            continue
        if len(words) < 6:
            raise FigureError(f"budget: cannot read the listing line '{line.strip()[:60]}'")
        name, nodes = words[0], words[1:5]
        if supply in nodes[:3]:
            devices.append((name, *nodes))
    if not devices:
        raise FigureError(f"budget: no device on {supply} in the listing")
    return devices


def branch_budget(devices, currents, branches):
    # branches maps the instance path below the buffer (xp.xtail) to the name of its branch
    if len(devices) != len(currents):
        raise FigureError("budget: one current is needed for every device")
    result = {}
    for (name, *_), current in zip(devices, currents):
        if not math.isfinite(current):
            raise FigureError(f"budget: the current of {name} is not finite")
        path = ".".join(name.split(".")[2:-1])
        if path not in branches:
            raise FigureError(f"budget: device {path} belongs to no branch")
        result[branches[path]] = result.get(branches[path], 0.0) + abs(current) * 1e6
    return result

def branch_zero(frequency, impedance, low_hz=10e3, decade=10.0):
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequency.size != impedance.size or frequency.size < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise FigureError("zero: frequency must be positive, rise and match the impedance")
    if not np.all(np.isfinite(impedance)):
        raise FigureError("zero: the impedance is not finite")
    if not frequency[0] <= low_hz <= frequency[-1]:
        raise FigureError(f"zero: the sweep does not reach {low_hz:g} Hz")

    # series resistance and capacitance read well below the zero
    position = np.log(frequency)
    reading = complex(np.interp(math.log(low_hz), position, impedance.real),
                      np.interp(math.log(low_hz), position, impedance.imag))
    if reading.real <= 0 or reading.imag >= 0:
        raise FigureError("zero: the branch is not a resistance in series with a capacitance")
    resistance, capacitance = reading.real, -1.0 / (2.0 * math.pi * low_hz * reading.imag)
    zero = 1.0 / (2.0 * math.pi * resistance * capacitance)
    if zero < decade * low_hz:
        raise FigureError(f"zero: {zero / 1e3:.4g} kHz lies less than {decade:g} times above the reading at "
                          f"{low_hz / 1e3:g} kHz")

    # the branch itself passes -45 degrees at its zero, parasitics included
    phase = np.degrees(np.unwrap(np.angle(impedance)))
    above = np.where((frequency > low_hz) & (phase >= -45.0))[0]
    if above.size == 0:
        raise FigureError("zero: the branch phase does not reach -45 degrees in the sweep")
    j = above[0]
    x = (-45.0 - phase[j - 1]) / (phase[j] - phase[j - 1])
    branch = math.exp(position[j - 1] + x * (position[j] - position[j - 1]))
    return {"r_mohm": resistance / 1e6, "c_pf": capacitance * 1e12, "zero_khz": zero / 1e3,
            "branch_khz": branch / 1e3}


def spread(values):
    values = dict(values)
    if len(values) < 2:
        raise FigureError("spread: at least two values are needed")
    if any(not isinstance(v, (int, float)) or not math.isfinite(v) or v <= 0 for v in values.values()):
        raise FigureError("spread: every value must be positive and finite")
    largest, least = max(values, key=values.get), min(values, key=values.get)
    return {"spread": values[largest] / values[least], "largest_at": largest, "least_at": least}


def choose_resistor(spreads, areas, area_limit_um2):
    if not spreads or set(spreads) != set(areas):
        raise FigureError("choice: every resistor needs a spread and an area")
    within = {name: value for name, value in spreads.items() if areas[name] <= area_limit_um2}
    if not within:
        raise FigureError(f"choice: no resistor within {area_limit_um2:g} um2")
    return min(within, key=within.get)


LIMITS = {
    "pm_deg": ("min", 45.0),
    "ripple_mv": ("max", 1.0),
    "settle_us": ("max", 3.0),
    "overshoot_mv": ("max", 30.0),
    "iq_ua": ("max", 5.0),
    "trip_mv": ("magnitude", 1.8),
    "far_error_mv": ("magnitude", 1.8),
}
TWO_STAGE_LIMITS = {**LIMITS, "turnoff_us": ("max", 0.6), "through_pc": ("max", 15.0), "ioff_na": ("max", 50.0),
                    "inet_na": ("magnitude", 25.0), "rc_mv": ("magnitude", 0.1), "window_mv": ("above", 0.0),
                    "side_mv": ("magnitude", 1.8), "vds_mv": ("min", 150.0), "loop_gap_deg": ("magnitude", 1.0)}
COMPACT_LIMITS = {**LIMITS, "settle_us": ("max", 2.0), "iq_ua": ("max", 3.0)}
TT_LIMITS = {**TWO_STAGE_LIMITS, "iq_ua": ("max", 3.5)}
MISMATCH_LIMITS = {"side_3sigma_mv": ("max", 2.3), "closure_sigma": ("min", 5.0), "iq_ua": ("max", 5.0),
                   "ioff_na": ("max", 50.0)}


def judge(name, values, limits=LIMITS):
    if name not in limits:
        raise FigureError(f"judge: no limit for {name}")
    values = list(values)
    if not values:
        raise FigureError(f"judge: no values for {name}")
    if any(not isinstance(v, (int, float)) or math.isnan(v) for v in values):
        raise FigureError(f"judge: {name} has a value that is not a number")
    kind, limit = limits[name]
    if kind == "magnitude":
        worst = max(values, key=abs)
        return worst, abs(worst) <= limit
    if kind == "above":
        worst = min(values)
        return worst, worst > limit
    worst = min(values) if kind == "min" else max(values)
    passed = worst >= limit if kind == "min" else worst <= limit
    return worst, passed


if __name__ == "__main__":
    try:
        frequency, (gain,) = read_complex(sys.argv[1], 1)
        for key, value in loop_figures(frequency, gain).items():
            print(f"{key} = {value:.4g}")
    except (FigureError, IndexError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
