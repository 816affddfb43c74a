# Model run parsing tests
import contextlib
import io
import pathlib
import shutil
import subprocess
import sys
import tempfile
import unittest
from unittest import mock

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import loop

JOBS = [(20.15e-12, 145e6, 4000, 1, 0), (20.15e-12, 290e3, 4000, 2, 0), (20.15e-12, 1.16e6, 4000, 3, 1)]


class RunTest(unittest.TestCase):
    def setUp(self):
        self.workdir = pathlib.Path(self.enterContext(tempfile.TemporaryDirectory()))
        self.image = self.workdir / "insigma_run.vvp"
        self.image.write_text("")
        self.enterContext(mock.patch.object(loop, "IMAGE", self.image))
        self.output = (CASES / "model_run.log").read_text()

    def run_model(self, output, returncode=0, jobs=JOBS):
        """Run loop.run with a stand-in for vvp that prints output and exits with returncode."""
        done = subprocess.CompletedProcess([], returncode, stdout=output)
        with mock.patch.object(loop.subprocess, "run", return_value=done) as vvp, \
                contextlib.redirect_stdout(io.StringIO()):
            records = loop.run(self.workdir / "model_params.txt", jobs, self.workdir, "case")
        return records, vvp

    def test_records_parsed(self):
        records, vvp = self.run_model(self.output)
        self.assertEqual(len(records), 3)
        self.assertEqual(records[1], {"cpin": 20.15e-12, "rsens": 290e3, "window": 4000, "seed": 2, "range": 0,
                                      "count": 4002})
        self.assertEqual([record["count"] for record in records], [10, 4002, 4001])
        self.assertEqual([record["range"] for record in records], [0, 0, 1])

        # check the job file and the command that vvp was given
        jobs = (self.workdir / "case.jobs").read_text().splitlines()
        self.assertEqual(jobs[0], "2.015000e-11 1.450000e+08 4000 1 0")
        self.assertEqual(jobs[2], "2.015000e-11 1.160000e+06 4000 3 1")
        command = vvp.call_args.args[0]
        self.assertEqual(command[:3], ["vvp", "-n", str(self.image)])
        self.assertIn(f"+jobs={self.workdir / 'case.jobs'}", command)
        self.assertEqual((self.workdir / "case.log").read_text(), self.output)

    def test_other_range_fails(self):
        print("  job in range 2 refused before vvp runs")
        for range_sel in (2, -1, "1"):
            jobs = JOBS[:2] + [(20.15e-12, 1.16e6, 4000, 3, range_sel)]
            with self.subTest(range_sel=range_sel), mock.patch.object(loop.subprocess, "run") as vvp, \
                    self.assertRaisesRegex(loop.ModelError, "neither 0 nor 1"):
                loop.run(self.workdir / "model_params.txt", jobs, self.workdir, "case")
            vvp.assert_not_called()

    def test_record_without_range_fails(self):
        with self.assertRaisesRegex(loop.ModelError, "2 windows for 3 jobs"):
            self.run_model(self.output.replace(" range=1 ", " "))

    def test_missing_image_fails(self):
        with mock.patch.object(loop, "IMAGE", self.workdir / "missing.vvp"), \
                mock.patch.object(loop.subprocess, "run") as vvp:
            with self.assertRaisesRegex(loop.ModelError, "not built"):
                loop.run(self.workdir / "model_params.txt", JOBS, self.workdir, "case")
        vvp.assert_not_called()

    def test_window_line_missing_fails(self):
        lines = self.output.splitlines()
        with self.assertRaisesRegex(loop.ModelError, "2 windows for 3 jobs"):
            self.run_model("\n".join(lines[:1] + lines[2:]) + "\n")

    def test_garbled_count_fails(self):
        with self.assertRaisesRegex(loop.ModelError, "2 windows for 3 jobs"):
            self.run_model(self.output.replace("count=4002", "count=40O2"))

    def test_fatal_fails(self):
        with self.assertRaisesRegex(loop.ModelError, "vvp failed"):
            self.run_model(self.output + "FATAL: run: job 3 never finished its window\n")

    def test_exit_status_fails(self):
        with self.assertRaisesRegex(loop.ModelError, "vvp failed"):
            self.run_model(self.output, returncode=1)



@unittest.skipUnless(loop.IMAGE.exists() and shutil.which("vvp"), "the model is not built")
class RangeRunTest(unittest.TestCase):
    def test_each_job_in_its_range(self):
        # 4.0 uA in range 0 and 1.0 uA in range 1 draw a decision in 0.625 of the 256 cycles.
        print("  model at 4.0 uA in range 0, 1.0 uA in ranges 1 and 0")
        jobs = [(20.15e-12, 362.5e3, 256, 0, 0), (20.15e-12, 1.45e6, 256, 0, 1), (20.15e-12, 1.45e6, 256, 0, 0),
                (20.15e-12, 1.45e6, 256, 7, 1)]
        with tempfile.TemporaryDirectory() as folder, contextlib.redirect_stdout(io.StringIO()):
            records = loop.run(CASES / "model_params_ranges.txt", jobs, folder, "ranges")
        self.assertEqual([record["range"] for record in records], [0, 1, 0, 1])
        self.assertEqual([record["count"] for record in records[:3]], [160, 160, 40])
        self.assertLessEqual(abs(records[3]["count"] - 160), 1)


if __name__ == "__main__":
    unittest.main(verbosity=2)
