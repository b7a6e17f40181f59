#!/usr/bin/env python3
import argparse
import concurrent.futures
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

import figures

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
BUILD = ROOT / "build" / "study" / "half_loop"

BASE = {"halves": 2, "kx": 0.8, "kc": 1, "mr": 0.8, "cl": 4.5e-6, "wp": 2.5e-6, "wn": 1e-6,
        "rz": 0, "cz": 0, "cm": 0, "rs": 0, "cs": 0, "kit": 0}

CASES = {
    "first_cut_half": dict(halves=1),
    "first_cut": dict(),
    "miller_0p2": dict(cm=0.2e-12),
    "miller_1p": dict(cm=1e-12),
    "k_0p5": dict(kx=0.5),
    "gain_k2": dict(kc=2),
    "zero_1meg_0p2": dict(rz=1e6, cz=0.2e-12),
    "zero_0p5p": dict(rz=1e6, cz=0.5e-12),
    "zero_1p": dict(rz=1e6, cz=1e-12),
    "shunt_500k_2p": dict(rz=1e6, cz=0.3e-12, rs=500e3, cs=2e-12),
    "shunt_1meg_1p": dict(rz=1e6, cz=0.3e-12, rs=1e6, cs=1e-12),
    "zero_k0p6": dict(kx=0.6, rz=1e6, cz=0.2e-12),
    "zero_k0p6_1p": dict(kx=0.6, rz=1e6, cz=1e-12),
    "zero_k0p5": dict(kx=0.5, rz=1e6, cz=0.2e-12),
    "zero_k0p5_0p5p": dict(kx=0.5, rz=1e6, cz=0.5e-12),
    "zero_k0p5_gain2": dict(kx=0.5, kc=2, rz=0.5e6, cz=0.5e-12),
    "zero_k0p5_small_out": dict(kx=0.5, rz=1e6, cz=0.5e-12, wp=2e-6, wn=0.8e-6),
    "zero_k0p4_0p2p": dict(kx=0.4, rz=1e6, cz=0.2e-12),
    "zero_k0p4_0p3p": dict(kx=0.4, rz=1e6, cz=0.3e-12),
    "zero_k0p4_1p5meg": dict(kx=0.4, rz=1.5e6, cz=0.2e-12),
    "zero_k0p3_0p2p": dict(kx=0.3, rz=1e6, cz=0.2e-12),
    "zero_k0p4_wide": dict(kx=0.4, rz=1e6, cz=0.3e-12, wp=3.5e-6, wn=1.4e-6),
    "zero_k0p4_wide_m0p9": dict(kx=0.4, mr=0.9, rz=1e6, cz=0.3e-12, wp=3.5e-6, wn=1.4e-6),
    "zero_k0p4_wide_m0p95": dict(kx=0.4, mr=0.95, rz=1e6, cz=0.3e-12, wp=3.5e-6, wn=1.4e-6),
    "kit_k0p4_wide": dict(kx=0.4, rz=1e6, cz=0.3e-12, wp=3.5e-6, wn=1.4e-6, kit=1),
    "kit_k0p3_1meg": dict(kx=0.3, rz=1e6, cz=0.25e-12, wp=4.5e-6, wn=1.8e-6, kit=1),
    "kit_k0p3_wider": dict(kx=0.3, rz=0.85e6, cz=0.25e-12, wp=5.5e-6, wn=2.2e-6, kit=1),
    "kit_k0p3_small_copies": dict(kx=0.3, rz=0.85e6, cz=0.25e-12, wp=4.5e-6, wn=1.8e-6, kit=1),
    "kit_k0p3_copies40": dict(kx=0.3, rz=0.85e6, cz=0.25e-12, wp=4.5e-6, wn=1.8e-6, kit=1, cl=5.3e-6),
    "kit_k0p3_copies40_wide": dict(kx=0.3, rz=0.85e6, cz=0.2e-12, wp=6.5e-6, wn=2.6e-6, kit=1, cl=5.3e-6),
    "kit_k0p2_copies40": dict(kx=0.2, rz=0.85e6, cz=0.2e-12, wp=6.5e-6, wn=2.6e-6, kit=1, cl=5.51e-6),
    "kit_k0p2_1meg": dict(kx=0.2, rz=1e6, cz=0.3e-12, wp=10e-6, wn=4e-6, kit=1, cl=5.51e-6),
    "kit_k0p2_0p85meg": dict(kx=0.2, rz=0.85e6, cz=0.35e-12, wp=10e-6, wn=4e-6, kit=1, cl=5.51e-6),
    "final": dict(kx=0.2, rz=0.75e6, cz=0.35e-12, wp=12e-6, wn=4.8e-6, kit=1, cl=5.51e-6),
}

LEVELS = (0.1, 1.65, 3.2)
LOADS = (0.0, 1e-6, -1e-6)
HOLD_US = 10.0
STEP_AT_US = 1.0


def loop_runs(params):
    levels = LEVELS if params["halves"] == 2 else (0.1, 1.65)
    return [("loop", f"loop_{v}_{'source' if i > 0 else 'sink'}", dict(vin=v, iload=i))
            for v in levels for i in (1e-6, -1e-6)]


def hold_runs(params):
    runs = []
    for level in LEVELS:
        full = 3.2 if level < 1.0 else 0.1
        small = level + 0.02 if level < 1.0 else level - 0.02
        for entry, start in (("full", full), ("small", small)):
            for load in LOADS:
                name = f"hold_{level}_{entry}_{load * 1e6:+.0f}u"
                runs.append(("tran", name, dict(v0=start, v1=level, v2=level, iload=load,
                                                t1=STEP_AT_US * 1e-6, t2=(STEP_AT_US + HOLD_US + 1) * 1e-6,
                                                tstop=(STEP_AT_US + HOLD_US) * 1e-6)))
    for level in (0.8, 2.5):
        runs.append(("tran", f"quiet_{level}", dict(v0=level - 0.02, v1=level, v2=level, iload=0.0,
                                                  t1=STEP_AT_US * 1e-6, t2=20e-6,
                                                  tstop=(STEP_AT_US + HOLD_US) * 1e-6)))
    return runs


def step_runs(params):
    return [("tran", "step", dict(v0=0.1, v1=3.2, v2=0.1, iload=0.0, t1=1e-6, t2=6e-6, tstop=11e-6))]


def node_runs(params):
    return [("nodes", f"nodes_{v}_{'source' if i > 0 else 'sink'}", dict(vin=v, iload=i))
            for v in (0.1, 1.65) for i in (1e-6, -1e-6)]


def deadzone_runs(params):
    levels = LEVELS if params["halves"] == 2 else (0.1, 1.65)
    return [("deadzone", f"deadzone_{v}", dict(level=v)) for v in levels]


def run_one(case, params, deck, name, extra):
    folder = BUILD / case / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
    shutil.copy(HERE / "cell.sp", folder)
    shutil.copy(HERE / f"{deck}.sp", folder)
    values = {**params, **extra}
    (folder / "case.sp").write_text(".param " + " ".join(f"{k}={v:g}" for k, v in values.items()) + "\n")
    environment = {**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    with open(folder / "ngspice.log", "w") as log:
        try:
            done = subprocess.run(["ngspice", "-b", f"{deck}.sp"], cwd=folder, env=environment,
                                  stdout=log, stderr=subprocess.STDOUT, timeout=600)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise figures.FigureError(f"{folder}: ngspice did not finish ({error})")
    if done.returncode != 0:
        raise figures.FigureError(f"{folder}: ngspice returned {done.returncode}, see ngspice.log")
    return measure(folder, deck, name, extra)


def measure(folder, deck, name, extra):
    if deck == "loop":
        frequency, (gain, lines, gn, gp, zout) = figures.read_complex(folder / "loop.dat", 5)
        gate = gn if extra["iload"] > 0 else gp
        result = figures.loop_figures(frequency, gain)
        ugf = result["ugf_mhz"] * 1e6
        if extra["vin"] < 3.0:
            result["lines_lag_deg"] = figures.lag_at(frequency, lines, ugf)
            result["gate_lag_deg"] = figures.lag_at(frequency, gate / lines, ugf)
        result["ladder_deg"] = figures.angle_at(frequency, zout, ugf)
        op = np.loadtxt(folder / "op.dat", ndmin=2)
        if op.shape != (1, 8):
            raise figures.FigureError(f"{folder}: unexpected operating-point columns")
        result["out_v"], result["gp_v"], result["gn_v"], result["isupply_ua"] = (
            op[0, 1], op[0, 3], op[0, 5], op[0, 7] * 1e6)
        return result
    if deck == "tran":
        data = np.loadtxt(folder / "tran.dat", ndmin=2)
        if data.shape[1] != 12:
            raise figures.FigureError(f"{folder}: unexpected transient columns")
        time, target, out, far, supply = data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 7]
        tstop = extra["tstop"]
        if time[-1] < tstop * 0.999:
            raise figures.FigureError(f"{folder}: transient stopped at {time[-1]:.3g} s")
        if name == "step":
            edges = [(extra["t1"], extra["v0"], extra["v1"]), (extra["t2"], extra["v1"], extra["v2"])]
            return figures.step_figures(time, far, edges)
        result = {"ripple_mv": figures.ripple(time, out, tstop - 2e-6),
                  "far_error_mv": (far[-1] - target[-1]) * 1e3}
        if extra["iload"] == 0.0:
            result["iq_ua"] = figures.average(time, supply, tstop - 1e-6) * 1e6
        return result
    if deck == "nodes":
        frequency, (gn, gp, line) = figures.read_complex(folder / "nodes.dat", 3)
        gate = gn if extra["iload"] > 0 else gp
        return {**figures.node_pole(frequency, 1.0 / gate, "gate", 1.0),
                **figures.node_pole(frequency, 1.0 / line, "line", 2.0)}
    data = np.loadtxt(folder / "deadzone.dat", ndmin=2)
    if data.shape[1] != 4:
        raise figures.FigureError(f"{folder}: unexpected dead-zone columns")
    return figures.trip_points(data[:, 1], data[:, 3])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cases", nargs="*", default=list(CASES))
    parser.add_argument("--benches", default="loop,nodes,hold,step,deadzone")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--require", nargs="*", default=[])
    arguments = parser.parse_args()
    if not os.environ.get("PDK_ROOT"):
        sys.exit("error: PDK_ROOT is not set")
    unknown = [c for c in arguments.cases + arguments.require if c not in CASES]
    if unknown:
        sys.exit(f"error: unknown case {', '.join(unknown)}")
    makers = {"loop": loop_runs, "hold": hold_runs, "step": step_runs, "deadzone": deadzone_runs,
              "nodes": node_runs}
    jobs = []
    for case in arguments.cases:
        params = {**BASE, **CASES[case]}
        for bench in arguments.benches.split(","):
            if bench not in makers:
                sys.exit(f"error: unknown bench {bench}")
            if bench in ("hold", "step") and params["halves"] != 2:
                continue
            for deck, name, extra in makers[bench](params):
                jobs.append((case, params, deck, name, extra))
    # at most four ngspice runs at once, one thread each
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=min(arguments.jobs, 4)) as pool:
        futures = {pool.submit(run_one, *job): job for job in jobs}
        for future in concurrent.futures.as_completed(futures):
            case, _, _, name, _ = futures[future]
            try:
                results.setdefault(case, {})[name] = future.result()
            except (figures.FigureError, OSError, ValueError, IndexError) as error:
                results.setdefault(case, {})[name] = {"error": str(error)}
    # report and table
    broken, rows = False, []
    for case in arguments.cases:
        print(f"== {case} {json.dumps(CASES[case])}")
        for name in sorted(results.get(case, {})):
            entry = results[case][name]
            print(f"  {name:28s} " + " ".join(
                f"{k}={v:.4g}" if isinstance(v, float) else f"{k}={v}" for k, v in entry.items()))
        failed, errors, row = summarize(case, results.get(case, {}))
        broken |= errors
        rows.append(row)
        if case in arguments.require and failed:
            print(f"error: {case} misses a limit or did not run in full")
            broken = True
        path = BUILD / case / "results.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(results.get(case, {}), indent=1))
    columns = ("case", "pm_deg", "ugf_mhz", "ripple_mv", "settle_us", "overshoot_mv", "iq_ua", "deadzone_mv")
    table = ["| " + " | ".join(columns) + " |", "|" + "---|" * len(columns)]
    table += ["| " + " | ".join(str(row.get(c, "not run")) for c in columns) + " |" for row in rows]
    (BUILD / "summary.md").write_text("\n".join(table) + "\n")
    print("\n".join(table))
    return 1 if broken else 0


def summarize(case, entries):
    errors = [n for n, e in entries.items() if "error" in e]
    for name in errors:
        print(f"  error: {name}: {entries[name]['error']}")
    row = {"case": case}
    failed = False
    for figure in ("pm_deg", "ripple_mv", "settle_us", "overshoot_mv"):
        values = [e[figure] for e in entries.values() if figure in e]
        if not values:
            row[figure] = "not run"
            failed = True
            continue
        worst, passed = figures.judge(figure, values)
        failed |= not passed
        row[figure] = f"{worst:.3g}{'' if passed else ' (fail)'}"
        print(f"  {figure} = {worst:.4g} ({'pass' if passed else 'fail'})")
    loops = [e for e in entries.values() if "pm_deg" in e]
    if loops:
        row["ugf_mhz"] = f"{min(loops, key=lambda e: e['pm_deg'])['ugf_mhz']:.3g}"
    iq = [e["iq_ua"] for e in entries.values() if "iq_ua" in e]
    row["iq_ua"] = f"{max(iq):.3g}" if iq else "not run"
    zones = [e["deadzone_mv"] for e in entries.values() if "deadzone_mv" in e]
    row["deadzone_mv"] = f"{min(zones):.3g} to {max(zones):.3g}" if zones else "not run"
    return failed or bool(errors), bool(errors), row


if __name__ == "__main__":
    sys.exit(main())
