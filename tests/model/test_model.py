"""Tests of the complex-envelope model, its fit and its bench."""

import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))

from envelope import ModeModel, average_de, best_mode  # noqa: E402
from fit import SweepError, fit_mode, read_levels, worst_error  # noqa: E402
import bench  # noqa: E402

HEADER = "sweep level env_v pavail_dbm pout_dbm gain_db de_pct drain_mw supply_mw h2_dbc phase_deg ipa_ma"
COARSE_DBM = [-21.0, -17.0, -13.0, *np.arange(-9.0, 12.5, 3.0)]


def write_sweep(path, model, levels_dbm=COARSE_DBM, supply_v=1.5):
    """Writes the level table that the sweep measurement would write for a
    stage that behaves exactly as model."""
    lines = [HEADER]
    for index, pavail in enumerate(levels_dbm, start=1):
        pout = float(model.pout_dbm(pavail))
        ipa = float(model.current_ma(pavail))
        drain = supply_v * ipa
        de = 100.0 * 10.0 ** (pout / 10.0) / drain
        phase = (float(model.phase_deg(pavail)) + 180.0) % 360.0 - 180.0
        env = math.sqrt(8.0 * 100.0 * 1e-3 * 10.0 ** (pavail / 10.0))
        lines.append(f"1 {index} {env:.6g} {pavail:.4f} {pout:.4f} {pout - pavail:.4f} {de:.4f} "
                     f"{drain:.5g} {drain + 40.0:.5g} -50.000 {phase:.3f} {ipa:.5g}")
    Path(path).write_text("\n".join(lines) + "\n")


def brute_p1db(model, reference):
    """Compression point by a plain grid search, apart from ModeModel.p1db."""
    pavail = np.arange(-21.0, 12.0, 0.001)
    gains = np.array([float(model.gain_db(p)) for p in pavail])
    start = int(np.argmax(gains)) if reference == "peak" else 0
    i = start + int(np.nonzero(gains[start:] < gains[start] - 1.0)[0][0])
    return float(model.pout_dbm(pavail[i]))


class Folder(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="libpa-model-"))

    def tearDown(self):
        for path in self.folder.iterdir():
            path.unlink()
        self.folder.rmdir()


class KnownCurves(Folder):
    def test_rapp_compression_by_hand(self):
        # no expansion and p = 1: the gain is 1 dB down where
        # (u / y_sat)^2 = 10^0.1 - 1, so u = 0.50885 y_sat and
        # P1dB = 20 log10(0.50885 * 4 * 10^-0.05) = 5.172 dBm, read from a
        # drive low enough that its own compression is below 1e-4 dB
        model = ModeModel("hp", gain=2.0, expansion=0.0, y_sat=4.0, smoothness=1.0, drive_min_dbm=-40.0)
        _, p1db = model.p1db()
        self.assertAlmostEqual(p1db, 5.172, delta=0.01)

    def test_fit_recovers_expansion_and_p1db(self):
        truth = ModeModel("hp", gain=1.9, expansion=0.15, y_sat=3.9, smoothness=1.5,
                          phase_0=-130.0, phase_alpha_1=6.0, phase_beta_1=0.5,
                          phase_alpha_2=-0.6, phase_beta_2=0.01,
                          current=[6.0, 4.0, 1.5, 0.0, 0.0])
        path = self.folder / "levels.txt"
        write_sweep(path, truth)
        model, residuals = fit_mode("hp", read_levels(path))

        self.assertAlmostEqual(model.expansion, 0.15, delta=0.01)
        self.assertAlmostEqual(model.gain, 1.9, delta=0.02)
        self.assertLess(residuals["gain_db"], 0.01)
        self.assertAlmostEqual(model.p1db()[1], brute_p1db(truth, "lowest"), delta=0.05)
        self.assertAlmostEqual(model.ampm_at_p1db(), truth.ampm_at_p1db(), delta=0.3)
        self.assertAlmostEqual(float(model.current_ma(0.0)), float(truth.current_ma(0.0)), delta=0.05)
        self.assertAlmostEqual(model.supply_v, 1.5, delta=1e-4)

    def test_expansion_has_its_sign(self):
        expanding = ModeModel("hp", gain=1.9, expansion=0.15, y_sat=3.9, smoothness=1.5, current=[6.0, 4.0])
        flat = ModeModel("hp", gain=1.9, expansion=0.0, y_sat=3.9, smoothness=1.5, current=[6.0, 4.0])
        self.assertGreater(float(expanding.gain_db(3.0)), float(flat.gain_db(3.0)) + 0.5)
        self.assertGreater(expanding.p1db()[1], flat.p1db()[1] + 1.0)

    def test_peak_reference(self):
        truth = ModeModel("lp", gain=0.4, expansion=0.7, y_sat=2.3, smoothness=0.6, reference="peak",
                          current=[0.7, 0.5, 0.3])
        path = self.folder / "levels.txt"
        write_sweep(path, truth)
        model, _ = fit_mode("lp", read_levels(path))
        model.reference = "peak"
        self.assertAlmostEqual(truth.p1db()[1], brute_p1db(truth, "peak"), delta=0.01)
        self.assertAlmostEqual(model.p1db()[1], brute_p1db(truth, "peak"), delta=0.05)
        with self.assertRaisesRegex(ValueError, "never compresses by 1 dB below its lowest gain"):
            ModeModel("lp", gain=0.4, expansion=0.7, y_sat=2.3, smoothness=0.6).p1db()

    def test_efficiency_by_hand(self):
        # 10 dBm from 1.5 V at 20 mA + 5 mA/x with x = sqrt(10): 10 mW / 53.72 mW
        model = ModeModel("hp", gain=1.0, expansion=0.0, y_sat=1e6, smoothness=2.0,
                          current=[20.0, 5.0], supply_v=1.5)
        self.assertAlmostEqual(float(model.de_pct(10.0)), 100.0 * 10.0 / (1.5 * (20.0 + 5.0 * math.sqrt(10.0))),
                               delta=0.01)


class Stub:
    """A mode with a fixed efficiency up to its highest output power."""

    def __init__(self, name, top_dbm, de):
        self.name, self.top_dbm, self.de = name, top_dbm, de

    def drive_for(self, pout_dbm):
        return pout_dbm if pout_dbm <= self.top_dbm else None

    def de_pct(self, pavail_dbm):
        return self.de


class Choices(unittest.TestCase):
    def test_worse_mode_either_order(self):
        self.assertEqual(worst_error({"hp": 0.3, "lp": -0.4}), ("lp", 0.4))
        self.assertEqual(worst_error({"lp": -0.4, "hp": 0.3}), ("lp", 0.4))
        self.assertEqual(worst_error({"hp": -0.4, "lp": 0.3}), ("hp", 0.4))
        self.assertEqual(worst_error({"lp": 0.3, "hp": -0.4}), ("hp", 0.4))

    def test_better_mode_either_order(self):
        # LP at 20% up to 4 dBm, HP at 10% throughout: 11 points at 20%, 6 at 10%
        for models in ([Stub("lp", 4.0, 20.0), Stub("hp", 20.0, 10.0)],
                       [Stub("hp", 20.0, 10.0), Stub("lp", 4.0, 20.0)]):
            average, points = average_de(models)
            self.assertAlmostEqual(average, (11 * 20.0 + 6 * 10.0) / 17, delta=1e-9)
            self.assertEqual(points[0][1], "lp")
            self.assertEqual(points[-1][1], "hp")
        self.assertEqual(best_mode([Stub("hp", 20.0, 30.0), Stub("lp", 4.0, 20.0)], 0.0), ("hp", 30.0))

    def test_power_reached_by_neither_mode(self):
        with self.assertRaisesRegex(ValueError, "10 dBm output is reached by neither mode"):
            average_de([Stub("lp", 4.0, 20.0), Stub("hp", 9.0, 10.0)])


class Staircases(Folder):
    def test_fine_window_around_the_model(self):
        model = ModeModel("hp", gain=1.9, expansion=0.15, y_sat=3.9, smoothness=1.5)
        p1db_in, _ = model.p1db()
        levels = bench.fine_levels(model)
        self.assertEqual(levels[0], (-21.0, 24))
        self.assertEqual(levels[1][1], bench.SETTLE_PERIODS)
        drives = [level for level, _ in levels[1:]]
        self.assertLessEqual(drives[0], p1db_in - 1.5)
        self.assertGreater(drives[0], p1db_in - 2.0)
        self.assertLessEqual(drives[-1], p1db_in + 1.5)
        self.assertGreater(drives[-1], p1db_in + 1.0)
        self.assertTrue(np.allclose(np.diff(drives), 0.5))

    def test_fine_window_stops_at_the_top_drive(self):
        model = ModeModel("lp", gain=0.4, expansion=0.7, y_sat=2.3, smoothness=0.6, reference="peak")
        drives = [level for level, _ in bench.fine_levels(model)]
        self.assertLessEqual(max(drives), bench.TOP_DBM)

    def test_staircase_levels_and_length(self):
        bench.write_staircase(self.folder, 0, [(-21.0, 24), (3.0, 96)])
        text = (self.folder / "staircase.inc").read_text()
        self.assertIn(".param mode_level=0", text)
        self.assertIn(f"tstop={120 / bench.F0:.6e}", text)
        values = [float(line.split()[2]) for line in text.splitlines() if line.startswith("+")]
        # env is the open-circuit amplitude of the 100 ohm source
        self.assertAlmostEqual(values[-1], math.sqrt(8.0 * 100.0 * 1e-3 * 10.0 ** 0.3), delta=1e-5)
        self.assertAlmostEqual(values[0], math.sqrt(8.0 * 100.0 * 1e-3 * 10.0 ** -2.1), delta=1e-6)


class BadSweeps(Folder):
    def good(self):
        model = ModeModel("hp", gain=1.9, expansion=0.1, y_sat=3.9, smoothness=1.5, current=[6.0, 4.0])
        path = self.folder / "levels.txt"
        write_sweep(path, model)
        return path

    def test_missing(self):
        with self.assertRaisesRegex(SweepError, "cannot read sweep"):
            read_levels(self.folder / "none.txt")

    def test_garbled_number(self):
        path = self.good()
        lines = path.read_text().splitlines()
        lines[4] = lines[4].replace(lines[4].split()[4], "1.2.3", 1)
        path.write_text("\n".join(lines) + "\n")
        with self.assertRaisesRegex(SweepError, "line 5: not a number"):
            read_levels(path)

    def test_truncated_row(self):
        path = self.good()
        lines = path.read_text().splitlines()
        lines[6] = " ".join(lines[6].split()[:-2])
        path.write_text("\n".join(lines) + "\n")
        with self.assertRaisesRegex(SweepError, "line 7: 10 fields where the header has 12"):
            read_levels(path)

    def test_missing_column(self):
        path = self.good()
        path.write_text(path.read_text().replace("phase_deg", "phase"))
        with self.assertRaisesRegex(SweepError, "no column phase_deg"):
            read_levels(path)

    def test_too_few_levels(self):
        path = self.good()
        path.write_text("\n".join(path.read_text().splitlines()[:5]) + "\n")
        with self.assertRaisesRegex(SweepError, "has 4 levels"):
            read_levels(path)

    def test_bench_outside_signoff(self):
        environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
        result = subprocess.run([sys.executable, str(ROOT / "model/bench.py")], env=environment,
                                capture_output=True, text=True)
        self.assertEqual(result.returncode, 1)
        self.assertIn("SIGNOFF_DIR is not set", result.stderr)


if __name__ == "__main__":
    unittest.main()
