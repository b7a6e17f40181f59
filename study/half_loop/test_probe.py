import math
import os
import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

import numpy as np

import figures
import run

HERE = Path(__file__).resolve().parent


def expected(frequency):
    s = 2j * np.pi * frequency
    gate = 1.0 / (1.0 / 100e6 + s * 50e-15)
    far = 1.0 / (s * 10e-12)
    ladder = 2e3 + 1.0 / (s * 10e-12 + 1.0 / (2e3 + far))
    out = 1.0 / (1.0 / 50e6 + 1.0 / ladder)
    return 20e-6 * gate * 25e-6 * out


class ProbeTest(unittest.TestCase):
    def test_double_injection_matches_known_loop(self):
        if shutil.which("ngspice") is None:
            self.fail("ngspice is not on the path, so the probe cannot be checked")
        with tempfile.TemporaryDirectory() as folder:
            shutil.copy(HERE / "probe.sp", folder)
            subprocess.run(["ngspice", "-b", "probe.sp"], cwd=folder, check=True,
                           stdout=subprocess.DEVNULL, stderr=subprocess.DEVNULL)
            frequency, (gain,) = figures.read_complex(Path(folder) / "probe.dat", 1)
        reference = expected(frequency)
        self.assertLess(np.max(np.abs(gain / reference - 1.0)), 1e-3)
        measured = figures.loop_figures(frequency, gain)
        known = figures.loop_figures(frequency, reference)
        self.assertAlmostEqual(measured["pm_deg"], known["pm_deg"], places=1)
        self.assertAlmostEqual(measured["ugf_mhz"], known["ugf_mhz"], places=3)



def kit_value(path, section, name):
    text = path.read_text()
    block = re.search(rf"^\.LIB {section}\n(.*?)^\.ENDL", text, re.M | re.S)
    found = block and re.search(rf"^\s*\.param\s+{name}\s*=\s*([0-9.eE+-]+)\s*$", block.group(1), re.M)
    if not found:
        raise figures.FigureError(f"{path}: no {name} in {section}")
    return float(found.group(1))


class KitZeroTest(unittest.TestCase):
    def test_rppd_branch_against_sheet_resistance_and_area_capacitance(self):
        if shutil.which("ngspice") is None:
            self.fail("ngspice is not on the path, so the zero bench cannot be checked")
        if not os.environ.get("PDK_ROOT"):
            self.fail("PDK_ROOT is not set, so the zero bench cannot be checked")
        models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
        sheet = kit_value(models / "cornerRES.lib", "res_typ", "rsh_rppd")
        area = kit_value(models / "cornerCAP.lib", "cap_typ", "cap_carea")

        # 0.5 um by 1964 um per MOhm of rppd, and a square cap_cmim of 14 um per 0.296 pF
        params = {**run.BASE, **run.CASES["prototype_rppd"]}
        width, length = 0.5, 1964.0 * params["rm"] / 1e6
        side = 14.0 * math.sqrt(params["cm"] / 0.296e-12)
        hand_khz = 1e-3 / (2 * math.pi * sheet * length / width * area * side * side)

        setting = run.condition("tt")
        with tempfile.TemporaryDirectory() as folder:
            folder = Path(folder)
            shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
            shutil.copy(HERE / "cell.sp", folder)
            shutil.copy(HERE / "zero.sp", folder)
            (folder / "corner.sp").write_text(run.corner_deck(setting))
            values = {**params, "rsec": setting["rsec"], "csec": setting["csec"],
                      "ibias": run.bias_current(setting, params), "level": 1.65}
            (folder / "case.sp").write_text(".param " + " ".join(f"{k}={v:g}" for k, v in values.items()) + "\n")
            subprocess.run(["ngspice", "-b", "zero.sp"], cwd=folder, check=True, stdout=subprocess.DEVNULL,
                           stderr=subprocess.DEVNULL, env={**os.environ, "PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"})
            result = run.measure(folder, "zero", "zero_1.65", {"level": 1.65})

        # the kit's width offset and the resistor's own capacitance account for about 7 percent
        for side_name in ("p", "n"):
            self.assertAlmostEqual(result[f"{side_name}_zero_khz"] / hand_khz, 1.0, delta=0.15)


if __name__ == "__main__":
    unittest.main()
