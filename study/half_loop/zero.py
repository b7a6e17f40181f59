#!/usr/bin/env python3
import argparse
import json
import sys

import figures
import run

BRANCHES = {"gp": "p", "gn": "n"}


def resistor_sizes(params):
    # drawn width and length in um, as cell.sp sizes each kit at the case's rm
    megohm = params["rm"] / 1e6
    return {"rhigh": {"gp": (0.5, 308.0 * megohm), "gn": (0.5, 308.0 * megohm)},
            "rppd": {"gp": (0.5, 1964.0 * megohm), "gn": (0.5, 1964.0 * megohm)},
            "triode": {"gp": (0.5, 6.6 * megohm / 0.5), "gn": (0.5, 12.3 * megohm / 0.5)}}


def replica_area(params):
    # gate area in um2 of the replica, its current source and the return copy of each triode device
    return {"gp": 0.5 * 70 + 1 * 20 + 1 * 10, "gn": 0.5 * 100 + 1 * 10 + 1 * 20}


def capacitor_area(params):
    side = 14.0 * (params["cm"] / 0.296e-12) ** 0.5
    return side * side


def read_record(path, levels):
    try:
        record = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise figures.FigureError(f"{path}: cannot read ({error})")
    zeros = {}
    for level in levels:
        entry = record.get(f"zero_{level}")
        if not isinstance(entry, dict) or "error" in entry:
            raise figures.FigureError(f"{path}: no zero at {level} V ({(entry or {}).get('error', 'not run')})")
        for branch, side in BRANCHES.items():
            value = entry.get(f"{side}_zero_khz")
            if not isinstance(value, (int, float)):
                raise figures.FigureError(f"{path}: no zero of the {branch} branch at {level} V")
            zeros[branch, level] = float(value)
    return zeros


def collect(table, cases, conditions, levels):
    return {(case, condition): read_record(run.BUILD / condition / case / f"{table}.json", levels)
            for case in cases for condition in conditions}


def spreads(zeros, cases, conditions, levels):
    result = {}
    for case in cases:
        values = {(condition, branch, level): zeros[case, condition][branch, level]
                  for condition in conditions for branch in BRANCHES for level in levels}
        result[case] = figures.spread(values)
    return result


def where(key):
    condition, branch, level = key
    return f"{condition}, {branch}, {level:g} V"


def report(zeros, cases, conditions, levels, reference=1.65):
    names = {case: case.split("_", 1)[1] for case in cases}
    columns = ["condition"] + [f"{names[c]} {b}" for c in cases for b in BRANCHES]
    lines = [f"Zero of each miller branch (kHz) at balance, out held at {reference:g} V", "",
             "| " + " | ".join(columns) + " |", "|" + "---|" * len(columns)]
    for condition in conditions:
        cells = [f"{zeros[c, condition][b, reference]:.0f}" for c in cases for b in BRANCHES]
        lines.append(f"| {condition} | " + " | ".join(cells) + " |")

    moved = spreads(zeros, cases, conditions, levels)
    lines += ["", "Spread over the conditions, both branches and the levels "
              + ", ".join(f"{level:g}" for level in levels) + " V", "",
              "| resistor | least (kHz) | at | largest (kHz) | at | spread | area gp, gn (um2) | with replica (um2) |",
              "|---|---|---|---|---|---|---|---|"]
    areas = {}
    for case in cases:
        params = {**run.BASE, **run.CASES[case]}
        sizes = resistor_sizes(params)[names[case]]
        drawn = {b: sizes[b][0] * sizes[b][1] for b in BRANCHES}
        total = dict(drawn)
        if names[case] == "triode":
            total = {b: drawn[b] + replica_area(params)[b] for b in BRANCHES}
        areas[names[case]] = max(total.values())
        entry = moved[case]
        values = {k: zeros[case, k[0]][k[1], k[2]] for k in (entry["least_at"], entry["largest_at"])}
        lines.append(f"| {names[case]} | {values[entry['least_at']]:.0f} | {where(entry['least_at'])} | "
                     f"{values[entry['largest_at']]:.0f} | {where(entry['largest_at'])} | {entry['spread']:.2f} | "
                     f"{drawn['gp']:.1f}, {drawn['gn']:.1f} | {total['gp']:.1f}, {total['gn']:.1f} |")
    limit = capacitor_area({**run.BASE, **run.CASES[cases[0]]})
    least = figures.choose_resistor({names[c]: moved[c]["spread"] for c in cases}, areas, limit)
    lines += ["", f"Least spread within {limit:.0f} um2 (the area of one miller capacitor): {least}", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--table", default="kit_zero")
    parser.add_argument("--out", default="zero")
    arguments = parser.parse_args()
    cases = run.GROUPS_OF_CASES["two_stage_kit"]
    conditions = run.GROUPS["all"]
    try:
        zeros = collect(arguments.table, cases, conditions, run.LEVELS)
        text = report(zeros, cases, conditions, run.LEVELS)
    except figures.FigureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    (run.BUILD / f"{arguments.out}.md").write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
