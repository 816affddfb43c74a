# Design-review model run tests
import contextlib
import io
import math
import pathlib
import sys
import tempfile
import unittest
from unittest import mock

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import extract  # noqa: E402
import model_review  # noqa: E402


def sawtooth(low, high, periods, period=250e-9, start=0.0):
    """Edge samples of a pin that ramps from low to high and is drawn back at every edge."""
    samples = []
    for edge in range(periods):
        time = start + edge * period
        samples.append((time, high if edge else low))
        if edge:
            samples.append((time, low))
    return samples


class PinStatisticsTest(unittest.TestCase):
    def test_known_sawtooth(self):
        print("  sawtooth 0.30 to 0.40 V")
        average, swing = model_review.pin_statistics(sawtooth(0.30, 0.40, 40), 0.0)
        self.assertAlmostEqual(average, 0.35, places=9)
        self.assertAlmostEqual(swing, 0.10, places=9)

    def test_draw_every_other_edge(self):
        # A start value taken before the draw would give 0.375 V here.
        print("  ramp over two periods, drawn at every other edge")
        samples = []
        for edge in range(41):
            time = edge * 250e-9
            if edge % 2:
                samples.append((time, 0.35))
            else:
                samples.append((time, 0.40))
                samples.append((time, 0.30))
        average, swing = model_review.pin_statistics(samples, 0.0)
        self.assertAlmostEqual(average, 0.35, places=9)
        self.assertAlmostEqual(swing, 0.10, places=9)

    def test_samples_before_start_ignored(self):
        print("  early samples at 1.8 V ignored")
        samples = [(t * 250e-9, 1.8) for t in range(20)] + sawtooth(0.30, 0.40, 40, start=10e-6)
        average, swing = model_review.pin_statistics(samples, 10e-6)
        self.assertAlmostEqual(average, 0.35, places=9)
        self.assertAlmostEqual(swing, 0.10, places=9)

    def test_short_trace_fails(self):
        print("  short trace refused")
        with self.assertRaises(extract.ExtractionError):
            model_review.pin_statistics(sawtooth(0.30, 0.40, 10), 0.0)

    def test_garbled_trace_fails(self):
        print("  garbled trace refused")
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "trace.txt"
            path.write_text("1.0e-06 0.35 0.75\n1.25e-06 x 0.75\n")
            with self.assertRaises(extract.ExtractionError):
                model_review.read_trace(path)


class RangeTest(unittest.TestCase):
    def run_main(self, environment):
        """Run main with stand-ins for extraction and Icarus and return its exit status and jobs."""
        workdir = self.enterContext(tempfile.TemporaryDirectory())
        jobs_run = []

        def run(params_path, jobs, directory, name, trace=None):
            jobs_run.extend(jobs)
            if trace:
                lines = [f"{time:.9e} {value:.4f}" for time, value in sawtooth(0.30, 0.40, 200)]
                pathlib.Path(trace[1]).write_text("\n".join(lines) + "\n")
            return [{"cpin": job[0], "rsens": job[1], "window": job[2], "seed": job[3], "range": job[4],
                     "count": job[2]} for job in jobs]

        with mock.patch.dict(model_review.extract.os.environ, environment), \
                mock.patch.object(model_review.extract, "corner_environment", return_value=(workdir, "h", "n")), \
                mock.patch.object(model_review.extract, "extract", return_value={"range_sel": 0}) as extraction, \
                mock.patch.object(model_review.extract, "write_parameters"), \
                mock.patch.object(model_review.extract, "print_figures"), \
                mock.patch.object(model_review.loop, "run", side_effect=run), \
                contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
            code = model_review.main()
        return code, jobs_run, extraction

    def test_range1_currents_are_a_quarter(self):
        print("  range 1 review at a quarter of each current")
        code0, jobs0, _ = self.run_main({"SIGNOFF_RANGE": "0"})
        code1, jobs1, extraction = self.run_main({"SIGNOFF_RANGE": "1.0"})
        self.assertEqual((code0, code1), (0, 0))
        self.assertEqual(extraction.call_args.args[3], 1)
        self.assertEqual(len(jobs0), len(jobs1))
        self.assertTrue(all(job[4] == 0 for job in jobs0) and all(job[4] == 1 for job in jobs1))
        for job0, job1 in zip(jobs0, jobs1):
            self.assertTrue(math.isclose(job1[1], 4 * job0[1], rel_tol=1e-12))
        self.assertTrue(math.isclose(jobs1[0][1], 1.45 / 1.25e-6, rel_tol=1e-12))

    def test_bad_range_fails(self):
        print("  range x refused")
        code, jobs, extraction = self.run_main({"SIGNOFF_RANGE": "x"})
        self.assertEqual(code, 1)
        self.assertEqual(jobs, [])
        extraction.assert_not_called()


if __name__ == "__main__":
    unittest.main(verbosity=2)
