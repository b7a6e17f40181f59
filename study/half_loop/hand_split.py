#!/usr/bin/env python3
import argparse
import json
import math
import os
import sys
from pathlib import Path

import numpy as np

import figures
import hand
import run

# the devices of each conducting type: the small stage, the big stage and the small stage's limiter
DEVICES = {"pmos": ("xsmallp", "xoutp", "xlimitp"), "nmos": ("xsmalln", "xoutn", "xlimitn")}
QUANTITIES = ("gm", "ids", "gds", "w", "l")
# r_c changes by this factor either way for the slope of the margin against r_s
STEP = 1.1


def op_deck(fbloop_text, limited):
    # the operating point of the loop bench, with gm, ids, gds, w and l of the output devices
    head = fbloop_text.split(".control")[0]
    lines = [head, ".control", "set num_threads=1", "op"]
    names = []
    for kind, devices in DEVICES.items():
        for device in devices if limited else devices[:2]:
            for quantity in QUANTITIES:
                names.append(f"{quantity}_{device}")
                lines.append(f"let {quantity}_{device} = @n.xb.xo.{device}.nsg13_hv_{kind}[{quantity}]")
    lines += ["wrdata splitop.dat " + " ".join(names), ".endc", ".end", ""]
    return "\n".join(lines), names


def read_op(path, names):
    values = figures.read_table(path, 2 * len(names), "operating point of the output devices")[0, 1::2]
    point = {}
    for name, value in zip(names, values):
        quantity, device = name.split("_", 1)
        point.setdefault(device, {})[quantity] = abs(float(value))
    return point


def branch_sigma(small, limiter, kind, coefficients):
    # relative current sigma of the small stage with its limiter in series: the limiter's share is its own
    # current sigma times gm_small over its output conductance, and both are divided by 1 + gm_small / gds_limiter
    own = hand.current_sigma(small, kind, coefficients)
    if limiter is None:
        return own
    if not math.isfinite(limiter["gds"]) or limiter["gds"] <= 0.0:
        raise figures.FigureError("hand: the limiter has no output conductance")
    ratio = small["gm"] / limiter["gds"]
    return math.sqrt(own ** 2 + (ratio * hand.current_sigma(limiter, kind, coefficients)) ** 2) / (1.0 + ratio)


def share_sigma(point, kind, coefficients, limited):
    # relative sigma of the small stage's share s = i_small / (i_small + i_big), (1 - s) times the two stages'
    # current sigmas in quadrature
    small_name, big_name, limit_name = DEVICES[kind]
    small, big = point[small_name], point[big_name]
    share = figures.small_share(big["ids"], small["ids"])
    small_sigma = branch_sigma(small, point[limit_name] if limited else None, kind, coefficients)
    big_sigma = hand.current_sigma(big, kind, coefficients)
    return share, (1.0 - share) * math.sqrt(small_sigma ** 2 + big_sigma ** 2), small_sigma, big_sigma


def margin_slope(low, high):
    # degrees of margin per unit of ln r_s, from runs at r_c / STEP and r_c * STEP
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in (low, high)):
        raise figures.FigureError("hand: a margin of the slope runs is not a finite number")
    return (high - low) / (2.0 * math.log(STEP))


def spread(values, what):
    values = list(values)
    if len(values) < 3:
        raise figures.FigureError(f"hand: {what} needs at least three samples, found {len(values)}")
    if any(not isinstance(v, (int, float)) or not math.isfinite(v) for v in values):
        raise figures.FigureError(f"hand: a sample's {what} is not a finite number")
    return float(np.std(values, ddof=1))


def compare(hand_value, simulated, what):
    if not simulated > 0.0:
        raise figures.FigureError(f"hand: the samples' {what} is not positive")
    ratio = hand_value / simulated
    return ratio, hand.AGREEMENT[0] <= ratio <= hand.AGREEMENT[1]


def sample_figures(record, name, load):
    # pm_deg of one loop run in every sample of the mismatch record, and r_s as fb less out over the load
    margins, resistances = [], []
    for sample in sorted(record):
        entry = record[sample].get(name)
        if not entry or "error" in entry or "pm_deg" not in entry or "drop_mv" not in entry:
            raise figures.FigureError(f"hand: sample {sample} has no loop run {name}")
        margins.append(entry["pm_deg"])
        resistances.append(abs(entry["drop_mv"] / (load * 1e6)))
    return margins, resistances


def scaled(params, factor):
    # r_c, and with the tracking pair also its switches, changed by one factor: r_s moves by that factor
    change = {"rc": params["rc"] * factor}
    if params["rckind"] == 4:
        change["track"] = params["track"] / factor
    return {**params, **change}


def estimate(arguments):
    case, corner = arguments.case, arguments.corner
    params = {**run.BASE, **run.CASES[case]}
    if not params["split"]:
        raise figures.FigureError(f"{case} has no split output stage")
    if params["rckind"] == 3:
        raise figures.FigureError("hand: the triode pair of rckind 3 has no scale for the slope runs")
    limited = params["ilimit"] > 0
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moshv_mismatch.lib"
    coefficients = hand.kit_coefficients(kit.read_text())
    record = json.loads((run.BUILD / corner / case / f"{arguments.record}.json").read_text())
    deck, names = op_deck((run.HERE / "fbloop.sp").read_text(), limited)
    rows = []
    for _, name, extra in run.fbloop_runs(params):
        if extra.get("phase"):
            continue
        folder, values = run.prepare(corner, case, params, "fbloop", f"hand_{name}", extra)
        (folder / "splitop.sp").write_text(deck)
        run.write_case(folder, values)
        run.ngspice(folder, "splitop")
        point = read_op(folder / "splitop.dat", names)
        # a positive load current flows into out, which the nmos sinks
        kind = "nmos" if extra["iload"] > 0 else "pmos"
        share, sigma, small_sigma, big_sigma = share_sigma(point, kind, coefficients, limited)
        nominal = run.run_one(corner, case, params, "fbloop", f"hand_{name}_nominal", extra)
        margins = {label: run.run_one(corner, case, scaled(params, factor), "fbloop", f"hand_{name}_{label}",
                                      extra)["pm_deg"] for label, factor in (("low", 1.0 / STEP), ("high", STEP))}
        slope = margin_slope(margins["low"], margins["high"])
        sampled_margins, sampled_rs = sample_figures(record, name, extra["iload"])
        rs_sigma, pm_sigma = spread(sampled_rs, "r_s"), spread(sampled_margins, "margin")
        rs_nominal = abs(nominal["drop_mv"] / (extra["iload"] * 1e6))
        hand_rs = 3.0 * sigma * rs_nominal
        hand_pm = 3.0 * abs(slope) * sigma
        rs_ratio, rs_agrees = compare(hand_rs, 3.0 * rs_sigma, "spread of r_s")
        pm_ratio, pm_agrees = compare(hand_pm, 3.0 * pm_sigma, "spread of the margin")
        rows.append({"run": name, "share": share, "small_sigma_pct": 100 * small_sigma,
                     "big_sigma_pct": 100 * big_sigma, "rs_kohm": rs_nominal, "hand_rs_3sigma_kohm": hand_rs,
                     "sampled_rs_3sigma_kohm": 3.0 * rs_sigma, "rs_ratio": rs_ratio, "slope_deg": slope,
                     "hand_pm_3sigma_deg": hand_pm, "sampled_pm_3sigma_deg": 3.0 * pm_sigma,
                     "nominal_pm_deg": nominal["pm_deg"], "sampled_pm_mean_deg": float(np.mean(sampled_margins)),
                     "pm_ratio": pm_ratio,
                     "agrees": "yes" if rs_agrees and pm_agrees else "no"})
    return rows, len(record)


COLUMNS = ("run", "share", "small_sigma_pct", "big_sigma_pct", "rs_kohm", "hand_rs_3sigma_kohm",
           "sampled_rs_3sigma_kohm", "rs_ratio", "slope_deg", "hand_pm_3sigma_deg", "sampled_pm_3sigma_deg",
           "nominal_pm_deg", "sampled_pm_mean_deg", "pm_ratio", "agrees")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("case", help="a case, or a group of one case such as split_mismatch")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--record", default="split_mismatch", help="table name of the mismatch run to compare")
    arguments = parser.parse_args()
    if not os.environ.get("PDK_ROOT"):
        sys.exit("error: PDK_ROOT is not set")
    group = run.GROUPS_OF_CASES.get(arguments.case, [arguments.case])
    if len(group) != 1:
        sys.exit(f"error: group {arguments.case} holds {len(group)} cases, one is needed")
    arguments.case = group[0]
    if arguments.case not in run.CASES:
        sys.exit(f"error: unknown case {arguments.case}")
    try:
        run.condition(arguments.corner)
        rows, count = estimate(arguments)
    except (figures.FigureError, OSError, KeyError, ValueError) as error:
        sys.exit(f"error: {error}")
    least = min(rows, key=lambda row: row["sampled_pm_mean_deg"])
    text = (f"Hand estimate of r_s at 3 sigma against {count} mismatch samples, {arguments.case} at "
            f"{arguments.corner}. The run of the least mean margin is {least['run']}.\n\n")
    text += run.table(rows, COLUMNS)
    (run.BUILD / f"hand_split_{arguments.corner}.md").write_text(text)
    print(text)
    return 0 if least["agrees"] == "yes" else 1


if __name__ == "__main__":
    sys.exit(main())
