#!/usr/bin/env python3
import argparse
import itertools
import json
import sys

import figures
import run

LEVELS = ("0.1", "1.65", "3.2", "fade_n", "fade_p")
FIGURES = ("gate_p_v", "gate_p_100n_v", "short_p_mv", "rest_p_na", "gate_n_v", "gate_n_100n_v", "short_n_mv",
           "rest_n_na")
COLUMNS = ("case", "corner", "level", "out_v") + FIGURES


def read_record(path):
    try:
        record = json.loads(path.read_text())
    except OSError as error:
        raise figures.FigureError(f"{path}: cannot read the record ({error})")
    except json.JSONDecodeError as error:
        raise figures.FigureError(f"{path}: the record is not valid ({error})")
    if not isinstance(record, dict):
        raise figures.FigureError(f"{path}: the record is not a table of runs")
    return record


def rest_rows(record, case, corner):
    rows = []
    for level in LEVELS:
        entry = record.get(f"deadzone_{level}")
        if not isinstance(entry, dict):
            raise figures.FigureError(f"{case} at {corner}: no dead-zone run at {level}")
        if "error" in entry:
            raise figures.FigureError(f"{case} at {corner}: the dead-zone run at {level} failed ({entry['error']})")
        missing = [name for name in FIGURES if name not in entry]
        if missing:
            raise figures.FigureError(f"{case} at {corner}: the run at {level} has no {', '.join(missing)}")
        values = [entry[name] for name in FIGURES]
        if any(not isinstance(v, (int, float)) for v in values):
            raise figures.FigureError(f"{case} at {corner}: the run at {level} has a value that is not a number")
        out = entry.get("level_v") if level.startswith("fade") else float(level)
        if not isinstance(out, (int, float)):
            raise figures.FigureError(f"{case} at {corner}: the run at {level} has no level")
        rows.append({"case": case, "corner": corner, "level": level, "out_v": out, **dict(zip(FIGURES, values))})
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cases", nargs="+")
    parser.add_argument("--corners", default="tt")
    parser.add_argument("--table", required=True)
    arguments = parser.parse_args()
    cases = list(dict.fromkeys(c for word in arguments.cases for c in run.GROUPS_OF_CASES.get(word, [word])))
    rows = []
    try:
        corners = run.corner_names(arguments.corners)
        for corner, case in itertools.product(corners, cases):
            record = read_record(run.BUILD / corner / case / f"{arguments.table}.json")
            rows += rest_rows(record, case, corner)
    except figures.FigureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    text = run.table(rows, COLUMNS)
    (run.BUILD / f"{arguments.table}_rest.md").write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
