#!/usr/bin/env python3
import argparse
import concurrent.futures
import json
import math
import os
import sys
from pathlib import Path

import numpy as np

import figures
import hand
import hand2
import run

FRONT = ("xin", "xfb", "xloada", "xloadb", "xsa", "xsb")
KIND = {half: {name: hand2.KIND[f"{half}.{name}"] for name in FRONT} for half in ("xp", "xn")}
HALF_AT = hand.HALF_AT
AGREEMENT = hand.AGREEMENT
COLUMNS = ("half", "level", "pair_mv", "load_mv", "second_mv", "hand_mv", "sigma_mv", "mean_mv", "ratio", "agrees")


def front_point(folder):
    data = figures.read_table(folder / "rawop.dat", 2 * 4 * len(FRONT), "operating point")
    values = np.abs(data[0, 1::2])
    return {name: dict(zip(("gm", "ids", "w", "l"), (float(v) for v in values[4 * n:4 * n + 4])))
            for n, name in enumerate(FRONT)}


def balance(difference, branch_a, branch_b):
    difference = np.asarray(difference, dtype=float)
    branch_a, branch_b = np.abs(np.asarray(branch_a, dtype=float)), np.abs(np.asarray(branch_b, dtype=float))
    if not difference.size == branch_a.size == branch_b.size or difference.size < 2 or np.any(np.diff(difference) <= 0):
        raise figures.FigureError("raw: the input differences must rise and match the branch currents")
    gap = branch_a - branch_b
    if not np.all(np.isfinite(gap)):
        raise figures.FigureError("raw: a branch current is not finite")
    above = gap > 0.0
    crossings = np.where(above[:-1] != above[1:])[0]
    if crossings.size != 1:
        raise figures.FigureError(f"raw: the branch currents cross {crossings.size} times in the sweep, not once")
    i = crossings[0]
    return float(difference[i] - gap[i] * (difference[i + 1] - difference[i]) / (gap[i + 1] - gap[i]))


def sweep_offset(folder):
    data = figures.read_table(folder / "raw.dat", 4, "differential sweep")
    return balance(data[:, 0], data[:, 1], data[:, 3])


def parts(point, half, coefficients):
    sigma = {name: hand.current_sigma(point[name], KIND[half][name], coefficients) for name in FRONT}
    # a load's current error over its own gm/ID, times the line gain back to the input, is over the pair's gm/ID
    pair, load, second = (float(np.mean([hand2.gm_id(point[a]), hand2.gm_id(point[b])]))
                          for a, b in (("xin", "xfb"), ("xloada", "xloadb"), ("xsa", "xsb")))
    result = {"pair_mv": math.hypot(sigma["xin"], sigma["xfb"]) / pair * 1e3,
              "load_mv": math.hypot(sigma["xloada"], sigma["xloadb"]) / pair * 1e3,
              "second_mv": math.hypot(sigma["xsa"], sigma["xsb"]) / second / (pair / load) * 1e3}
    result["hand_mv"] = math.sqrt(sum(result[part] ** 2 for part in ("pair_mv", "load_mv", "second_mv")))
    return result


def sample_offsets(results, count):
    expected = list(range(1, count + 1))
    missing = [s for s in expected if s not in results]
    if missing:
        raise figures.FigureError(f"raw: no result for sample {', '.join(str(s) for s in missing)}")
    extra = sorted(set(results) - set(expected))
    if extra:
        raise figures.FigureError(f"raw: unexpected sample {', '.join(str(s) for s in extra)}")
    if count < 2:
        raise figures.FigureError("raw: at least two samples are needed")
    values = np.array([results[s] for s in expected], dtype=float)
    if not np.all(np.isfinite(values)):
        raise figures.FigureError("raw: an offset is not finite")
    return values


def compare(estimate, offsets_mv):
    sigma = float(np.std(offsets_mv, ddof=1))
    if sigma <= 0.0:
        raise figures.FigureError("raw: no spread in the offsets")
    ratio = estimate["hand_mv"] / sigma
    inside = AGREEMENT[0] <= ratio <= AGREEMENT[1]
    return {**estimate, "sigma_mv": sigma, "mean_mv": float(np.mean(offsets_mv)), "ratio": ratio,
            "agrees": "yes" if inside else "no"}, inside


def run_level(pool, corner, case, params, level, count):
    def raw(extra, sample=None):
        return hand2.bench(corner, case, params, "raw", f"raw_{level:g}", extra, sample)

    half = HALF_AT[level]
    _, nodes = hand2.operating_point(hand2.bench(corner, case, params, "sigma2", f"raw_nodes_{level:g}",
                                                 {"level": level, "offset": 0.0}))
    extra = {"level": level, "vda": nodes[f"{half}.da"], "vdb": nodes[f"{half}.db"]}
    nominal = raw(extra)
    futures = {pool.submit(raw, extra, s): s for s in range(1, count + 1)}
    results, errors = {}, []
    for future in concurrent.futures.as_completed(futures):
        sample = futures[future]
        try:
            results[sample] = sweep_offset(future.result()) * 1e3
        except (figures.FigureError, OSError, ValueError, IndexError) as error:
            errors.append(f"s{sample:02d}: {error}")
    return front_point(nominal), sweep_offset(nominal) * 1e3, extra, results, errors


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("case")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--levels", default="0.1,3.2")
    parser.add_argument("--samples", type=int, default=40)
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()
    if not os.environ.get("PDK_ROOT"):
        sys.exit("error: PDK_ROOT is not set")
    if arguments.case not in run.CASES or not run.two_stage(arguments.case):
        sys.exit(f"error: {arguments.case} is not a case of the two-stage preamp")
    params = {**run.BASE, **run.CASES[arguments.case]}
    try:
        hand2.check_structure(params)
    except figures.FigureError as error:
        sys.exit(f"error: {error}")
    try:
        levels = [float(word) for word in arguments.levels.split(",")]
    except ValueError:
        sys.exit(f"error: levels must be numbers, not {arguments.levels}")
    if any(level not in HALF_AT for level in levels):
        sys.exit(f"error: the raw offset is read where one half works alone, at "
                 f"{' or '.join(f'{v:g}' for v in HALF_AT)} V")
    rows, agreed, record = [], True, {}
    try:
        run.condition(arguments.corner)
        kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moshv_mismatch.lib"
        coefficients = hand.kit_coefficients(kit.read_text())
        with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
            for level in levels:
                half = HALF_AT[level]
                point, systematic, extra, results, errors = run_level(pool, arguments.corner, arguments.case, params,
                                                                      level, arguments.samples)
                for error in errors:
                    print(f"  error: {half} at {level:g} V, {error}")
                record[f"{level:g}"] = {"half": half, "vda": extra["vda"], "vdb": extra["vdb"],
                                        "nominal_mv": systematic, "point": point,
                                        "samples": {f"s{s:02d}": results[s] for s in sorted(results)}}
                row, inside = compare(parts(point, half, coefficients),
                                      sample_offsets(results, arguments.samples))
                rows.append({"half": half, "level": level, **row})
                agreed &= inside
    except (figures.FigureError, OSError, KeyError, ValueError) as error:
        sys.exit(f"error: {error}")
    folder = run.BUILD / arguments.corner / arguments.case
    (folder / "raw.json").write_text(json.dumps(record, indent=1))
    text = (f"Raw offset of the front end of each half (pair 1, line loads, second pair) against "
            f"{arguments.samples} mismatch samples, {arguments.case} at {arguments.corner}.\n\n")
    text += run.table(rows, COLUMNS)
    (run.BUILD / f"raw_{arguments.case}_{arguments.corner}.md").write_text(text)
    print(text)
    return 0 if agreed else 1


if __name__ == "__main__":
    sys.exit(main())
