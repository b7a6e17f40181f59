import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

import numpy as np

import figures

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


if __name__ == "__main__":
    unittest.main()
