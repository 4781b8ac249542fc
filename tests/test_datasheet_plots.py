import contextlib
import importlib.util
import io
import os
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases", "datasheet")
BUDGET = os.path.join(HERE, "cases", "budget_tt16.json")
LIMIT_BYTES = 150 * 1024

specification = importlib.util.spec_from_file_location("plots", os.path.join(ROOT, "datasheet", "plots.py"))
plots = importlib.util.module_from_spec(specification)
specification.loader.exec_module(plots)


def case(name):
    return os.path.join(CASES, name)


def run_quietly(arguments):
    errors = io.StringIO()
    with contextlib.redirect_stderr(errors):
        status = plots.main(arguments)
    return status, errors.getvalue()


class Readers(unittest.TestCase):
    def test_curves_known(self):
        bands, fine = plots.read_curves(case("curves.txt"))
        self.assertEqual(fine, 2)
        self.assertEqual(len(bands), 16)
        # Band 2 holds its three band points and the three fine ones, in vctrl order
        self.assertEqual(len(bands[2]), 6)
        self.assertAlmostEqual(bands[15][0][1], 1.5, places=6)
        self.assertAlmostEqual(bands[0][2][1], 11.0, places=6)

    def test_curves_garbled(self):
        with self.assertRaisesRegex(plots.PlotError, "'fast' is not a number"):
            plots.read_curves(case("curves_garbled.txt"))

    def test_curves_band_missing(self):
        with self.assertRaisesRegex(plots.PlotError, "not all 16"):
            plots.read_curves(case("curves_short.txt"))

    def test_curves_missing_file(self):
        with self.assertRaisesRegex(plots.PlotError, "cannot read"):
            plots.read_curves(case("no_such_curves.txt"))

    def test_trajectory_known(self):
        data = plots.read_trajectory(case("trajectory.txt"))
        self.assertEqual(list(data["loop_error_ps"]), [30.0, 20.0, 10.0, 3.0])
        self.assertEqual(list(data["model_error_ps"]), [27.0, 18.0, 9.0, 0.0])
        self.assertAlmostEqual(data["time_ns"][3], 7.5)

    def test_trajectory_cut(self):
        with self.assertRaisesRegex(plots.PlotError, "expected 6 fields"):
            plots.read_trajectory(case("trajectory_cut.txt"))

    def test_trajectory_header(self):
        with self.assertRaisesRegex(plots.PlotError, "header"):
            plots.read_trajectory(case("curves.txt"))

    def test_closing_known(self):
        data = plots.read_closing(case("closing.txt"))
        self.assertEqual(list(data["error_ps"]), [-2350.0, -2100.0, -900.0, 2.0])
        self.assertAlmostEqual(data["dump_v"][1], 0.3345)

    def test_closing_time_back(self):
        with self.assertRaisesRegex(plots.PlotError, "time does not rise"):
            plots.read_closing(case("closing_back.txt"))

    def test_closing_header(self):
        with self.assertRaisesRegex(plots.PlotError, "header"):
            plots.read_closing(case("trajectory.txt"))

    def test_figures_known(self):
        found = plots.read_figures(case("step.log"), ["static_phase_error_nominal_ps", "model_final_ps"])
        self.assertEqual(found, {"static_phase_error_nominal_ps": 3.0, "model_final_ps": 0.0})

    def test_figures_missing(self):
        with self.assertRaisesRegex(plots.PlotError, "prints no model_step_ps"):
            plots.read_figures(case("step.log"), ["model_step_ps"])


class Plots(unittest.TestCase):
    def check_png(self, path):
        with open(path, "rb") as handle:
            self.assertEqual(handle.read(8), b"\x89PNG\r\n\x1a\n")
        self.assertLess(os.path.getsize(path), LIMIT_BYTES)

    def test_tuning(self):
        with tempfile.TemporaryDirectory() as folder:
            out = os.path.join(folder, "tuning.png")
            status, errors = run_quietly(["tuning", "--out", out, "--title", "test"]
                                         + [f"{corner}={case('curves.txt')}" for corner in ("tt", "ss", "ff")])
            self.assertEqual(status, 0, errors)
            self.check_png(out)

    def test_tuning_corner_missing(self):
        with tempfile.TemporaryDirectory() as folder:
            out = os.path.join(folder, "tuning.png")
            status, errors = run_quietly(["tuning", "--out", out, "--title", "test", f"tt={case('curves.txt')}"])
            self.assertEqual(status, 1)
            self.assertIn("not for tt, ss, ff", errors)
            self.assertFalse(os.path.exists(out))

    def test_lock(self):
        with tempfile.TemporaryDirectory() as folder:
            out = os.path.join(folder, "lock.png")
            status, errors = run_quietly(["lock", "--input", case("trajectory.txt"), "--log", case("step.log"),
                                          "--out", out, "--title", "test"])
            self.assertEqual(status, 0, errors)
            self.check_png(out)

    def test_lock_log_missing(self):
        with tempfile.TemporaryDirectory() as folder:
            status, errors = run_quietly(["lock", "--input", case("trajectory.txt"), "--log", case("no_such.log"),
                                          "--out", os.path.join(folder, "lock.png"), "--title", "test"])
            self.assertEqual(status, 1)
            self.assertIn("cannot read", errors)

    def test_closing(self):
        with tempfile.TemporaryDirectory() as folder:
            out = os.path.join(folder, "closing.png")
            status, errors = run_quietly(["closing", "--input", case("closing.txt"), "--out", out, "--title", "test"])
            self.assertEqual(status, 0, errors)
            self.check_png(out)

    def test_closing_missing(self):
        with tempfile.TemporaryDirectory() as folder:
            out = os.path.join(folder, "closing.png")
            status, errors = run_quietly(["closing", "--input", case("no_such_closing.txt"), "--out", out,
                                          "--title", "test"])
            self.assertEqual(status, 1)
            self.assertIn("cannot read", errors)
            self.assertFalse(os.path.exists(out))

    def test_noise(self):
        with tempfile.TemporaryDirectory() as folder:
            out = os.path.join(folder, "noise.png")
            status, errors = run_quietly(["noise", "--input", BUDGET, "--out", out, "--title", "test"])
            self.assertEqual(status, 0, errors)
            self.check_png(out)

    def test_noise_garbled(self):
        with tempfile.TemporaryDirectory() as folder:
            status, errors = run_quietly(["noise", "--input", os.path.join(HERE, "cases", "budget_nan.json"),
                                          "--out", os.path.join(folder, "noise.png"), "--title", "test"])
            self.assertEqual(status, 1)
            self.assertIn("budget_nan.json", errors)

    def test_layout(self):
        with tempfile.TemporaryDirectory() as folder:
            picture = os.path.join(folder, "eislock_ctrl_layout.png")
            # Flat rectangles, as a layout's cells and wires are
            rows, columns = plots.np.indices((300, 300))
            grid = ((rows // 23) * 3 + (columns // 41)) % 5 / 4.0
            plots.plt.imsave(picture, grid, cmap="viridis")
            out = os.path.join(folder, "layout.png")
            status, errors = run_quietly(["layout", "--input", picture, "--out", out, "--title", "test"])
            self.assertEqual(status, 0, errors)
            self.check_png(out)

    def test_layout_missing(self):
        with tempfile.TemporaryDirectory() as folder:
            status, errors = run_quietly(["layout", "--input", os.path.join(folder, "none.png"),
                                          "--out", os.path.join(folder, "layout.png"), "--title", "test"])
            self.assertEqual(status, 1)
            self.assertIn("cannot read the picture", errors)


if __name__ == "__main__":
    unittest.main()
