#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

import figures
import run

# both halves pull gp and gn up with pmos and down with nmos copies, and their links are mirror images
KIND = {**{f"{half}.{name}": "pmos" for half in ("xp", "xn") for name in ("xupp", "xupn")},
        **{f"{half}.{name}": "nmos" for half in ("xp", "xn") for name in ("xdownp", "xdownn")},
        **{f"xp.{name}": "nmos" for name in ("xlink",)}, **{f"xp.{name}": "pmos" for name in ("xlinkd", "xin", "xfb")},
        **{f"xn.{name}": "pmos" for name in ("xlink",)}, **{f"xn.{name}": "nmos" for name in ("xlinkd", "xin", "xfb")}}
# the pmos-input half alone works at 0.1 V and the nmos-input half alone at 3.2 V
HALF_AT = {0.1: "xp", 3.2: "xn"}
HALVES_AT = {0.1: ("xp",), 1.65: ("xp", "xn"), 3.2: ("xn",)}
# comparator P sets the upper trip point and comparator N the lower one
SIDES = {"upper": ("xlink", "xlinkd", "xupp", "xdownp"), "lower": ("xlink", "xlinkd", "xupn", "xdownn")}
WINDOW = {"upper": ("xupp", "xdownp"), "lower": ("xupn", "xdownn")}
AGREEMENT = (2.0 / 3.0, 1.5)


def kit_coefficients(text):
    values = {}
    for kind in ("nmos", "pmos"):
        for quantity in ("delvto", "factuo", "dw", "dl"):
            found = re.search(rf"^\.param\s+sg13g2_hv_{kind}_{quantity}_mm\s*=\s*([0-9.eE+-]+)\s*$", text, re.M)
            if not found:
                raise figures.FigureError(f"kit mismatch: no value for sg13g2_hv_{kind}_{quantity}_mm")
            values[kind, quantity] = float(found.group(1))
    return values


def current_sigma(device, kind, coefficients):
    if any(not math.isfinite(device[q]) or device[q] <= 0.0 for q in ("gm", "ids", "w", "l")):
        raise figures.FigureError(f"hand: operating point of a {kind} copy is not positive")
    root_area = math.sqrt(device["w"] * device["l"] * 1e12)
    threshold = coefficients[kind, "delvto"] / root_area * device["gm"] / device["ids"]
    mobility = coefficients[kind, "factuo"] / root_area
    width, length = coefficients[kind, "dw"] / device["w"], coefficients[kind, "dl"] / device["l"]
    return math.sqrt(threshold ** 2 + mobility ** 2 + width ** 2 + length ** 2)


def slope(point, half, kx):
    # ln of the line-current ratio per volt of input: g times the pair's gm/ID
    pair = [point[f"{half}.{name}"]["gm"] / point[f"{half}.{name}"]["ids"] for name in ("xin", "xfb")]
    return (1.0 + kx) / (1.0 - kx) * float(np.mean(pair))


def estimate(points, half, kx, coefficients, window_mv):
    def sigma(side, name):
        key = f"{half}.{name}"
        return current_sigma(points[side][key], KIND[key], coefficients)

    result = {}
    for side, names in SIDES.items():
        ratio = math.sqrt(sum(sigma(side, n) ** 2 for n in names))
        result[f"{side}_sigma_mv"] = ratio / slope(points[side], half, kx) * 1e3
    window = math.sqrt(sum(sigma(side, n) ** 2 for side, names in WINDOW.items() for n in names))
    mean_slope = (slope(points["upper"], half, kx) + slope(points["lower"], half, kx)) / 2.0
    result["window_sigma_mv"] = window / mean_slope * 1e3
    result["closure_sigma"] = window_mv / result["window_sigma_mv"]
    return result


def one_sided_mv(m, kx, gm_id):
    return 2.0 * (1.0 - m) / ((1.0 + m) * (1.0 + kx) / (1.0 - kx) * gm_id) * 1e3


def factors(windows, pairs, m, kx):
    rows = []
    for level, window in sorted(windows.items()):
        for side in ("lower", "upper"):
            gm_id = float(np.mean([pairs[level, side][half] for half in HALVES_AT[level]]))
            estimate = one_sided_mv(m, kx, gm_id)
            rows.append({"level": level, "side": side, "trip_mv": window[f"{side}_device_mv"], "gm_id": gm_id,
                         "estimate_mv": estimate, "factor": abs(window[f"{side}_device_mv"]) / estimate})
    return rows


PIVOT = ("corner", *(f"{side}_{level:g}" for level in HALVES_AT for side in ("lower", "upper")),
         *(f"gm_id_{level:g}" for level in HALVES_AT))


def pivot(rows):
    table = {}
    for row in rows:
        entry = table.setdefault(row["corner"], {"corner": row["corner"]})
        entry[f"{row['side']}_{row['level']:g}"] = row["factor"]
        entry[f"gm_id_{row['level']:g}"] = row["gm_id"]
    return list(table.values())


def compare(hand, simulated):
    rows, agreed = [], True
    for figure in ("lower_sigma_mv", "upper_sigma_mv", "window_sigma_mv", "closure_sigma"):
        if figure not in simulated or simulated[figure] <= 0.0:
            raise figures.FigureError(f"hand: the mismatch run has no {figure}")
        ratio = hand[figure] / simulated[figure]
        inside = AGREEMENT[0] <= ratio <= AGREEMENT[1]
        agreed &= inside
        rows.append({"figure": figure, "hand": hand[figure], "simulated": simulated[figure], "ratio": ratio,
                     "agrees": "yes" if inside else "no"})
    return rows, agreed


def factor_table(case, corners):
    params = {**run.BASE, **run.CASES[case]}
    rows = []
    for corner in corners:
        windows, pairs = {}, {}
        for level in HALVES_AT:
            windows[level] = run.run_one(corner, case, params, "deadzone", f"deadzone_{level:g}", {"level": level})
            for side in ("lower", "upper"):
                pairs[level, side] = run.run_one(corner, case, params, "pairs", f"pairs_{side}_{level:g}",
                                                 {"level": level, "offset": windows[level][f"{side}_device_mv"] * 1e-3})
        rows += [{"corner": corner, **row} for row in factors(windows, pairs, params["mr"], params["kx"])]
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("case")
    parser.add_argument("--factors", default=None, help="corners at which to read the factor of each side and level")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--level", type=float, default=0.1)
    parser.add_argument("--mismatch", default="mismatch", help="table name of the mismatch run to compare")
    arguments = parser.parse_args()
    if not os.environ.get("PDK_ROOT"):
        sys.exit("error: PDK_ROOT is not set")
    if arguments.case not in run.CASES:
        sys.exit(f"error: unknown case {arguments.case}")
    if arguments.factors:
        try:
            rows = factor_table(arguments.case, run.corner_names(arguments.factors))
        except (figures.FigureError, OSError, KeyError) as error:
            sys.exit(f"error: {error}")
        text = f"Factor of each side and level against the one-sided estimate, {arguments.case}.\n\n"
        text += run.table(rows, ("corner", "level", "side", "trip_mv", "gm_id", "estimate_mv", "factor"))
        text += "\n" + run.table(pivot(rows), PIVOT)
        (run.BUILD / f"factors_{arguments.case}.md").write_text(text)
        print(text)
        return 0
    if arguments.level not in HALF_AT:
        sys.exit(f"error: the hand estimate needs one half alone, at {' or '.join(f'{v:g}' for v in HALF_AT)} V")
    try:
        run.condition(arguments.corner)
        kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moshv_mismatch.lib"
        coefficients = kit_coefficients(kit.read_text())
        params = {**run.BASE, **run.CASES[arguments.case]}
        level = arguments.level
        nominal = run.run_one(arguments.corner, arguments.case, params, "deadzone", f"deadzone_{level:g}",
                              {"level": level})
        points = {side: run.run_one(arguments.corner, arguments.case, params, "sigma", f"sigma_{side}_{level:g}",
                                    {"level": level, "offset": nominal[f"{side}_device_mv"] * 1e-3})
                  for side in SIDES}
        hand = estimate(points, HALF_AT[level], params["kx"], coefficients, nominal["window_mv"])
        record = run.BUILD / arguments.corner / arguments.case / f"{arguments.mismatch}.json"
        samples = json.loads(record.read_text())
        windows = {name: {level: (entry[f"deadzone_{level:g}"]["lower_device_mv"],
                                  entry[f"deadzone_{level:g}"]["upper_device_mv"])} for name, entry in samples.items()}
        simulated = figures.mismatch_statistics(windows, sorted(windows))["levels"][level]
        rows, agreed = compare(hand, simulated)
    except (figures.FigureError, OSError, KeyError, ValueError) as error:
        sys.exit(f"error: {error}")
    text = (f"Hand estimate against {len(samples)} mismatch samples, {arguments.case} at {arguments.corner}, "
            f"{level:g} V. Nominal window {nominal['window_mv']:.3g} mV.\n\n")
    text += run.table(rows, ("figure", "hand", "simulated", "ratio", "agrees"))
    half = HALF_AT[level]
    devices = [(side, f"{half}.{name}") for side in SIDES for name in SIDES[side] + ("xin",)]
    text += "\n" + run.table([{"device": key, "side": side, "gm_id": points[side][key]["gm"] / points[side][key]["ids"],
                               "area_um2": points[side][key]["w"] * points[side][key]["l"] * 1e12,
                               "ids_ua": points[side][key]["ids"] * 1e6,
                               "sigma_pct": 100 * current_sigma(points[side][key], KIND[key], coefficients)}
                              for side, key in devices], ("device", "side", "gm_id", "area_um2", "ids_ua", "sigma_pct"))
    (run.BUILD / f"hand_{arguments.case}_{arguments.corner}_{level:g}.md").write_text(text)
    print(text)
    return 0 if agreed else 1


if __name__ == "__main__":
    sys.exit(main())
