# Trim and linearity tests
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

import inl
import model_inl

# Count line of the synthetic converter, offset in counts and gain in counts per ampere
OFFSET = 2.0
GAIN = 8e8
LOW = model_inl.CURRENTS[0]
HIGH = model_inl.CURRENTS[-1]


def bowed(current, peak, low=LOW, high=HIGH):
    """Count on the line plus a parabola that is zero at both trim currents and peak at the middle."""
    return OFFSET + GAIN * current + peak * 4.0 * (current - low) * (high - current) / (high - low) ** 2


def rows_with_errors(errors):
    return [(1e-6 * (k + 1), 0, 0.0, error) for k, error in enumerate(errors)]


class LogCurrentsTest(unittest.TestCase):
    def test_ends_and_ratio(self):
        currents = inl.log_currents(10e-9, 5e-6, 30)
        self.assertEqual(len(currents), 30)
        self.assertAlmostEqual(currents[0] / 10e-9, 1.0, places=12)
        self.assertAlmostEqual(currents[-1] / 5e-6, 1.0, places=12)
        step = 500.0 ** (1.0 / 29.0)
        for lower, upper in zip(currents, currents[1:]):
            self.assertAlmostEqual(upper / lower, step, places=12)

    def test_bad_range_fails(self):
        for arguments in ((5e-6, 10e-9, 30), (0.0, 5e-6, 30), (-1e-9, 5e-6, 30), (10e-9, 5e-6, 1)):
            with self.subTest(arguments=arguments), self.assertRaises(inl.InlError):
                inl.log_currents(*arguments)


class TrimTest(unittest.TestCase):
    def test_line_through_averages(self):
        offset, gain = inl.trim([9.0, 11.5, 10.5, 9.0], [4001.0, 4003.0], 10e-9, 5e-6)
        self.assertAlmostEqual(gain / 8e8, 1.0, places=12)
        self.assertAlmostEqual(offset, 2.0, places=9)

    def test_swapped_ends_fail(self):
        with self.assertRaises(inl.InlError):
            inl.trim([4001.0, 4003.0], [9.0, 11.0], 10e-9, 5e-6)

    def test_empty_end_fails(self):
        with self.assertRaises(inl.InlError):
            inl.trim([], [4002.0], 10e-9, 5e-6)
        with self.assertRaises(inl.InlError):
            inl.trim([10.0], [], 10e-9, 5e-6)


class InlTableTest(unittest.TestCase):
    CURRENTS = (10e-9, 1e-6, 2.505e-6, 4e-6, 5e-6)

    def table(self, peak):
        windows = [(current, bowed(current, peak, 10e-9, 5e-6)) for current in self.CURRENTS]
        return inl.inl_table(windows, OFFSET, GAIN, 5e-6)

    def test_known_bow(self):
        rows = self.table(4.0)
        self.assertAlmostEqual(rows[0][3], 0.0, places=9)
        self.assertAlmostEqual(rows[-1][3], 0.0, places=9)
        self.assertAlmostEqual(rows[2][2], OFFSET + GAIN * 2.505e-6, places=6)
        self.assertAlmostEqual(rows[2][3], 4.0 / 4002.0 * 100.0, places=9)
        self.assertEqual(inl.worst(rows)[0], 2.505e-6)

    def test_negated_bow(self):
        row = inl.worst(self.table(-4.0))
        self.assertEqual(row[0], 2.505e-6)
        self.assertAlmostEqual(row[3], -4.0 / 4002.0 * 100.0, places=9)

    def test_full_scale_not_positive_fails(self):
        with self.assertRaises(inl.InlError):
            inl.inl_table([(1e-6, 100)], -5000.0, GAIN, 5e-6)


class WorstTest(unittest.TestCase):
    def test_negative_largest_in_both_orders(self):
        for errors in ([0.1, -0.3, 0.25], [0.25, -0.3, 0.1], [-0.3, 0.25], [0.25, -0.3]):
            with self.subTest(errors=errors):
                self.assertEqual(inl.worst(rows_with_errors(errors))[3], -0.3)

    def test_positive_largest_in_both_orders(self):
        for errors in ([0.3, -0.25], [-0.25, 0.3]):
            with self.subTest(errors=errors):
                self.assertEqual(inl.worst(rows_with_errors(errors))[3], 0.3)

    def test_empty_fails(self):
        with self.assertRaises(inl.InlError):
            inl.worst([])


class PhaseMeansTest(unittest.TestCase):
    def test_known_means_in_first_order(self):
        windows = [(2e-6, 10), (1e-6, 4), (2e-6, 14), (1e-6, 6)]
        self.assertEqual(inl.phase_means(windows), [(2e-6, 12.0), (1e-6, 5.0)])

    def test_unequal_groups_fail(self):
        with self.assertRaisesRegex(inl.InlError, "unequal"):
            inl.phase_means([(1e-6, 4), (1e-6, 6), (2e-6, 10)])

    def test_empty_fails(self):
        with self.assertRaises(inl.InlError):
            inl.phase_means([])


def records_for(jobs, peak, dither=0.0):
    """Model records whose counts follow the bowed line, dithered by half a count in the trim windows
    and by dither counts, alternating in sign, in the sweep windows."""
    records = []
    for index, (cpin, rsens, window, seed) in enumerate(jobs):
        current = (model_inl.extract.VSENSOR - model_inl.extract.VREFLO) / rsens
        count = bowed(current, peak)
        if index < 2 * model_inl.TRIM_WINDOWS:
            count += 0.5 if index % 2 else -0.5
        else:
            count += dither if index % 2 else -dither
        records.append({"cpin": cpin, "rsens": rsens, "window": window, "seed": seed, "count": count})
    return records


def expected_inl(peak):
    shape = max(4.0 * (current - LOW) * (HIGH - current) / (HIGH - LOW) ** 2 for current in model_inl.CURRENTS)
    return abs(peak) * shape / (OFFSET + GAIN * HIGH) * 100.0


class JobsTest(unittest.TestCase):
    def test_trim_ends_then_sweep(self):
        jobs = model_inl.jobs_for(20e-12)
        trims = model_inl.TRIM_WINDOWS
        self.assertEqual(len(jobs), 2 * trims + len(model_inl.CURRENTS) * model_inl.PHASES)
        self.assertTrue(all(math.isclose(job[0], 20.15e-12, rel_tol=1e-12) for job in jobs))
        self.assertTrue(all(math.isclose(job[1], 1.45 / LOW, rel_tol=1e-12) for job in jobs[:trims]))
        self.assertTrue(all(math.isclose(job[1], 1.45 / HIGH, rel_tol=1e-12) for job in jobs[trims:2 * trims]))
        sweep = [job[1] for job in jobs[2 * trims::model_inl.PHASES]]
        self.assertEqual(sweep, sorted(sweep, reverse=True))
        self.assertEqual([job[3] for job in jobs], list(range(1, len(jobs) + 1)))


class JudgeTest(unittest.TestCase):
    def setUp(self):
        self.workdir = pathlib.Path(self.enterContext(tempfile.TemporaryDirectory()))

    def test_known_bow(self):
        records = records_for(model_inl.jobs_for(20e-12), 6.0)
        worst, averaged = model_inl.judge(records, 20e-12, self.workdir)
        self.assertAlmostEqual(worst / expected_inl(6.0), 1.0, places=9)
        self.assertAlmostEqual(averaged / expected_inl(6.0), 1.0, places=9)

        # check the table written for the datasheet
        lines = (self.workdir / "inl_20pf.csv").read_text().splitlines()
        self.assertEqual(lines[0], "current_a,count,trimmed_count,error_pct_fs")
        self.assertEqual(len(lines) - 1, len(model_inl.CURRENTS) * model_inl.PHASES)
        worst = max(abs(float(line.split(",")[3])) for line in lines[1:])
        self.assertAlmostEqual(worst, expected_inl(6.0), places=5)

    def test_negative_bow_gives_magnitude(self):
        records = records_for(model_inl.jobs_for(20e-12), -6.0)
        worst, averaged = model_inl.judge(records, 20e-12, self.workdir)
        self.assertAlmostEqual(worst / expected_inl(6.0), 1.0, places=9)
        self.assertAlmostEqual(averaged / expected_inl(6.0), 1.0, places=9)

    def test_phase_dither_leaves_the_average(self):
        # Two counts of dither, alternating over the eight phases of each current, average to zero.
        records = records_for(model_inl.jobs_for(20e-12), 6.0, dither=2.0)
        worst, averaged = model_inl.judge(records, 20e-12, self.workdir)
        full_scale = OFFSET + GAIN * HIGH
        self.assertGreater(worst, expected_inl(6.0) + 1.5 / full_scale * 100.0)
        self.assertAlmostEqual(averaged / expected_inl(6.0), 1.0, places=9)

    def test_swapped_trim_ends_fail(self):
        records = records_for(model_inl.jobs_for(20e-12), 6.0)
        trims = model_inl.TRIM_WINDOWS
        records[:2 * trims] = records[trims:2 * trims] + records[:trims]
        with self.assertRaises(inl.InlError):
            model_inl.judge(records, 20e-12, self.workdir)


class WorstCapacitanceTest(unittest.TestCase):
    def run_main(self, peaks, failure=None):
        """Run main with stand-ins for extraction and Icarus, one bow peak per pin capacitance."""
        workdir = self.enterContext(tempfile.TemporaryDirectory())

        def run(params_path, jobs, directory, name, trace=None):
            if failure:
                raise failure
            if trace:
                return [{"cpin": cpin, "rsens": rsens, "window": window, "seed": seed, "count": 0}
                        for cpin, rsens, window, seed in jobs]
            return records_for(jobs, peaks[name])

        output, errors = io.StringIO(), io.StringIO()
        with mock.patch.object(model_inl.extract, "corner_environment", return_value=(workdir, "h", "n")), \
                mock.patch.object(model_inl.extract, "extract", return_value={}), \
                mock.patch.object(model_inl.extract, "write_parameters"), \
                mock.patch.object(model_inl.extract, "print_figures"), \
                mock.patch.object(model_inl.loop, "run", side_effect=run), \
                contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
            code = model_inl.main()
        return code, output.getvalue(), errors.getvalue()

    def test_worst_in_every_order(self):
        for values in ((-6.0, 4.0, 3.0), (3.0, 4.0, -6.0), (4.0, -6.0, 3.0)):
            peaks = dict(zip(("inl_10pf", "inl_20pf", "inl_40pf"), values))
            with self.subTest(peaks=peaks):
                code, output, _ = self.run_main(peaks)
                self.assertEqual(code, 0)
                self.assertIn(f"inl_pct = {expected_inl(6.0):.4f}\n", output)
                self.assertIn(f"inl_avg_pct = {expected_inl(6.0):.4f}\n", output)
                self.assertIn(f"inl_20pf_pct = {expected_inl(values[1]):.4f}\n", output)

    def test_model_failure_exits_nonzero(self):
        code, _, errors = self.run_main({}, model_inl.loop.ModelError("inl_10pf: vvp failed"))
        self.assertEqual(code, 1)
        self.assertIn("vvp failed", errors)


if __name__ == "__main__":
    unittest.main(verbosity=2)
