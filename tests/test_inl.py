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
    for index, (cpin, rsens, window, seed, range_sel) in enumerate(jobs):
        current = (model_inl.extract.VSENSOR - model_inl.extract.VREFLO) / rsens
        count = bowed(current, peak)
        if index < 2 * model_inl.TRIM_WINDOWS:
            count += 0.5 if index % 2 else -0.5
        else:
            count += dither if index % 2 else -dither
        records.append({"cpin": cpin, "rsens": rsens, "window": window, "seed": seed, "range": range_sel,
                        "count": count})
    return records


def expected_inl(peak):
    shape = max(4.0 * (current - LOW) * (HIGH - current) / (HIGH - LOW) ** 2 for current in model_inl.CURRENTS)
    return abs(peak) * shape / (OFFSET + GAIN * HIGH) * 100.0


def jobs_for(cpin):
    return model_inl.jobs_for(cpin, model_inl.CURRENTS, 0)


def judge(records, cpin, workdir):
    return model_inl.judge(records, cpin, model_inl.CURRENTS, workdir)


class JobsTest(unittest.TestCase):
    def test_trim_ends_then_sweep(self):
        jobs = jobs_for(20e-12)
        trims = model_inl.TRIM_WINDOWS
        self.assertEqual(len(jobs), 2 * trims + len(model_inl.CURRENTS) * model_inl.PHASES)
        self.assertTrue(all(math.isclose(job[0], 20.15e-12, rel_tol=1e-12) for job in jobs))
        self.assertTrue(all(math.isclose(job[1], 1.45 / LOW, rel_tol=1e-12) for job in jobs[:trims]))
        self.assertTrue(all(math.isclose(job[1], 1.45 / HIGH, rel_tol=1e-12) for job in jobs[trims:2 * trims]))
        sweep = [job[1] for job in jobs[2 * trims::model_inl.PHASES]]
        self.assertEqual(sweep, sorted(sweep, reverse=True))
        self.assertEqual([job[3] for job in jobs], list(range(1, len(jobs) + 1)))
        self.assertTrue(all(job[4] == 0 for job in jobs))

    def test_range1_currents_are_a_quarter(self):
        print("  range 1 currents a quarter of range 0's, 2.5 nA to 1.25 uA")
        self.assertEqual(model_inl.currents_for(0), model_inl.CURRENTS)
        quarter = model_inl.currents_for(1)
        self.assertEqual(quarter, [current / 4 for current in model_inl.CURRENTS])
        self.assertTrue(math.isclose(quarter[0], 2.5e-9, rel_tol=1e-12))
        self.assertTrue(math.isclose(quarter[-1], 1.25e-6, rel_tol=1e-12))

    def test_range1_jobs(self):
        jobs = model_inl.jobs_for(10e-12, model_inl.currents_for(1), 1)
        range0 = jobs_for(10e-12)
        self.assertEqual(len(jobs), len(range0))
        self.assertTrue(all(job[4] == 1 for job in jobs))
        for job, reference in zip(jobs, range0):
            self.assertTrue(math.isclose(job[1], 4 * reference[1], rel_tol=1e-12))
        self.assertTrue(math.isclose(jobs[0][1], 1.45 / 2.5e-9, rel_tol=1e-12))


class JudgeTest(unittest.TestCase):
    def setUp(self):
        self.workdir = pathlib.Path(self.enterContext(tempfile.TemporaryDirectory()))

    def test_known_bow(self):
        records = records_for(jobs_for(20e-12), 6.0)
        worst, averaged = judge(records, 20e-12, self.workdir)
        self.assertAlmostEqual(worst / expected_inl(6.0), 1.0, places=9)
        self.assertAlmostEqual(averaged / expected_inl(6.0), 1.0, places=9)

        # check the table written for the datasheet
        lines = (self.workdir / "inl_20pf.csv").read_text().splitlines()
        self.assertEqual(lines[0], "current_a,count,trimmed_count,error_pct_fs")
        self.assertEqual(len(lines) - 1, len(model_inl.CURRENTS) * model_inl.PHASES)
        worst = max(abs(float(line.split(",")[3])) for line in lines[1:])
        self.assertAlmostEqual(worst, expected_inl(6.0), places=5)

    def test_negative_bow_gives_magnitude(self):
        records = records_for(jobs_for(20e-12), -6.0)
        worst, averaged = judge(records, 20e-12, self.workdir)
        self.assertAlmostEqual(worst / expected_inl(6.0), 1.0, places=9)
        self.assertAlmostEqual(averaged / expected_inl(6.0), 1.0, places=9)

    def test_phase_dither_leaves_the_average(self):
        # Two counts of dither, alternating over the eight phases of each current, average to zero.
        records = records_for(jobs_for(20e-12), 6.0, dither=2.0)
        worst, averaged = judge(records, 20e-12, self.workdir)
        full_scale = OFFSET + GAIN * HIGH
        self.assertGreater(worst, expected_inl(6.0) + 1.5 / full_scale * 100.0)
        self.assertAlmostEqual(averaged / expected_inl(6.0), 1.0, places=9)

    def test_swapped_trim_ends_fail(self):
        records = records_for(jobs_for(20e-12), 6.0)
        trims = model_inl.TRIM_WINDOWS
        records[:2 * trims] = records[trims:2 * trims] + records[:trims]
        with self.assertRaises(inl.InlError):
            judge(records, 20e-12, self.workdir)


class WorstCapacitanceTest(unittest.TestCase):
    def run_main(self, peaks, failure=None, environment=None):
        """Run main with stand-ins for extraction and Icarus, one bow peak per pin capacitance.
        Counts follow the range 0 line at four times the current in range 1."""
        workdir = self.enterContext(tempfile.TemporaryDirectory())
        self.jobs = []

        def run(params_path, jobs, directory, name, trace=None):
            if failure:
                raise failure
            self.jobs.extend(jobs)
            if trace:
                return [{"cpin": cpin, "rsens": rsens, "window": window, "seed": seed, "range": range_sel, "count": 0}
                        for cpin, rsens, window, seed, range_sel in jobs]
            scaled = [(cpin, rsens / (1 + 3 * range_sel), window, seed, range_sel)
                      for cpin, rsens, window, seed, range_sel in jobs]
            records = records_for(scaled, peaks[name])
            for record, job in zip(records, jobs):
                record["rsens"] = job[1]
            return records

        output, errors = io.StringIO(), io.StringIO()
        with mock.patch.dict(model_inl.extract.os.environ, environment or {}), \
                mock.patch.object(model_inl.extract, "corner_environment", return_value=(workdir, "h", "n")), \
                mock.patch.object(model_inl.extract, "extract", return_value={"range_sel": 0}) as extraction, \
                mock.patch.object(model_inl.extract, "write_parameters"), \
                mock.patch.object(model_inl.extract, "print_figures"), \
                mock.patch.object(model_inl.loop, "run", side_effect=run), \
                contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
            code = model_inl.main()
        self.extraction = extraction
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

    def test_range1(self):
        print("  range 1 taken from SIGNOFF_RANGE")
        peaks = {"inl_10pf": 3.0, "inl_20pf": -6.0, "inl_40pf": 4.0}
        code, output, _ = self.run_main(peaks, environment={"SIGNOFF_RANGE": "1.0"})
        self.assertEqual(code, 0)
        self.assertIn(f"inl_pct = {expected_inl(6.0):.4f}\n", output)
        self.assertEqual(self.extraction.call_args.args[3], 1)
        self.assertTrue(all(job[4] == 1 for job in self.jobs))
        self.assertTrue(math.isclose(min(job[1] for job in self.jobs), 1.45 / 1.25e-6, rel_tol=1e-9))

    def test_bad_range_exits_nonzero(self):
        print("  ranges 2 and x refused before extraction")
        for text in ("2", "x"):
            with self.subTest(text=text):
                code, _, errors = self.run_main({}, environment={"SIGNOFF_RANGE": text})
                self.assertEqual(code, 1)
                self.assertIn("range", errors)
                self.extraction.assert_not_called()

    def test_model_failure_exits_nonzero(self):
        code, _, errors = self.run_main({}, model_inl.loop.ModelError("inl_10pf: vvp failed"))
        self.assertEqual(code, 1)
        self.assertIn("vvp failed", errors)


if __name__ == "__main__":
    unittest.main(verbosity=2)
