#!/usr/bin/env python3
import argparse
import concurrent.futures
import itertools
import json
import math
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

# scale is the bias generator's current, T / 300.15 K over the rppd resistance against res_typ at 27 C
CORNERS = {
    "tt": dict(mos="mos_tt", temp=27, res="res_typ", cap="cap_typ", scale=1.000),
    "ss_hot": dict(mos="mos_ss", temp=125, res="res_wcs", cap="cap_wcs", scale=1.182),
    "ff_cold": dict(mos="mos_ff", temp=-40, res="res_bcs", cap="cap_bcs", scale=0.871),
    "sf_hot": dict(mos="mos_sf", temp=125, res="res_typ", cap="cap_typ", scale=1.300),
    "fs_cold": dict(mos="mos_fs", temp=-40, res="res_typ", cap="cap_typ", scale=0.784),
    "ff_cold_rwcs": dict(mos="mos_ff", temp=-40, res="res_wcs", cap="cap_bcs", scale=0.713),
}
BIAS_A = 0.2e-6
LADDERS = {"main": (2e3, 10e-12), "compact": (1e3, 5e-12)}
GROUPS = {
    "corners": ["tt", "ss_hot", "ff_cold", "sf_hot", "fs_cold"],
    "cases": ["ff_cold_rwcs", "compact_tt"],
}
GROUPS["all"] = GROUPS["corners"] + GROUPS["cases"]

BASE = {"halves": 2, "kx": 0.8, "kc": 1, "mr": 0.8, "cl": 4.5e-6, "wp": 2.5e-6, "wn": 1e-6,
        "rz": 0, "cz": 0, "cm": 0, "rs": 0, "cs": 0, "kit": 0, "fl": 0,
        "wd": 5e-6, "ld": 4.5e-6, "form": 0, "kl": 1, "cw": 5.5e-6, "mw": 3e-6, "ml": 4e-6,
        "aid": 0, "aidratio": 4, "aidsense": 1e-6, "aidswitch": 1e-6, "aidreset": 0.5e-6, "aidclamp": 0,
        "aidkick": 30e-15, "wlp": 0.5e-6, "wln": 2.5e-6, "ll": 10e-6, "w2p": 4e-6, "w2n": 8e-6, "l2": 1e-6,
        "wcp": 0.8e-6, "lcp": 5e-6, "wcn": 0.4e-6, "lcn": 10e-6, "rect": 0.5, "boost": 1.2, "tail2": 0, "share": 0,
        "clamp": 0, "lo": 0.5e-6, "rm": 0, "shiftp": 8, "shiftn": 8, "tilt": 0, "ret": 0, "retcopy": 4, "rethold": 2,
        "retsense": 10e-6, "retlevel": 0.35, "scaled": 0, "cut": 1, "wleast": 0,
        "stages": 2, "tailm": 1, "wmp": 0.5e-6, "wmn": 0.5e-6, "lm": 10e-6, "w3p": 4e-6, "w3n": 8e-6, "gatechop": 0,
        "phase": 0, "base": 1, "onecopy": 0, "split": 0, "rc": 4e3, "rckind": 0, "ilimit": 0, "inchop": 0, "fingers": 1,
        "limitfixed": 0, "w1p": 24e-6, "w1n": 28e-6, "track": 0}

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

FIRST_STUDY = list(CASES)

# the rows of the loop-structure table of the plan, in its order
PLAN = {
    "plan_k0p01_m0p9": dict(kx=0.01, mr=0.9, rz=0.75e6, cz=0.35e-12, cl=5.51e-6),
    "plan_k0p01_m0p95": dict(kx=0.01, mr=0.95, rz=0.75e6, cz=0.35e-12, cl=5.51e-6),
    "plan_k0p5_0p75meg": dict(kx=0.5, mr=0.85, rz=0.75e6, cz=0.35e-12, cl=3e-6),
    "plan_k0p5_0p25meg": dict(kx=0.5, mr=0.85, rz=0.25e6, cz=1e-12, cl=3e-6),
    "start": dict(kx=0.5, mr=0.85, rz=0.35e6, cz=0.5e-12, cl=3e-6),
}
for name, change in PLAN.items():
    CASES[name] = dict(change, wp=12e-6, wn=4.8e-6, kit=1)
PLAN_TABLE = ["first_cut", "final", *PLAN]


def tag(value):
    return f"{value:g}".replace(".", "p").replace("-", "m")


for floor in (0.05, 0.1, 0.2):
    CASES[f"floor{tag(floor)}_k0p01_m0p95"] = dict(CASES["plan_k0p01_m0p95"], fl=floor)
    CASES[f"floor{tag(floor)}_start"] = dict(CASES["start"], fl=floor)

GROUPS_OF_CASES = {"first_study": FIRST_STUDY, "plan": PLAN_TABLE,
                   "floor": [name for name in CASES if name.startswith("floor")]}


def grid(group, **axes):
    names = []
    for values in itertools.product(*axes.values()):
        point = dict(zip(axes, values))
        name = (f"k{tag(point['kx'])}_m{tag(point['mr'])}_rz{tag(point['rz'] / 1e3)}k_cz{tag(point['cz'] * 1e12)}p"
                f"_cl{tag(point['cl'] * 1e6)}_wp{tag(point['wp'] * 1e6)}_fl{tag(point['fl'])}")
        if point.get("kc", 1) != 1:
            name += f"_kc{tag(point['kc'])}"
        if "wd" in point:
            name += f"_wd{tag(point['wd'] * 1e6)}"
        for key in ("ld", "cw", "mw", "ml"):
            if key in point:
                name += f"_{key}{tag(point[key] * 1e6)}"
        if "kl" in point:
            name += f"_kl{tag(point['kl'])}"
        if point.get("kit") == 2:
            name += "_rppd"
        if point.get("form") == 1:
            name = "stage_" + name
        if point.pop("same_length", False):
            point["ld"] = point["cl"]
            name += "_ld"
        CASES[name] = {"kit": 1, **point, "wn": point["wp"] * 0.4}
        names.append(name)
    GROUPS_OF_CASES.setdefault(group, []).extend(n for n in names if n not in GROUPS_OF_CASES.get(group, []))


# the trade at tt, in the order it was run
grid("map_k", kx=[0.5, 0.6, 0.7], mr=[0.85], rz=[0.25e6, 0.35e6, 0.5e6], cz=[0.35e-12, 0.5e-12, 0.7e-12],
     cl=[3e-6], wp=[12e-6], fl=[0.05])
grid("map_cz", kx=[0.65, 0.7], mr=[0.85], rz=[0.35e6, 0.5e6, 0.7e6], cz=[0.7e-12, 1e-12, 1.4e-12],
     cl=[2e-6, 3e-6], wp=[12e-6], fl=[0.05])
grid("map_wp", kx=[0.65, 0.7], mr=[0.85], rz=[0.35e6, 0.5e6], cz=[1e-12, 1.4e-12], cl=[2e-6, 3e-6],
     wp=[2e-6, 3e-6, 4.5e-6, 6e-6, 8e-6], fl=[0.05])
grid("map_load", kx=[0.65, 0.7], mr=[0.85], rz=[0.35e6, 0.5e6], cz=[1e-12, 1.4e-12], cl=[4.5e-6, 8e-6],
     wp=[8e-6], fl=[0.05], wd=[1e-6, 2e-6], same_length=[True])

# the same trade at every corner and design case
grid("corner_rz", kx=[0.65, 0.7], mr=[0.85], rz=[0.25e6, 0.35e6, 0.5e6], cz=[1.4e-12, 2e-12], cl=[3e-6],
     wp=[8e-6], fl=[0.05])
grid("corner_gain", kx=[0.65], mr=[0.85, 0.88], rz=[0.5e6], cz=[1.4e-12], cl=[3e-6], wp=[8e-6], fl=[0.05],
     kc=[1, 1.5])

GROUPS_OF_CASES["candidates"] = [
    "start",
    "k0p65_m0p85_rz500k_cz1p4p_cl3_wp8_fl0p05",
    "k0p65_m0p88_rz500k_cz1p4p_cl3_wp8_fl0p05_kc1p5",
    "k0p65_m0p85_rz350k_cz2p_cl3_wp8_fl0p05",
    "k0p7_m0p85_rz500k_cz1p4p_cl2_wp6_fl0p05",
    "k0p65_m0p85_rz500k_cz1p4p_cl4p5_wp8_fl0p05_wd1_ld",
]
CASES["rppd_k0p65_m0p85_rz500k_cz1p4p_cl3_wp8"] = dict(CASES["k0p65_m0p85_rz500k_cz1p4p_cl3_wp8_fl0p05"], kit=2)
CASES["rppd_k0p65_m0p85_rz350k_cz1p4p_cl3_wp8"] = dict(CASES["k0p65_m0p85_rz350k_cz1p4p_cl3_wp8_fl0p05"], kit=2)
GROUPS_OF_CASES["rppd"] = ["rppd_k0p65_m0p85_rz500k_cz1p4p_cl3_wp8", "rppd_k0p65_m0p85_rz350k_cz1p4p_cl3_wp8"]
grid("idle", kx=[0.65], mr=[0.85], rz=[0.5e6], cz=[1.4e-12], cl=[3e-6], wp=[8e-6], fl=[0])
GROUPS_OF_CASES["idle"] += ["k0p65_m0p85_rz500k_cz1p4p_cl3_wp8_fl0p05", "start", "floor0p05_start",
                            "plan_k0p01_m0p95", "floor0p2_k0p01_m0p95"]

# the second gain stage with the comparator copies on the link mirror, in three attempts and a fourth
grid("fallback_stage_1", form=[1], kx=[0.65, 0.8], mr=[0.85], rz=[0.5e6], cz=[1.4e-12], cl=[3e-6], wp=[8e-6],
     fl=[0.05], wd=[1e-6], ld=[1e-6])

# sweeps toward attempt 2, each run at fewer benches and conditions than the attempts
grid("fallback_stage_2_sweep1", form=[1], kx=[0.7, 0.8], mr=[0.85], rz=[0.25e6, 0.35e6], cz=[1.4e-12, 2.8e-12],
     cl=[3e-6], wp=[12e-6], fl=[0.05], wd=[1e-6], ld=[1e-6], kl=[0.5, 1])
grid("fallback_stage_2_sweep2", form=[1], kx=[0.7, 0.8], mr=[0.85], rz=[0.1e6, 0.15e6], cz=[0.7e-12, 1e-12],
     cl=[3e-6], wp=[12e-6, 20e-6], fl=[0.05], wd=[1e-6], ld=[1e-6], kl=[1])
grid("fallback_stage_2_sweep3", form=[1], kx=[0.7, 0.75], mr=[0.85], rz=[0.1e6, 0.125e6], cz=[0.6e-12, 0.8e-12],
     cl=[3e-6], wp=[20e-6], fl=[0.05], wd=[1e-6], ld=[1e-6], kl=[0.7, 1], kit=[1, 2])
grid("fallback_stage_2_sweep4", form=[1], kx=[0.7], mr=[0.85], rz=[0.1e6, 0.125e6], cz=[0.8e-12, 1e-12], cl=[3e-6],
     wp=[32e-6, 48e-6], fl=[0.05], wd=[1e-6], ld=[1e-6], kl=[1], kit=[2])
grid("fallback_stage_2_sweep5", form=[1], kx=[0.7], mr=[0.85], rz=[0.09e6, 0.1e6], cz=[1.2e-12, 1.4e-12], cl=[3e-6],
     wp=[48e-6, 64e-6], fl=[0.05], wd=[1e-6], ld=[1e-6], kl=[1], kit=[2])
grid("fallback_stage_2_sweep6", form=[1], kx=[0.7], mr=[0.85], rz=[0.1e6, 0.11e6], cz=[1.3e-12, 1.4e-12], cl=[3e-6],
     wp=[80e-6, 96e-6], fl=[0.05], wd=[1e-6], ld=[1e-6], kl=[1], kit=[2])

grid("fallback_stage_2", form=[1], kx=[0.7], mr=[0.85], rz=[0.105e6], cz=[1.5e-12, 1.6e-12], cl=[3e-6],
     wp=[72e-6, 80e-6], fl=[0.05], wd=[1e-6], ld=[1e-6], kl=[1], kit=[2])
grid("fallback_stage_2", form=[1], kx=[0.7], mr=[0.85], rz=[0.105e6], cz=[1.5e-12], cl=[3e-6],
     wp=[32e-6, 48e-6], fl=[0.05], wd=[1e-6], ld=[1e-6], kl=[1], kit=[2])
grid("fallback_stage_2", form=[1], kx=[0.7], mr=[0.85], rz=[0.105e6], cz=[1.5e-12, 1.6e-12], cl=[3e-6],
     wp=[80e-6], fl=[0.05], wd=[1e-6], ld=[1e-6], kl=[1], kit=[1])

# copies of four times the area, and copies in strong inversion at about the first area
grid("fallback_stage_3", form=[1], kx=[0.7], mr=[0.85], rz=[0.105e6], cz=[1.5e-12], cl=[6e-6], cw=[11e-6],
     mw=[6e-6], ml=[8e-6], wp=[80e-6], fl=[0.05], wd=[1e-6], ld=[1e-6], kl=[1], kit=[2])
grid("fallback_stage_3", form=[1], kx=[0.7], mr=[0.85], rz=[0.07e6], cz=[2.2e-12], cl=[6e-6], cw=[11e-6],
     mw=[6e-6], ml=[8e-6], wp=[80e-6], fl=[0.05], wd=[1e-6], ld=[1e-6], kl=[1], kit=[2])
grid("fallback_stage_3", form=[1], kx=[0.7], mr=[0.85], rz=[0.105e6], cz=[1.5e-12], cl=[12e-6], cw=[1.2e-6],
     mw=[1e-6], ml=[12e-6], wp=[80e-6], fl=[0.05], wd=[1e-6], ld=[1e-6], kl=[1], kit=[2])
# copies in strong inversion at a quarter of the area, for matching without slowing the diode nodes
grid("fallback_stage_4", form=[1], kx=[0.7], mr=[0.85], rz=[0.105e6], cz=[1.5e-12], cl=[10e-6, 12e-6], cw=[0.5e-6],
     mw=[0.5e-6], ml=[12e-6], wp=[80e-6], fl=[0.05], wd=[1e-6], ld=[1e-6], kl=[1], kit=[2])
GROUPS_OF_CASES["fallback_stage"] = [name for attempt in ("fallback_stage_1", "fallback_stage_2", "fallback_stage_3",
                                                                       "fallback_stage_4")
                                     for name in GROUPS_OF_CASES[attempt]]


AID_UNITS = {"aidratio": 1, "aidswitch": 1e6, "aidreset": 1e6, "aidclamp": 1e6}


def aided(group, base, mode, **change):
    name = f"aid{mode}_{base}" + "".join(f"_{key[3:]}{tag(value * AID_UNITS[key])}" for key, value in change.items())
    CASES[name] = dict(CASES[base], aid=mode, **change)
    GROUPS_OF_CASES.setdefault(group, []).append(name)


# the turn-off aid on the best point of the structure study, reading rz (1), the gate level (2) and its edge (3)
for mode in (1, 2, 3):
    aided("fallback_aid_1", "k0p65_m0p85_rz500k_cz1p4p_cl3_wp8_fl0p05", mode)

# the aid with a lower rz and a larger cz, and the same points without it
grid("fallback_aid_reference", kx=[0.65], mr=[0.85], rz=[0.25e6, 0.35e6], cz=[2e-12, 3e-12, 4e-12], cl=[3e-6],
     wp=[8e-6], fl=[0.05])
for name in list(GROUPS_OF_CASES["fallback_aid_reference"]):
    aided("fallback_aid_2", name, 1)

# trials between the second and third attempt, run at six conditions without the nodes and cut benches
BEST = "k0p65_m0p85_rz500k_cz1p4p_cl3_wp8_fl0p05"
grid("fallback_aid_trial_points", kx=[0.65], mr=[0.85], rz=[0.3e6], cz=[1.4e-12, 2e-12], cl=[3e-6], wp=[8e-6],
     fl=[0.05])
for base, change in ((BEST, dict(aidratio=16)), ("k0p65_m0p85_rz350k_cz2p_cl3_wp8_fl0p05", dict(aidratio=16)),
                     ("k0p65_m0p85_rz500k_cz1p4p_cl3_wp4p5_fl0p05", {}),
                     ("k0p65_m0p85_rz350k_cz1p4p_cl3_wp4p5_fl0p05", dict(aidratio=16)),
                     (BEST, dict(aidreset=8e-6)), (BEST, dict(aidreset=30e-6)),
                     ("k0p65_m0p85_rz350k_cz2p_cl3_wp8_fl0p05", dict(aidreset=30e-6)),
                     (BEST, dict(aidratio=2)), (BEST, dict(aidratio=8)), (BEST, dict(aidswitch=0.5e-6)),
                     (BEST, dict(aidclamp=8e-6)), (BEST, dict(aidclamp=2e-6)),
                     ("k0p65_m0p85_rz250k_cz3p_cl3_wp8_fl0p05", dict(aidclamp=8e-6)),
                     ("k0p65_m0p85_rz300k_cz1p4p_cl3_wp8_fl0p05", dict(aidclamp=8e-6)),
                     ("k0p65_m0p85_rz300k_cz2p_cl3_wp8_fl0p05", dict(aidclamp=8e-6)),
                     ("k0p65_m0p85_rz350k_cz1p4p_cl3_wp8_fl0p05", dict(aidclamp=8e-6)),
                     ("k0p65_m0p85_rz350k_cz2p_cl3_wp8_fl0p05", dict(aidclamp=8e-6))):
    aided("fallback_aid_trials", base, 1, **change)

# the aid resetting the capacitor nodes to a replica of the output devices, with half-width switches, on rz of
# 400 and 500 kOhm and on the point of fewest misses
grid("fallback_aid_reference", kx=[0.65], mr=[0.85], rz=[0.4e6], cz=[1.4e-12, 2e-12], cl=[3e-6], wp=[8e-6], fl=[0.05])
for name in ("k0p65_m0p85_rz400k_cz1p4p_cl3_wp8_fl0p05", "k0p65_m0p85_rz400k_cz2p_cl3_wp8_fl0p05", BEST,
             "k0p65_m0p85_rz500k_cz2p_cl3_wp8_fl0p05", "k0p65_m0p88_rz500k_cz1p4p_cl3_wp8_fl0p05_kc1p5"):
    aided("fallback_aid_3", name, 1, aidswitch=0.5e-6, aidclamp=CASES[name]["wp"])
GROUPS_OF_CASES["fallback_aid"] = [name for n in (1, 2, 3) for name in GROUPS_OF_CASES[f"fallback_aid_{n}"]]

# both fallbacks together: the aid on the second-stage points of 32, 48 and 80 um outputs
for width in (32, 48, 80):
    name = f"stage_k0p7_m0p85_rz105k_cz1p5p_cl3_wp{width}_fl0p05_wd1_ld1_kl1_rppd"
    aided("fallback_both", name, 1, aidswitch=0.5e-6, aidclamp=CASES[name]["wp"])

# the two-stage preamp: the prototype of the architecture, with the bias scaled and ideal miller elements
TWO_STAGE = dict(form=2, scaled=1, mr=0.85, wp=8e-6, wn=3.2e-6, lo=0.5e-6, cm=0.5e-12, rm=0.5e6, kit=0, clamp=1)
CASES["prototype"] = dict(TWO_STAGE)
GROUPS_OF_CASES["two_stage_prototype"] = ["prototype"]

# headroom of the nmos-input pair at 3.2 V, by wider line loads in that half, and the second-pair tail as a copy
# of the first pair's current
for width in (3.5, 5.0):
    CASES[f"prototype_wln{tag(width)}"] = dict(TWO_STAGE, wln=width * 1e-6)
CASES["prototype_tail2"] = dict(TWO_STAGE, tail2=1 / 3)
CASES["prototype_tail2_wln5"] = dict(TWO_STAGE, tail2=1 / 3, wln=5e-6)
GROUPS_OF_CASES["two_stage_headroom"] = ["prototype_wln3p5", "prototype_wln5", "prototype_tail2",
                                         "prototype_tail2_wln5"]
for ratio in (0.2, 0.25):
    CASES[f"prototype_tail2_{tag(ratio)}"] = dict(TWO_STAGE, tail2=ratio)
    CASES[f"prototype_tail2_{tag(ratio)}_wln3p5"] = dict(TWO_STAGE, tail2=ratio, wln=3.5e-6)
for cm in (0.5, 0.8, 1.2):
    for rm in (0.25, 0.5, 1.0):
        CASES[f"compact_cm{tag(cm)}p_rm{tag(rm * 1e3)}k"] = dict(TWO_STAGE, cm=cm * 1e-12, rm=rm * 1e6)
GROUPS_OF_CASES["compact_miller"] = [f"compact_cm{tag(cm)}p_rm{tag(rm * 1e3)}k" for cm in (0.5, 0.8, 1.2)
                                     for rm in (0.25, 0.5, 1.0)]
GROUPS_OF_CASES["two_stage_tail"] = [f"prototype_tail2_{tag(ratio)}{suffix}" for ratio in (0.2, 0.25)
                                     for suffix in ("", "_wln3p5")]

# clamps whose replicas see the largest drain voltage, with one reference for the buffer, in three attempts
HELD = dict(TWO_STAGE, clamp=2, share=1)
CASES["held_p8_n8"] = dict(HELD, shiftp=8, shiftn=8)
GROUPS_OF_CASES["clamp_1"] = ["held_p8_n8"]

# the gates rest closer to conduction, so that the pmos turns on within the side at 3.2 V and 125 C
CASES["held_p2_n4_share2"] = dict(HELD, shiftp=2, shiftn=4, share=2)
GROUPS_OF_CASES["clamp_2"] = ["held_p2_n4_share2"]

# the pmos shift current doubled above about 0.5 V, so the pmos rests near one current at every level
CASES["held_p6_n4_tilt_share2"] = dict(HELD, shiftp=6, shiftn=4, tilt=1, share=2)
GROUPS_OF_CASES["clamp_3"] = ["held_p6_n4_tilt_share2"]

# the held clamps with the headroom and tail of the two-stage halves, over the miller elements
COMBINED = dict(CASES["held_p6_n4_tilt_share2"], wln=3.5e-6, tail2=0.2)
for cm in (0.5, 0.7):
    for rm in (0.35, 0.5, 0.7):
        CASES[f"combined_cm{tag(cm)}p_rm{tag(rm * 1e3)}k"] = dict(COMBINED, cm=cm * 1e-12, rm=rm * 1e6)
GROUPS_OF_CASES["combined_miller"] = [f"combined_cm{tag(cm)}p_rm{tag(rm * 1e3)}k" for cm in (0.5, 0.7)
                                      for rm in (0.35, 0.5, 0.7)]

# the prototype with kit devices for the miller elements, the nulling resistor as rhigh, rppd or a triode device
KIT_RESISTORS = {"rhigh": 1, "rppd": 2, "triode": 3}
for resistor, kit in KIT_RESISTORS.items():
    CASES[f"prototype_{resistor}"] = dict(TWO_STAGE, kit=kit)
GROUPS_OF_CASES["two_stage_kit"] = [f"prototype_{resistor}" for resistor in KIT_RESISTORS]

# the gate return of finding S1 on the prototype, named by its values: the rectifier return alone (ret 1), then with
# the held boost (ret 2)
def returned(group, **change):
    point = {"retcopy": BASE["retcopy"], "retlevel": BASE["retlevel"], **change}
    name = f"return{point['ret']}_copy{tag(point['retcopy'])}_level{tag(point['retlevel'])}"
    if point["ret"] == 2:
        point.setdefault("rethold", BASE["rethold"])
        name += f"_hold{tag(point['rethold'])}"
    CASES[name] = dict(TWO_STAGE, **point)
    GROUPS_OF_CASES.setdefault(group, []).append(name)


returned("return_1", ret=1)
returned("return_2", ret=2, rethold=2)
returned("return_3", ret=2, rethold=2, retcopy=8)

# the held clamps and the gate return together, named by what they change on the clamp point
JOINED_KEYS = (("ret", "ret", 1), ("retcopy", "copy", 1), ("wln", "wln", 1e6), ("tail2", "tail", 1),
               ("cm", "cm", 1e12), ("rm", "rm", 1e-3), ("kit", "kit", 1), ("mr", "m", 1), ("wp", "wp", 1e6),
               ("lo", "lo", 1e6), ("rethold", "hold", 1), ("shiftp", "sp", 1), ("shiftn", "sn", 1),
               ("retlevel", "level", 1), ("wleast", "wleast", 1e6), ("rect", "rect", 1), ("boost", "boost", 1),
               ("stages", "stages", 1), ("tailm", "tailm", 1), ("wmp", "wmp", 1e6), ("wmn", "wmn", 1e6),
               ("lm", "lm", 1e6), ("w3p", "w3p", 1e6), ("w3n", "w3n", 1e6), ("wlp", "wlp", 1e6), ("ll", "ll", 1e6),
               ("gatechop", "chop", 1), ("wcp", "wcp", 1e6), ("lcp", "lcp", 1e6), ("wcn", "wcn", 1e6),
               ("lcn", "lcn", 1e6), ("base", "base", 1), ("onecopy", "one", 1), ("w2n", "w2n", 1e6),
               ("inchop", "inchop", 1), ("split", "split", 1), ("rc", "rc", 1e-3), ("rckind", "rckind", 1),
               ("ilimit", "limit", 1e6), ("fingers", "fingers", 1), ("limitfixed", "fixed", 1), ("w2p", "w2p", 1e6),
               ("w1p", "w1p", 1e6), ("w1n", "w1n", 1e6), ("track", "track", 1))


def joined(group, **change):
    point = dict(CASES["held_p6_n4_tilt_share2"], **change)
    name = "joined" + "".join(f"_{label}{tag(point[key] * unit)}" for key, label, unit in JOINED_KEYS
                              if key in change)
    CASES[name] = point
    GROUPS_OF_CASES.setdefault(group, []).append(name)
    return name


joined("joined_1", ret=2)
joined("joined_1", ret=1)
joined("joined_1", ret=2, wln=3.5e-6, tail2=0.2)
joined("joined_1", ret=2, wln=3.5e-6, tail2=0.2, cm=0.7e-12, rm=0.7e6)
joined("joined_1", ret=2, wln=3.5e-6, tail2=0.2, cm=0.7e-12, rm=0.7e6, kit=1)
joined("joined_1", ret=2, wln=3.5e-6, tail2=0.2, cm=0.7e-12, rm=0.7e6, kit=2)

# the gates rest closer to conduction under smaller miller elements, against the slow swing of the holds
# without load, with every device at least 0.3 um wide (rectifier copies at 0.75 of the diodes)
CLOSER = dict(ret=2, wln=3.5e-6, cm=0.4e-12, rm=0.6e6, shiftp=2, shiftn=1.5, rect=0.75, wleast=0.3e-6)
for change in (dict(), dict(kit=1), dict(kit=2), dict(kit=1, cm=0.5e-12, rm=0.4e6)):
    joined("joined_2", **dict(CLOSER, **change))

# the point of fewest misses with kit elements only
BEST_TWO_STAGE = "joined_ret2_wln3p5_cm0p4_rm600_kit1_sp2_sn1p5_wleast0p3_rect0p75"

# the same in rhigh between the two miller settings of the second attempt, with the second-pair tail as a copy of
# the first pair's current, twice the return copy, or the gates resting further from conduction
RETUNED = dict(CLOSER, kit=1, cm=0.45e-12, rm=0.5e6)
for change in (dict(), dict(tail2=0.2), dict(retcopy=8), dict(shiftp=2.5, shiftn=2)):
    joined("joined_3", **dict(RETUNED, **change))

# the moves of the two-stage preamp under mismatch, in their order, each attempt a change to the start point or,
# after the chopper, to the chopped point
MOVED = []


def moved(group, point, **change):
    # the point's changes to the held clamps, with this attempt's on top
    MOVED.append(group)
    return joined(group, **{**{key: CASES[point][key] for key, _, _ in JOINED_KEYS if key in CASES[point]
                               and CASES[point][key] != CASES["held_p6_n4_tilt_share2"].get(key)}, **change})


# more window gain: the pmos-input half's line loads deeper in strong inversion (the nmos-input half keeps its
# 0.15 V at 3.2 V only with its present loads), then a third stage between the choppers, with the comparator base
# current and copies quartered, or with four times the miller capacitor
moved("gain_1", BEST_TWO_STAGE, wlp=0.3e-6)
moved("gain_2", BEST_TWO_STAGE, stages=3, base=0.25, wcp=0.4e-6, lcp=2.5e-6)
moved("gain_3", BEST_TWO_STAGE, stages=3, cm=1.6e-12, rm=0.15e6)

# the diode nodes between the choppers: switches at the gates of the copies and of the link
CHOPPED = moved("chop_1", BEST_TWO_STAGE, gatechop=1)

# the output devices at balance: the gates resting further from conduction
moved("balance_1", CHOPPED, shiftp=1.5, shiftn=1)

# one set of comparator copies: the nmos-input half's second pair made nmos on the diode nodes of the pmos-input
# half, each second-pair tail a third of its first pair's current, with the miller elements of the chopped point,
# then with two larger miller capacitors
moved("shared_1", CHOPPED, onecopy=1, tail2=1 / 3, w2n=4e-6)
moved("shared_2", CHOPPED, onecopy=1, tail2=1 / 3, w2n=4e-6, cm=0.6e-12, rm=0.5e6)
moved("shared_3", CHOPPED, onecopy=1, tail2=1 / 3, w2n=4e-6, cm=0.7e-12, rm=0.45e6)

# the copies at a lower gm/ID and twice or four times the area by their length, with the base current raised to
# hold the pole of the diode nodes
moved("copies_1", CHOPPED, lcp=10e-6, lcn=20e-6, base=1.5)
moved("copies_2", CHOPPED, lcp=20e-6, lcn=40e-6, base=2)

# a wider window in current
moved("ratio_1", CHOPPED, mr=0.8)

# the point of fewest misses of the two-stage preamp under mismatch
GROUPS_OF_CASES["two_stage_mismatch"] = [BEST_TWO_STAGE]

# the split output stage on the chosen point with the input chopper, so that the loop bench runs in both chop
# phases: the chosen point itself for the check of the loop bench, then the three double-injection rows of the
# architecture's split table (small stage 1/10, r_c ideal) and the small stage of n = 3 limited to 2 uA
CHOSEN = GROUPS_OF_CASES["ratio_1"][0]
SPLIT_START = moved("loop_check", CHOSEN, inchop=1)
SPLIT_MILLER = dict(cm=0.6e-12, rm=0.3e6)
moved("split_1", SPLIT_START, split=10, rc=44e3, **SPLIT_MILLER)
moved("split_2", SPLIT_START, split=10, rc=33e3, shiftp=1.5, shiftn=1, **SPLIT_MILLER)
moved("split_3", SPLIT_START, split=10, rc=44e3, shiftp=1.5, shiftn=1, cm=0.5e-12, rm=0.3e6)
moved("split_4", SPLIT_START, split=3, rc=20e3, ilimit=2e-6, **SPLIT_MILLER)

# the same point with r_c in rhigh and in rppd
moved("split_5", SPLIT_START, split=3, rc=20e3, ilimit=2e-6, rckind=1, **SPLIT_MILLER)
moved("split_6", SPLIT_START, split=3, rc=20e3, ilimit=2e-6, rckind=2, **SPLIT_MILLER)
SPLIT_GROUPS = ("split_1", "split_2", "split_3", "split_4", "split_5", "split_6")

# the named points without the input chopper, for their margins against the architecture's table, and the same
# with the big stage drawn as one finger, as the runs behind that table drew it
for group in SPLIT_GROUPS[:4]:
    moved("split_reference", GROUPS_OF_CASES[group][0], inchop=0)
    moved("split_onefinger", GROUPS_OF_CASES[group][0], inchop=0, fingers=0)

# and the n = 3 point with its limit held at 2 uA at every condition, as the ideal reference of those runs held it
moved("split_onefinger", GROUPS_OF_CASES["split_4"][0], inchop=0, fingers=0, limitfixed=1)

# step 2a part 6: three attempts at each miss of the split points, each on the n = 3 point with r_c in rppd
# (split_6). The margin at 1 uA: the nulling resistors in rppd, then with a larger miller capacitor, then the same
# with n = 2
SPLIT_KIT = GROUPS_OF_CASES["split_6"][0]
moved("margin_1", SPLIT_KIT, kit=2)
MARGIN = moved("margin_2", SPLIT_KIT, kit=2, cm=0.7e-12)
moved("margin_3", SPLIT_KIT, kit=2, cm=0.7e-12, split=2, rc=15e3)

# the holds: r_c as the tracking pair (rckind 4), whose switches conduct in proportion to the output current, so
# that r_s is large near rest and falls as the output devices' transconductance rises, at three switch widths
moved("holds_1", MARGIN, rckind=4, rc=200e3, track=8)
CHOSEN_SPLIT = moved("holds_2", MARGIN, rckind=4, rc=200e3, track=3)
moved("holds_3", MARGIN, rckind=4, rc=200e3, track=2)

# the settling with r_s acting only near balance, on the chosen split point: the tracking pair without the limiter,
# so that it alone bypasses r_c during a step, then the limit at 4 uA and at 1 uA
moved("settling_1", CHOSEN_SPLIT, ilimit=0)
moved("settling_2", CHOSEN_SPLIT, ilimit=4e-6)
moved("settling_3", CHOSEN_SPLIT, ilimit=1e-6)
SPLIT_ATTEMPTS = ("margin_1", "margin_2", "margin_3", "holds_1", "holds_2", "holds_3", "settling_1", "settling_2",
                  "settling_3")

# the chosen split point under mismatch
GROUPS_OF_CASES["split_mismatch"] = [CHOSEN_SPLIT]

# the preamp that the engine sizes for column_buffer (bin/aracbs size specs/column_buffer.tcl) on the chosen point's
# clamps, gate return and output stage, for the engine's headroom, window and raw offset against the decks
ENGINE = moved("engine_check", CHOSEN, w1p=31.8e-6, w1n=26.52e-6, wlp=0.34e-6, wln=2.64e-6, w2p=2.39e-6, w2n=6.52e-6,
               wcp=0.3e-6, wcn=0.3e-6, mr=0.859)

# the points of the structure study run under mismatch
GROUPS_OF_CASES["mismatch"] = [
    "k0p65_m0p85_rz500k_cz1p4p_cl3_wp8_fl0p05",
    "k0p65_m0p88_rz500k_cz1p4p_cl3_wp8_fl0p05_kc1p5",
    "k0p65_m0p85_rz500k_cz1p4p_cl4p5_wp8_fl0p05_wd1_ld",
    "aid1_k0p65_m0p85_rz500k_cz1p4p_cl3_wp8_fl0p05_switch0p5_clamp8",
    "stage_k0p7_m0p85_rz105k_cz1p5p_cl3_wp80_fl0p05_wd1_ld1_kl1_rppd",
    "stage_k0p7_m0p85_rz105k_cz1p5p_cl6_wp80_fl0p05_wd1_ld1_cw11_mw6_ml8_kl1_rppd",
]

LEVELS = (0.1, 1.65, 3.2)
LOADS = (0.0, 1e-6, -1e-6)
HOLD_US = 10.0
STEP_AT_US = 1.0


def condition(name):
    ladder, corner = ("compact", name[len("compact_"):]) if name.startswith("compact_") else ("main", name)
    if corner not in CORNERS:
        raise figures.FigureError(f"unknown corner or case '{name}'; known: {', '.join(GROUPS['all'])}, "
                                  f"and compact_ before any corner")
    rsec, csec = LADDERS[ladder]
    return {**CORNERS[corner], "ladder": ladder, "rsec": rsec, "csec": csec}


def corner_names(text):
    if not text or not text.strip():
        raise figures.FigureError("no corner given")
    names = []
    for word in text.split(","):
        word = word.strip()
        for name in GROUPS.get(word, [word]):
            condition(name)
            if name not in names:
                names.append(name)
    return names


def corner_deck(setting, seed=None):
    suffix = "" if seed is None else "_mismatch"
    text = (f".lib cornerMOShv.lib {setting['mos']}{suffix}\n.lib cornerRES.lib {setting['res']}{suffix}\n"
            f".lib cornerCAP.lib {setting['cap']}{suffix}\n.temp {setting['temp']}\n")
    return text if seed is None else text + f".option seed={seed}\n"


def bias_current(setting, params):
    return BIAS_A * (setting["scale"] if params["scaled"] else 1.0)


def seed_of(sample):
    return 1000 + sample


def loop_runs(params, deck="loop"):
    # with the input chopper drawn, both chop phases close the loop with the right sense
    levels = LEVELS if params["halves"] == 2 else (0.1, 1.65)
    phases = (0, 1) if params["inchop"] else (0,)
    return [(deck, f"{deck}_{v}_{'source' if i > 0 else 'sink'}{'_phase1' if phase else ''}",
             dict(vin=v, iload=i, **({"phase": phase} if params["inchop"] else {})))
            for v in levels for i in (1e-6, -1e-6) for phase in phases]


def fbloop_runs(params):
    return loop_runs(params, "fbloop")


# the load of the loop bench at tens of nanoamperes, where the holds of the split points cycle
SLOW_LOAD = 30e-9


def fbslow_runs(params):
    # the loop bench on the fb wire with a 30 nA load, named fbslow_ so that its margin is not the 1 uA row
    return [("fbloop", "fbslow" + name[len("fbloop"):], dict(extra, iload=math.copysign(SLOW_LOAD, extra["iload"])))
            for _, name, extra in fbloop_runs(params)]


def approaches(level):
    # the loaded holds enter 0.1 V from above and 1.65 and 3.2 V from below
    loaded_side = "down" if level < 1.0 else "up"
    entries = []
    for entry, direction, start in (("full", "up", 0.1), ("full", "down", 3.2),
                                    ("small", "up", level - 0.02), ("small", "down", level + 0.02)):
        if entry == "full" and abs(start - level) < 0.5:
            continue
        entries.append((entry, direction, round(start, 4), direction == loaded_side))
    return entries


def tran_run(name, start, level, load):
    return ("tran", name, dict(v0=start, v1=level, v2=level, iload=load, t1=STEP_AT_US * 1e-6,
                               t2=(STEP_AT_US + HOLD_US + 1) * 1e-6, tstop=(STEP_AT_US + HOLD_US) * 1e-6))


def hold_runs(params):
    runs = []
    for level in LEVELS:
        for entry, direction, start, loaded in approaches(level):
            for load in LOADS if loaded else (0.0,):
                runs.append(tran_run(f"hold_{level}_{entry}_{direction}_{load * 1e6:+.0f}u", start, level, load))
    for level in (0.8, 2.5):
        for entry, start in (("small", level - 0.02), ("full", 3.2 if level < 1.65 else 0.1)):
            direction = "up" if start < level else "down"
            runs.append(tran_run(f"quiet_{level}_{entry}_{direction}", start, level, 0.0))
    return runs


def idle_runs(params):
    # the holds without load, whose end records give the supply current and the output-device currents at
    # balance, which is all that the mismatch rows of the two-stage preamp read from the holds
    return [run for run in hold_runs(params) if run[2]["iload"] == 0.0]


def recovery_runs(params):
    runs = []
    for level, start in ((3.2, 0.1), (0.1, 3.2)):
        deck, name, extra = tran_run(f"recover_{level}", start, level, 0.0)
        runs.append((deck, name, dict(extra, t2=50e-6, tstop=(STEP_AT_US + 40.0) * 1e-6)))
    return runs


def step_runs(params):
    return [("tran", "step", dict(v0=0.1, v1=3.2, v2=0.1, iload=0.0, t1=1e-6, t2=6e-6, tstop=11e-6))]


def cut_runs(params):
    (deck, _, extra), = step_runs(params)
    return [(deck, "cut", dict(extra, cut=10))]


def node_runs(params):
    runs = [("nodes", f"nodes_{v}_{'source' if i > 0 else 'sink'}", dict(vin=v, iload=i))
            for v in (0.1, 1.65) for i in (1e-6, -1e-6)]
    if params["form"] == 1 and params["halves"] == 2:
        runs += [("diodes", f"diodes_1.65_{'source' if i > 0 else 'sink'}", dict(vin=1.65, iload=i))
                 for i in (1e-6, -1e-6)]
    return runs


def deadzone_runs(params):
    levels = LEVELS if params["halves"] == 2 else (0.1, 1.65)
    runs = [("deadzone", f"deadzone_{v}", dict(level=v)) for v in levels]
    # the level in each band where a half fades is found at run time, per condition
    if params["form"] == 2:
        runs += [("deadzone", f"deadzone_fade_{half}", dict(level=0.0, fade=half)) for half in ("p", "n")]
    return runs


def budget_runs(params):
    return [("budget", f"budget_{v}", dict(level=v)) for v in LEVELS]


# the branch of every device on vdd, by its instance path below the buffer
BRANCHES = {"xbias": "bias input", "xref": "references", "xrefd": "references",
            "xp.xref": "references", "xn.xref": "references", "xn.xtail2": "second pairs",
            "xp.xtail": "first pairs", "xn.xloada": "first pairs", "xn.xloadb": "first pairs",
            "xp.xda": "second pairs", "xp.xdb": "second pairs", "xn.xtail2a": "second pairs",
            "xn.xtail2b": "second pairs", "xn.xboost1": "second pairs", "xn.xboost2": "second pairs",
            "xp.xmloada": "second pairs", "xp.xmloadb": "second pairs", "xn.xtailm": "second pairs",
            **{f"{half}.{name}": "copies, links and rectifiers" for half, names in (
                ("xp", ("xupp", "xupn", "xlink", "ximage", "xr1p", "xr2p")),
                ("xn", ("xdp", "xupp", "xupn", "xdpa", "xr1p", "xr2p", "xu1", "xu2"))) for name in names},
            **{f"xclamps.{name}": "clamps and replicas" for name in (
                "xref", "xsource", "xrepp", "xclampn", "xloadp", "xpushp", "xdiodn", "xturnn", "xsourcen")},
            "xreturnp": "references", "xsourcen": "references",
            **{f"{half}.{name}": "gate return" for half, names in (
                ("xp", ("xdiodeu2", "xrdn")), ("xn", ("xrdn", "xcopyu2", "xhold")),
                ("xret", ("xdiodeup", "xlevelup", "xreturnp")),
                ("xsense", ("xsensep", "xdiodepp", "xleveln", "xdioden", "xcopyn"))) for name in names},
            "xo.xlimitref": "split stage", "xrc.xfeedn": "split stage", "xrc.xtriref": "split stage",
            **{f"xrc.{name}": "split stage" for name in ("xtpn", "xtmn", "xtmn2", "xtpp")}}
BUDGET_LINES = ("bias input", "references", "first pairs", "second pairs", "copies, links and rectifiers",
                "clamps and replicas", "gate return", "split stage", "output devices")


SIGMA_NAMES = ("xlink", "xlinkd", "xupp", "xupn", "xdownp", "xdownn", "xin", "xfb")
SIGMA_DEVICES = tuple(f"{half}.{name}" for half in ("xp", "xn") for name in SIGMA_NAMES)

MAKERS = {"loop": loop_runs, "fbloop": fbloop_runs, "fbslow": fbslow_runs, "hold": hold_runs, "idle": idle_runs,
          "recovery": recovery_runs, "step": step_runs, "cut": cut_runs, "deadzone": deadzone_runs, "nodes": node_runs,
          "budget": budget_runs}


def zero_runs(params):
    return [("zero", f"zero_{v}", dict(level=v)) for v in LEVELS]


MAKERS["zero"] = zero_runs


def prepare(corner, case, params, deck, name, extra, sample=None):
    # a fresh folder with the kit's .spiceinit, the cell, the deck and corner.sp, and the values for case.sp
    folder = BUILD / corner / case / name if sample is None else BUILD / corner / case / f"s{sample:02d}" / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
    shutil.copy(HERE / "cell.sp", folder)
    shutil.copy(HERE / f"{deck}.sp", folder)
    setting = condition(corner)
    values = {**params, "rsec": setting["rsec"], "csec": setting["csec"], "ibias": bias_current(setting, params),
              **extra}
    # the limiter's reference is a copy of the bias, so an ideal reference of the same limit is the bias scale undone
    if params.get("limitfixed"):
        values["ilimit"] = params["ilimit"] * BIAS_A / bias_current(setting, params)
    (folder / "corner.sp").write_text(corner_deck(setting, None if sample is None else seed_of(sample)))
    return folder, values


def run_one(corner, case, params, deck, name, extra, sample=None):
    folder, values = prepare(corner, case, params, deck, name, extra, sample)
    fade = {}
    if "fade" in extra:
        write_case(folder, values)
        shutil.copy(HERE / "fade.sp", folder)
        ngspice(folder, "fade")
        data = figures.read_table(folder / "fade.dat", 4, "fade sweep")
        column = 1 if extra["fade"] == "p" else 3
        fade = {"level_v": figures.fade_level(data[:, 0], data[:, column], extra["fade"]),
                "fade_start_v": figures.fade_level(data[:, 0], data[:, column], extra["fade"], fraction=0.9)}
        values["level"] = round(fade["level_v"], 4)
    write_case(folder, values)
    ngspice(folder, deck)
    if deck == "budget":
        devices = figures.supply_devices((folder / "listing.txt").read_text())
        text = (folder / "budget.sp").read_text()
        line = "wrdata currents.dat " + " ".join(f"@{d[0]}[ids]" for d in devices)
        (folder / "budget.sp").write_text(text.replace("listing e > listing.txt", line))
        ngspice(folder, deck)
        return measure(folder, deck, name, {**values, "devices": devices}, sample)
    return {**fade, **measure(folder, deck, name, {**values, **extra}, sample)}


def write_case(folder, values):
    text = ".param " + " ".join(f"{k}={v:g}" for k, v in values.items() if isinstance(v, (int, float))) + "\n"
    # trapezoidal integration leaves the output pmos with a false current of tens of nA for microseconds after
    # a gate edge, which the end-of-hold device currents of the two-stage preamp would read
    if values.get("form") == 2:
        text += ".options method=gear\n"
    (folder / "case.sp").write_text(text)


def ngspice(folder, deck):
    environment = {**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"}
    with open(folder / f"{deck}.log", "w") as log:
        try:
            done = subprocess.run(["ngspice", "-b", f"{deck}.sp"], cwd=folder, env=environment,
                                  stdout=log, stderr=subprocess.STDOUT)
        except OSError as error:
            raise figures.FigureError(f"{folder}: ngspice did not start ({error})")
    if done.returncode != 0:
        raise figures.FigureError(f"{folder}: ngspice returned {done.returncode} on {deck}.sp, see {deck}.log")


# vectors of tran.dat: in, out, far, supply, gp, gn, both stages' pmos and nmos currents, the four load lines,
# fb, and the small stage's pmos and nmos currents
TRAN_VECTORS = 15

# the figures of the loop bench at 30 nA, apart from those at 1 uA
SLOW_NAMES = {"pm_deg": "pm30_deg", "ugf_mhz": "ugf30_mhz"}


def end_of_record(data, split=0):
    # gate nodes, output currents of both stages and the load lines of both halves; the net currents are
    # positive into the line, and rc_mv is fb less out, the small stage's net current times r_c
    result = {key: float(data[-1, column]) for key, column in (
        ("gp_v", 9), ("gn_v", 11), ("p_la_v", 17), ("p_lb_v", 19), ("n_la_v", 21), ("n_lb_v", 23))}
    result["ioutp_ua"], result["ioutn_ua"] = abs(data[-1, 13]) * 1e6, abs(data[-1, 15]) * 1e6
    result["inet_na"] = float(data[-1, 13] - data[-1, 15]) * 1e9
    if split:
        result["small_na"] = float(data[-1, 27] - data[-1, 29]) * 1e9
        result["rc_mv"] = float(data[-1, 25] - data[-1, 3]) * 1e3
    return result


def measure(folder, deck, name, extra, sample=None):
    if deck in ("loop", "fbloop"):
        if deck == "loop":
            frequency, (gain, lines, gn, gp, zout) = figures.read_complex(folder / "loop.dat", 5)
        else:
            frequency, (gain, lines, gn, gp) = figures.read_complex(folder / "fbloop.dat", 4)
        gate = gn if extra["iload"] > 0 else gp
        result = figures.loop_figures(frequency, gain)
        ugf = result["ugf_mhz"] * 1e6
        if extra["vin"] < 3.0:
            result["lines_lag_deg"] = figures.lag_at(frequency, lines, ugf)
            result["gate_lag_deg"] = figures.lag_at(frequency, gate / lines, ugf)
        if deck == "loop":
            result["ladder_deg"] = figures.angle_at(frequency, zout, ugf)
        op = figures.read_table(folder / "op.dat", 8 if deck == "loop" else 18, "operating point")
        result["out_v"], result["gp_v"], result["gn_v"], result["isupply_ua"] = (
            op[0, 1], op[0, 3], op[0, 5], op[0, 7] * 1e6)
        if deck == "fbloop" and extra.get("split"):
            # the conducting type's small-stage share of the current, and r_s = r_c times that share
            big, small = (op[0, 11], op[0, 15]) if extra["iload"] > 0 else (op[0, 9], op[0, 13])
            result["small_share"] = figures.small_share(big, small)
            result["rs_kohm"] = extra["rc"] * result["small_share"] / 1e3
            # fb less out, the small stage's current times the r_c that it meets, whatever its element
            result["drop_mv"] = (op[0, 17] - op[0, 1]) * 1e3
        if name.startswith("fbslow_"):
            result = {SLOW_NAMES.get(key, f"{key}_30n"): value for key, value in result.items()}
        return result
    if deck == "tran":
        data = figures.read_table(folder / "tran.dat", 2 * TRAN_VECTORS, "transient")
        time, target, out, far, supply = data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 7]
        pmos, nmos = data[:, 13], data[:, 15]
        tstop = extra["tstop"]
        if time[-1] < tstop * 0.999:
            raise figures.FigureError(f"{folder}: transient stopped at {time[-1]:.3g} s")
        if name in ("step", "cut"):
            edges = [(extra["t1"], extra["v0"], extra["v1"]), (extra["t2"], extra["v1"], extra["v2"])]
            result = figures.step_figures(time, far, edges)
            if name == "cut":
                return {"cut_settle_us": result["settle_us"], "cut_overshoot_mv": result["overshoot_mv"]}
            result.update(figures.step_turn_off(time, out, pmos, nmos, edges))
            if extra.get("form") == 2:
                result.update(figures.through_charge(time, pmos, nmos, edges))
                result.update(figures.ring_down(time, out, pmos, nmos, edges))
                result.update(figures.supply_charge(time, supply, far, edges, 5 * extra["csec"]))
            return result
        if name.startswith("recover"):
            return {"recovery_us": figures.recovery(time, supply, extra["t1"]),
                    "iq_end_ua": figures.average(time, supply, tstop - 1e-6) * 1e6,
                    **end_of_record(data, extra.get("split", 0))}
        result = {}
        if extra["iload"] == 0.0:
            result["iq_ua"] = figures.average(time, supply, tstop - 1e-6) * 1e6
        if name.startswith("hold"):
            result["ripple_mv"] = figures.ripple(time, out, tstop - 2e-6)
            if extra["iload"] == 0.0:
                result["far_error_mv"] = (far[-1] - target[-1]) * 1e3
                result.update(end_of_record(data, extra.get("split", 0)))
        if name.startswith("quiet") and extra.get("form") == 2:
            result.update(end_of_record(data, extra.get("split", 0)))
        return result
    if deck == "budget":
        return budget(folder, extra)
    if deck == "nodes":
        frequency, (gn, gp, line) = figures.read_complex(folder / "nodes.dat", 3)
        gate = gn if extra["iload"] > 0 else gp
        return {**figures.node_pole(frequency, 1.0 / gate, "gate", 1.0),
                **figures.node_pole(frequency, 1.0 / line, "line", 2.0)}
    if deck == "diodes":
        frequency, impedances = figures.read_complex(folder / "diodes.dat", 6)
        result = {}
        for node, impedance in zip(("p_da", "p_db", "p_nb", "n_da", "n_db", "n_nb"), impedances):
            result.update(figures.node_pole(frequency, 1.0 / impedance, node, 1.0))
        return result
    if deck == "pairs":
        data = figures.read_table(folder / "pairs.dat", 16, "operating point")
        gm, ids = np.abs(data[0, 1::4]), np.abs(data[0, 3::4])
        if np.any(ids <= 0.0):
            raise figures.FigureError(f"{folder}: a pair device carries no current")
        return {"xp": float(np.mean(gm[:2] / ids[:2])), "xn": float(np.mean(gm[2:] / ids[2:]))}
    if deck == "sigma":
        data = figures.read_table(folder / "sigma.dat", 2 * 4 * len(SIGMA_DEVICES), "operating point")
        values = data[0, 1::2]
        return {name: dict(zip(("gm", "ids", "w", "l"), np.abs(values[4 * n:4 * n + 4])))
                for n, name in enumerate(SIGMA_DEVICES)}
    if deck == "zero":
        op = figures.read_table(folder / "zeroop.dat", 4, "operating point")
        frequency, (gn, gp) = figures.read_complex(folder / "zero.dat", 2)
        result = {"gp_v": float(op[0, 1]), "gn_v": float(op[0, 3])}
        for side, impedance in (("p", gp), ("n", gn)):
            result.update({f"{side}_{key}": value for key, value in figures.branch_zero(frequency, impedance).items()})
        return result
    data = figures.read_table(folder / "deadzone.dat", 10, "dead-zone sweep")
    window = figures.device_window(data[:, 1], data[:, 5], data[:, 7], drop=data[:, 9])
    # a mismatch sample may close its window, which the device currents still measure
    if sample is not None:
        return window
    if extra.get("form") == 2:
        window.update(gate_rest(folder, data))
        try:
            return {**figures.trip_points(data[:, 1], data[:, 3]), **window}
        except figures.FigureError:
            return window
    return {**figures.trip_points(data[:, 1], data[:, 3]), **window}


def gate_rest(folder, data):
    gates = figures.read_table(folder / "gates.dat", 4, "gate sweep")
    if gates.shape[0] != data.shape[0]:
        raise figures.FigureError(f"{folder}: the gate sweep has {gates.shape[0]} points against {data.shape[0]}")
    return {**figures.gate_rest(data[:, 1], gates[:, 1], data[:, 5], "p"),
            **figures.gate_rest(data[:, 1], gates[:, 3], data[:, 7], "n")}


def budget(folder, extra):
    data = figures.read_table(folder / "budget.dat", 16, "operating point")
    devices = extra["devices"]
    currents = figures.read_table(folder / "currents.dat", 2 * len(devices), "device currents")[0, 1::2]
    lines = figures.branch_budget(devices, currents, BRANCHES)
    supply, output = data[0, 1] * 1e6, abs(data[0, 3]) * 1e6
    lines["output devices"] = output
    if abs(sum(lines.values()) - supply) > 0.01 * supply + 1e-3:
        raise figures.FigureError(f"{folder}: the branches add up to {sum(lines.values()):.4g} uA "
                                  f"against {supply:.4g} uA from vdd")
    ptail, pla, plb, ntail, nla, nlb = data[0, 5::2]
    result = {"isupply_ua": supply, **{f"budget {line}": lines.get(line, 0.0) for line in BUDGET_LINES},
              "vds_p_mv": min(ptail - pla, ptail - plb) * 1e3, "vds_n_mv": min(nla - ntail, nlb - ntail) * 1e3}
    # only the half that works alone at an end of the range is judged there
    if extra["level"] < 1.0:
        result["vds_mv"] = result["vds_p_mv"]
    elif extra["level"] > 3.0:
        result["vds_mv"] = result["vds_n_mv"]
    return result


COLUMNS = ("case", "corner", "pm_deg", "ugf_mhz", "ripple_mv", "settle_us", "overshoot_mv", "turnoff_us",
           "iq_ua", "trip_mv", "far_error_mv", "cut_settle_us", "recovery_us", "iq_end_ua")
JUDGED = ("pm_deg", "ripple_mv", "settle_us", "overshoot_mv", "iq_ua", "trip_mv", "far_error_mv")
TWO_STAGE_JUDGED = ("pm_deg", "ripple_mv", "settle_us", "overshoot_mv", "iq_ua", "turnoff_us", "through_pc",
                    "ioff_na", "inet_na", "rc_mv", "window_mv", "side_mv", "far_error_mv", "vds_mv", "loop_gap_deg")
TWO_STAGE_COLUMNS = ("case", "corner", "pm_deg", "ugf_mhz", "pm30_deg", "ugf30_mhz", "ripple_mv", "settle_us",
                     "overshoot_mv", "turnoff_us", "through_pc", "iq_ua", "ioff_na", "inet_na", "rc_mv", "window_mv",
                     "side_mv", "far_error_mv", "vds_mv", "cut_settle_us", "misses")


def two_stage(case):
    return CASES.get(case, {}).get("form") == 2


def limits_for(case, corner):
    compact = condition(corner)["ladder"] == "compact"
    if not two_stage(case):
        return figures.COMPACT_LIMITS if compact else figures.LIMITS
    if compact:
        return {**figures.TWO_STAGE_LIMITS, "settle_us": ("max", 2.0), "iq_ua": ("max", 3.0),
                "inet_na": ("magnitude", 12.5)}
    return figures.TT_LIMITS if corner == "tt" else figures.TWO_STAGE_LIMITS


def values_of(figure, entries):
    if figure == "trip_mv":
        return [e[side] for e in entries.values() for side in ("lower_mv", "upper_mv") if side in e]
    if figure == "side_mv":
        return [e[side] for e in entries.values() for side in ("lower_device_mv", "upper_device_mv") if side in e]
    if figure == "ioff_na":
        return [e[device] * 1e3 for e in entries.values() for device in ("ioutp_ua", "ioutn_ua") if device in e]
    return [e[figure] for e in entries.values() if figure in e]


def summarize(case, corner, entries):
    errors = sorted(n for n, e in entries.items() if "error" in e)
    row, failed = {"case": case, "corner": corner}, []
    limits = limits_for(case, corner)
    # with both loop benches run, each bench's least margin and their gap
    margins = {deck: [e["pm_deg"] for n, e in entries.items() if n.startswith(f"{deck}_") and "pm_deg" in e]
               for deck in ("loop", "fbloop")}
    if all(margins.values()):
        agreement = figures.loop_agreement(margins["loop"], margins["fbloop"])
        row.update(agreement)
        entries = {**entries, "loop agreement": {"loop_gap_deg": agreement["loop_gap_deg"]}}
    for figure in TWO_STAGE_JUDGED if two_stage(case) else JUDGED:
        values = values_of(figure, entries)
        if not values:
            continue
        worst, passed = figures.judge(figure, values, limits)
        row[figure] = worst
        if not passed:
            failed.append(figure)
    loops = [e for e in entries.values() if "pm_deg" in e]
    if loops:
        row["ugf_mhz"] = min(loops, key=lambda e: e["pm_deg"])["ugf_mhz"]
    # the margin at 30 nA is reported beside the row at 1 uA, and judged by the ripple of the holds
    slow = [e for e in entries.values() if "pm30_deg" in e]
    if slow:
        least = min(slow, key=lambda e: e["pm30_deg"])
        row["pm30_deg"], row["ugf30_mhz"] = least["pm30_deg"], least["ugf30_mhz"]
    for figure in ("turnoff_us", "cut_settle_us", "recovery_us", "iq_end_ua"):
        values = [e[figure] for e in entries.values() if figure in e]
        if values:
            row[figure] = max(values)
    for level in LEVELS:
        entry = entries.get(f"deadzone_{level}", {})
        for side in ("lower_mv", "upper_mv"):
            if side in entry:
                row[f"{side[:5]}_{level}"] = entry[side]
    if two_stage(case):
        for level in (*LEVELS, "fade_p", "fade_n"):
            entry = entries.get(f"deadzone_{level}", {})
            for side in ("lower_device_mv", "upper_device_mv", "level_v"):
                if side in entry:
                    row[f"{side.split('_')[0]}_{level}"] = entry[side]
        for level in LEVELS:
            entry = entries.get(f"budget_{level}", {})
            for line in ("isupply_ua", *(f"budget {name}" for name in BUDGET_LINES), "vds_p_mv", "vds_n_mv"):
                if line in entry:
                    row[f"{line}_{level}"] = entry[line]
        for figure in ("through_rise_pc", "through_fall_pc", "supply_rise_pc", "supply_fall_pc"):
            if figure in entries.get("step", {}):
                row[figure] = entries["step"][figure]
    return row, failed, errors


MISMATCH_BENCHES = ("hold", "deadzone")
TWO_STAGE_MISMATCH_BENCHES = ("idle", "deadzone")
# the split output stage is also read for its margin at 1 uA, its settling and the ripple of its holds without load
SPLIT_MISMATCH_BENCHES = ("fbloop", "idle", "step", "deadzone")
# the figures of the split's samples judged sample by sample, each with the worst sample named
SPLIT_SAMPLE_FIGURES = ("pm_deg", "settle_us", "ripple_mv")


def split(case):
    return bool(CASES.get(case, {}).get("split"))


def mismatch_benches(case):
    if split(case):
        return SPLIT_MISMATCH_BENCHES
    return TWO_STAGE_MISMATCH_BENCHES if two_stage(case) else MISMATCH_BENCHES


MISMATCH_COLUMNS = ("case", "corner", "samples", "side_3sigma_mv", "side_at", "closure_sigma", "closure_at",
                    "iq_ua", "iq_sample", "ioff_na", "ioff_sample", "ripple_mv", "far_error_mv", "misses")
SPLIT_MISMATCH_COLUMNS = ("case", "corner", "samples", "side_3sigma_mv", "side_at", "closure_sigma", "closure_at",
                          "iq_ua", "iq_sample", "ioff_na", "ioff_sample", "pm_deg", "pm_deg_sample", "settle_us",
                          "settle_us_sample", "ripple_mv", "ripple_mv_sample", "inet_na", "rc_mv",
                          "far_error_mv", "misses")
LEVEL_COLUMNS = ("case", "corner", "level", "lower_mean_mv", "lower_sigma_mv", "lower_3sigma_mv", "upper_mean_mv",
                 "upper_sigma_mv", "upper_3sigma_mv", "window_mean_mv", "window_sigma_mv", "closure_sigma")


def window_level(name):
    # deadzone_1.65 is read at 1.65 V and deadzone_fade_p in the band where the pmos-input half fades
    word = name[len("deadzone_"):]
    return word if word.startswith("fade_") else float(word)


def summarize_mismatch(case, corner, samples, names, count):
    row, failed, broken = {"case": case, "corner": corner}, [], []
    windows, currents, offs = {}, {}, {}
    expected = list(range(1, count + 1))
    # the output-device currents at the end of every hold without load are judged on the two-stage preamp
    judged = ("side_3sigma_mv", "closure_sigma", "iq_ua", "ioff_na") if two_stage(case) else (
        "side_3sigma_mv", "closure_sigma", "iq_ua")
    # a split case may run without its dead zones, as at ff_cold_rwcs, where the window rows are not judged
    zones = [name for name in names if name.startswith("deadzone_")]
    if not zones:
        if not split(case):
            raise figures.FigureError(f"mismatch: {case} has no dead-zone run")
        judged = tuple(figure for figure in judged if figure not in ("side_3sigma_mv", "closure_sigma"))
    for sample in expected:
        entries = samples.get(sample, {})
        if any(name not in entries or "error" in entries[name] for name in names):
            broken.append(sample)
            continue
        windows[sample] = {window_level(name): (entries[name]["lower_device_mv"], entries[name]["upper_device_mv"])
                           for name in zones}
        currents[sample] = [e["iq_ua"] for e in entries.values() if "iq_ua" in e]
        offs[sample] = values_of("ioff_na", entries)
        if not currents[sample] or ("ioff_na" in judged and not offs[sample]):
            broken.append(sample)
    row["samples"] = count - len(broken)
    if broken:
        return row, failed, [f"s{s:02d}" for s in broken], []
    statistics = figures.mismatch_statistics(windows, expected) if zones else {"levels": {}}
    if zones:
        row.update(side_3sigma_mv=statistics["side_3sigma_mv"], side_at=statistics["side_at"],
                   closure_sigma=statistics["closure_sigma"], closure_at=statistics["closure_at"])
    greatest = max(expected, key=lambda s: max(currents[s]))
    row.update(iq_ua=max(currents[greatest]), iq_sample=f"s{greatest:02d}")
    if "ioff_na" in judged:
        leakiest = max(expected, key=lambda s: max(offs[s]))
        row.update(ioff_na=max(offs[leakiest]), ioff_sample=f"s{leakiest:02d}")
    for figure in judged:
        if not figures.judge(figure, [row[figure]], figures.MISMATCH_LIMITS)[1]:
            failed.append(figure)
    reported = ("ripple_mv", "far_error_mv")
    if split(case):
        # each sample's worst of each figure, then the worst sample, judged by the rows of the nominal runs
        limits = limits_for(case, corner)
        for figure in SPLIT_SAMPLE_FIGURES:
            worst = {s: figures.judge(figure, values_of(figure, samples[s]), limits)[0] for s in expected}
            value, passed = figures.judge(figure, list(worst.values()), limits)
            row[figure], row[f"{figure}_sample"] = value, f"s{next(s for s in expected if worst[s] == value):02d}"
            if not passed:
                failed.append(figure)
        reported = ("far_error_mv", "inet_na", "rc_mv")
    for figure in reported:
        values = [e[figure] for s in expected for e in samples[s].values() if figure in e]
        if values:
            row[figure] = figures.judge(figure, values, limits_for(case, corner))[0]
    levels = [{"case": case, "corner": corner, "level": level, **values}
              for level, values in statistics["levels"].items()]
    return row, failed, [], levels


def cell(value):
    if isinstance(value, float):
        return "never" if value == float("inf") else f"{value:.3g}"
    return str(value)


def table(rows, columns):
    lines = ["| " + " | ".join(columns) + " |", "|" + "---|" * len(columns)]
    lines += ["| " + " | ".join(cell(row.get(c, "not run")) for c in columns) + " |" for row in rows]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("cases", nargs="*", default=list(CASES))
    parser.add_argument("--benches", default=None)
    parser.add_argument("--samples", type=int, default=0)
    parser.add_argument("--corners", default="tt")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--require", nargs="*", default=[])
    parser.add_argument("--table", default="summary")
    arguments = parser.parse_args()
    if not os.environ.get("PDK_ROOT"):
        sys.exit("error: PDK_ROOT is not set")
    arguments.cases = list(dict.fromkeys(c for word in arguments.cases for c in GROUPS_OF_CASES.get(word, [word])))
    unknown = [c for c in arguments.cases + arguments.require if c not in CASES]
    if unknown:
        sys.exit(f"error: unknown case {', '.join(unknown)}")
    try:
        corners = corner_names(arguments.corners)
    except figures.FigureError as error:
        sys.exit(f"error: {error}")
    if arguments.samples < 0:
        sys.exit("error: the number of samples must not be negative")
    # the split's samples may run part of their benches, the others run theirs in full
    chosen = arguments.benches.split(",") if arguments.benches else []
    if arguments.samples and chosen and not (all(split(case) for case in arguments.cases)
                                             and set(chosen) <= set(SPLIT_MISMATCH_BENCHES)):
        sys.exit(f"error: mismatch samples run the benches {','.join(MISMATCH_BENCHES)} only, "
                 f"{','.join(TWO_STAGE_MISMATCH_BENCHES)} on the two-stage preamp, or "
                 f"{','.join(SPLIT_MISMATCH_BENCHES)} or part of them on the split output stage")
    benches = (arguments.benches or "loop,nodes,hold,step,deadzone").split(",")
    samples = list(range(1, arguments.samples + 1)) or [None]
    for bench in benches:
        if bench not in MAKERS:
            sys.exit(f"error: unknown bench {bench}")
    jobs = []
    for corner, case in itertools.product(corners, arguments.cases):
        params = {**BASE, **CASES[case]}
        for bench in (chosen or mismatch_benches(case)) if arguments.samples else benches:
            if bench in ("hold", "idle", "recovery", "step", "cut") and params["halves"] != 2:
                continue
            for deck, name, extra in MAKERS[bench](params):
                for sample in samples:
                    jobs.append((corner, case, params, deck, name, extra, sample))

    # one ngspice thread a run
    results = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
        futures = {pool.submit(run_one, *job): job for job in jobs}
        for future in concurrent.futures.as_completed(futures):
            corner, case, _, _, name, _, sample = futures[future]
            try:
                result = future.result()
            except (figures.FigureError, OSError, ValueError, IndexError) as error:
                result = {"error": str(error)}
            results.setdefault((corner, case), {}).setdefault(sample, {})[name] = result

    if arguments.samples:
        return report_mismatch(arguments, corners, jobs, results)
    results = {key: value[None] for key, value in results.items()}

    broken, rows = False, []
    for corner, case in itertools.product(corners, arguments.cases):
        entries = results.get((corner, case), {})
        print(f"== {case} at {corner} {json.dumps(CASES[case])}")
        for name in sorted(entries):
            print(f"  {name:30s} " + " ".join(f"{k}={cell(v)}" for k, v in entries[name].items()))
        row, failed, errors = summarize(case, corner, entries)
        for name in errors:
            print(f"  error: {name}: {entries[name]['error']}")
        rows.append(row)
        broken |= close_row(arguments, case, corner, row, failed, errors, entries)
    sides = ("case", "corner") + tuple(f"{side}_{level}" for level in LEVELS for side in ("lower", "upper"))
    if all(two_stage(case) for case in arguments.cases):
        text = two_stage_tables(rows, sides)
    else:
        text = table(rows, COLUMNS + ("misses",)) + "\n" + table(rows, sides)
    (BUILD / f"{arguments.table}.md").write_text(text)
    print(text)
    return 1 if broken else 0


def two_stage_tables(rows, sides):
    fades = tuple(f"{side}_fade_{half}" for half in ("n", "p") for side in ("level", "lower", "upper"))
    charges = ("case", "corner", "vds_p_mv_0.1", "vds_n_mv_3.2", "through_rise_pc", "supply_rise_pc",
               "through_fall_pc", "supply_fall_pc")
    lines = [{"case": row["case"], "corner": row["corner"], "level": level,
              **{line: row.get(f"budget {line}_{level}", "not run") for line in BUDGET_LINES},
              "total": row.get(f"isupply_ua_{level}", "not run")} for row in rows for level in LEVELS]
    tables = [table(rows, TWO_STAGE_COLUMNS), table(rows, sides + fades), table(rows, charges),
              table(lines, ("case", "corner", "level") + BUDGET_LINES + ("total",))]
    if any("loop_gap_deg" in row for row in rows):
        tables.append(table(rows, ("case", "corner", "pm_out_deg", "pm_fb_deg", "loop_gap_deg")))
    return "\n".join(tables)


def close_row(arguments, case, corner, row, failed, errors, record):
    row["misses"] = " ".join(failed + [f"{name} did not run" for name in errors]) or "none"
    path = BUILD / corner / case / f"{arguments.table}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record, indent=1))
    if case in arguments.require and (failed or errors):
        print(f"error: {case} misses {', '.join(failed + errors)} at {corner}")
        return True
    return bool(errors)


def report_mismatch(arguments, corners, jobs, results):
    broken, rows, levels = False, [], []
    for corner, case in itertools.product(corners, arguments.cases):
        names = sorted({job[4] for job in jobs if job[:2] == (corner, case)})
        samples = results.get((corner, case), {})
        print(f"== {case} at {corner}, {arguments.samples} mismatch samples")
        try:
            row, failed, missing, rows_of_levels = summarize_mismatch(case, corner, samples, names,
                                                                      arguments.samples)
        except figures.FigureError as error:
            row, failed, missing, rows_of_levels = {"case": case, "corner": corner}, [], [str(error)], []
        for sample in sorted(samples):
            for name, entry in sorted(samples[sample].items()):
                if "error" in entry:
                    print(f"  error: s{sample:02d} {name}: {entry['error']}")
        rows.append(row)
        levels += rows_of_levels
        record = {f"s{s:02d}": samples[s] for s in sorted(samples)}
        broken |= close_row(arguments, case, corner, row, failed, missing, record)
    columns = SPLIT_MISMATCH_COLUMNS if all(split(case) for case in arguments.cases) else MISMATCH_COLUMNS
    text = table(rows, columns) + "\n" + table(levels, LEVEL_COLUMNS)
    (BUILD / f"{arguments.table}.md").write_text(text)
    print(text)
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
