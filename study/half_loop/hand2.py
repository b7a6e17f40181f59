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
import hand
import run

# the devices that sigma2.sp reads, in its order
KIND = {**{f"xp.{name}": kind for name, kind in (
            ("xin", "pmos"), ("xfb", "pmos"), ("xloada", "nmos"), ("xloadb", "nmos"), ("xsa", "nmos"),
            ("xsb", "nmos"), ("xda", "pmos"), ("xdb", "pmos"), ("xupp", "pmos"), ("xupn", "pmos"),
            ("xlink", "pmos"), ("xdn", "nmos"), ("xdownp", "nmos"), ("xdownn", "nmos"))},
        **{f"xn.{name}": kind for name, kind in (
            ("xin", "nmos"), ("xfb", "nmos"), ("xloada", "pmos"), ("xloadb", "pmos"), ("xsa", "pmos"),
            ("xsb", "pmos"), ("xda", "nmos"), ("xdb", "nmos"), ("xdownn", "nmos"), ("xdownp", "nmos"),
            ("xlink", "nmos"), ("xdp", "pmos"), ("xupn", "pmos"), ("xupp", "pmos"))}}
NODES = ("xp.da", "xp.db", "xn.da", "xn.db")
HALF_AT = hand.HALF_AT

# comparator P sets gp from xupp against xdownp, comparator N sets gn from xupn against xdownn
COMPARATORS = {"P": ("xupp", "xdownp"), "N": ("xupn", "xdownn")}
SIDE_DEVICES = {
    "xp": {"P": ("xda", "xdb", "xupp", "xlink", "xdn", "xdownp"),
           "N": ("xda", "xdb", "xupn", "xlink", "xdn", "xdownn")},
    "xn": {"P": ("xda", "xdb", "xdownp", "xlink", "xdp", "xupp"),
           "N": ("xda", "xdb", "xdownn", "xlink", "xdp", "xupn")},
}
# with gatechop = 1 the diodes of da and db lie between the choppers
GATE_CHOPPED = ("xda", "xdb")
SIDES = ("lower", "upper")


def check_structure(params):
    # the decks and the device lists draw two stages in each half with copies of its own
    if params.get("stages", 2) != 2:
        raise figures.FigureError(f"hand: the decks draw two stages, not {params['stages']}")
    if params.get("onecopy", 0):
        raise figures.FigureError("hand: the decks draw copies in each half, not one set of copies (onecopy)")


def bench(corner, case, params, deck, name, extra, sample=None):
    # run.run_one reads only the decks that run.py knows, so the decks of the hand estimates run here in the
    # folders that run.prepare sets up
    folder, values = run.prepare(corner, case, params, deck, name, extra, sample)
    run.write_case(folder, values)
    run.ngspice(folder, deck)
    return folder


def operating_point(folder):
    data = figures.read_table(folder / "sigma2.dat", 2 * 4 * len(KIND), "operating point")
    values = np.abs(data[0, 1::2])
    devices = {key: dict(zip(("gm", "ids", "w", "l"), (float(v) for v in values[4 * n:4 * n + 4])))
               for n, key in enumerate(KIND)}
    nodes = figures.read_table(folder / "nodes2.dat", 2 * len(NODES), "node voltages")[0, 1::2]
    return devices, dict(zip(NODES, (float(v) for v in nodes)))


def gm_id(device):
    if any(not math.isfinite(device[q]) or device[q] <= 0.0 for q in ("gm", "ids")):
        raise figures.FigureError("hand: a device of the preamp carries no current at its operating point")
    return device["gm"] / device["ids"]


def window_gain(point, half):
    def mean(*names):
        return float(np.mean([gm_id(point[f"{half}.{name}"]) for name in names]))

    return mean("xin", "xfb") * mean("xsa", "xsb") / mean("xloada", "xloadb")


def imbalance(point, half, comparator):
    up, down = (point[f"{half}.{name}"]["ids"] for name in COMPARATORS[comparator])
    if not (math.isfinite(up) and math.isfinite(down)) or up <= 0.0 or down <= 0.0:
        raise figures.FigureError(f"hand: a copy of comparator {comparator} carries no current")
    return abs(math.log(up / down))


def comparators(points, half):
    # the comparator whose two copies carry the most nearly equal currents at a trip point decides it
    owner = {side: min(COMPARATORS, key=lambda c: imbalance(points[side], half, c)) for side in SIDES}
    if owner["lower"] == owner["upper"]:
        raise figures.FigureError(f"hand: comparator {owner['lower']} is nearest balance at both trip points")
    return owner


def outside(names, gatechop):
    return tuple(name for name in names if not (gatechop and name in GATE_CHOPPED))


def estimate(points, half, coefficients, window_mv, gatechop=0):
    def sigma(side, name):
        key = f"{half}.{name}"
        return hand.current_sigma(points[side][key], KIND[key], coefficients)

    owner = comparators(points, half)
    result = {"comparator": owner}
    for side in SIDES:
        names = outside(SIDE_DEVICES[half][owner[side]], gatechop)
        result[f"{side}_gain"] = window_gain(points[side], half)
        result[f"{side}_devices"] = names
        result[f"{side}_sigma_mv"] = math.sqrt(sum(sigma(side, n) ** 2 for n in names)) / result[f"{side}_gain"] * 1e3
    window = math.sqrt(sum(sigma(side, n) ** 2 for side in SIDES for n in COMPARATORS[owner[side]]))
    result["window_sigma_mv"] = window / ((result["lower_gain"] + result["upper_gain"]) / 2.0) * 1e3
    result["closure_sigma"] = window_mv / result["window_sigma_mv"]
    return result


def record_statistics(record, level, count):
    if not isinstance(record, dict):
        raise figures.FigureError("mismatch record: not a table of samples")
    zone, windows = f"deadzone_{level:g}", {}
    for key, entry in record.items():
        found = re.fullmatch(r"s(\d+)", key)
        if not found or not isinstance(entry, dict):
            raise figures.FigureError(f"mismatch record: garbled entry {key!r}")
        window = entry.get(zone)
        if not isinstance(window, dict) or "error" in window:
            raise figures.FigureError(f"mismatch record: {key} has no {zone}")
        try:
            sides = tuple(float(window[f"{side}_device_mv"]) for side in SIDES)
        except (KeyError, TypeError, ValueError):
            raise figures.FigureError(f"mismatch record: garbled {zone} in {key}")
        windows[int(found.group(1))] = {level: sides}
    return figures.mismatch_statistics(windows, list(range(1, count + 1)))["levels"][level]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("case")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--level", type=float, default=0.1)
    parser.add_argument("--samples", type=int, default=40, help="samples that the mismatch record must hold")
    parser.add_argument("--record", default=None,
                        help="mismatch record, by default two_stage_mismatch.json of the case")
    parser.add_argument("--gatechop", type=int, choices=(0, 1), default=None,
                        help="1 when xda and xdb lie between the choppers, by default the case's gatechop")
    arguments = parser.parse_args()
    if not os.environ.get("PDK_ROOT"):
        sys.exit("error: PDK_ROOT is not set")
    if arguments.case not in run.CASES or not run.two_stage(arguments.case):
        sys.exit(f"error: {arguments.case} is not a case of the two-stage preamp")
    if arguments.level not in HALF_AT:
        sys.exit(f"error: the hand estimate needs one half alone, at {' or '.join(f'{v:g}' for v in HALF_AT)} V")
    params = {**run.BASE, **run.CASES[arguments.case]}
    try:
        check_structure(params)
    except figures.FigureError as error:
        sys.exit(f"error: {error}")
    gatechop = params.get("gatechop", 0) if arguments.gatechop is None else arguments.gatechop
    level, half = arguments.level, HALF_AT[arguments.level]
    path = Path(arguments.record) if arguments.record else (
        run.BUILD / arguments.corner / arguments.case / "two_stage_mismatch.json")
    try:
        run.condition(arguments.corner)
        simulated = record_statistics(json.loads(path.read_text()), level, arguments.samples)
        kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moshv_mismatch.lib"
        coefficients = hand.kit_coefficients(kit.read_text())
        nominal = run.run_one(arguments.corner, arguments.case, params, "deadzone", f"deadzone_{level:g}",
                              {"level": level})
        points = {side: operating_point(bench(arguments.corner, arguments.case, params, "sigma2",
                                              f"sigma2_{side}_{level:g}",
                                              {"level": level, "offset": nominal[f"{side}_device_mv"] * 1e-3}))[0]
                  for side in SIDES}
        estimated = estimate(points, half, coefficients, nominal["window_mv"], gatechop)
        rows, agreed = hand.compare(estimated, simulated)
    except (figures.FigureError, OSError, KeyError, ValueError) as error:
        sys.exit(f"error: {error}")
    text = (f"Hand estimate of the two-stage preamp against {arguments.samples} mismatch samples, {arguments.case} "
            f"at {arguments.corner}, {level:g} V, gatechop {gatechop}. Nominal window {nominal['window_mv']:.3g} mV, "
            f"record {path}.\n\n")
    text += run.table(rows, ("figure", "hand", "simulated", "ratio", "agrees"))
    sides = [{"side": side, "comparator": estimated["comparator"][side],
              "trip_mv": nominal[f"{side}_device_mv"], "gain_per_v": estimated[f"{side}_gain"],
              "devices": " ".join(estimated[f"{side}_devices"]),
              **{f"{name}_ua": points[side][f"{half}.{name}"]["ids"] * 1e6
                 for name in ("xupp", "xdownp", "xupn", "xdownn")}}
             for side in SIDES]
    text += "\n" + run.table(sides, ("side", "comparator", "trip_mv", "gain_per_v", "devices", "xupp_ua", "xdownp_ua",
                                     "xupn_ua", "xdownn_ua"))
    names = dict.fromkeys(("xin", "xfb", "xloada", "xloadb", "xsa", "xsb", *SIDE_DEVICES[half]["P"],
                           *SIDE_DEVICES[half]["N"]))
    devices = [{"device": f"{half}.{name}", "side": side,
                "gm_id": gm_id(points[side][f"{half}.{name}"]),
                "area_um2": points[side][f"{half}.{name}"]["w"] * points[side][f"{half}.{name}"]["l"] * 1e12,
                "ids_ua": points[side][f"{half}.{name}"]["ids"] * 1e6,
                "sigma_pct": 100 * hand.current_sigma(points[side][f"{half}.{name}"], KIND[f"{half}.{name}"],
                                                      coefficients)}
               for side in SIDES for name in names]
    text += "\n" + run.table(devices, ("device", "side", "gm_id", "area_um2", "ids_ua", "sigma_pct"))
    (run.BUILD / f"hand_two_stage_{arguments.case}_{arguments.corner}_{level:g}.md").write_text(text)
    print(text)
    return 0 if agreed else 1


if __name__ == "__main__":
    sys.exit(main())
