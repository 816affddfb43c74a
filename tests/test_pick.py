# Worst-case pick and decision check tests
import contextlib
import io
import os
import pathlib
import shutil
import subprocess
import sys
import tempfile
import unittest
from unittest import mock

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "pick.py"
sys.path.insert(0, str(ROOT / "benches"))

import pick

# Latching edges of the synthetic waveform, 1 ns after each ph ramp starts
EDGES = [k * 250e-9 + 1e-9 for k in range(1, 8)]


class Folder:
    """A run folder holding a case log as run.log and any waveform files."""

    def __init__(self, log=None, **files):
        self.directory = tempfile.TemporaryDirectory()
        self.path = pathlib.Path(self.directory.name)
        if log:
            shutil.copy(CASES / log, self.path / "run.log")
        for name, case in files.items():
            shutil.copy(CASES / case, self.path / name)

    def run(self, *arguments):
        """Run main() in this folder and return (exit code, standard output, standard error)."""
        output, errors = io.StringIO(), io.StringIO()
        with mock.patch.dict(os.environ, {"SIGNOFF_DIR": str(self.path)}), \
                contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
            code = pick.main(list(arguments))
        return code, output.getvalue(), errors.getvalue()

    def close(self):
        self.directory.cleanup()


class FolderTest(unittest.TestCase):
    def folder(self, log=None, **files):
        folder = Folder(log, **files)
        self.addCleanup(folder.close)
        return folder

    def figures(self, output):
        """Return {name: text} of the figure lines that signoff reads."""
        found = {}
        for line in output.splitlines():
            match = pick.LINE.match(line)
            if match:
                self.assertNotIn(match[1], found, f"{match[1]} printed twice")
                found[match[1]] = match[2].strip()
        return found

    def assertPicks(self, log, arguments, expected):
        print(f"  {log}: {' '.join(arguments)}")
        code, output, errors = self.folder(log).run(*arguments)
        self.assertEqual((code, errors), (0, ""))
        self.assertEqual(self.figures(output), expected)

    def assertFails(self, folder, arguments, message):
        code, output, errors = folder.run(*arguments)
        print(f"  refused: {errors.strip()}")
        self.assertEqual(code, 1)
        self.assertIn(message, errors)
        self.assertEqual(self.figures(output), {})


class MaxTest(FolderTest):
    def test_integ_gm_low_larger(self):
        self.assertPicks("pick_integ_gm.log", ["max", "gm_lin_pct", "dev_low_pct", "dev_high_pct"], {"gm_lin_pct": "9.83641"})
        self.assertPicks("pick_integ_gm.log", ["max", "gm_lin_pct", "dev_high_pct", "dev_low_pct"], {"gm_lin_pct": "9.83641"})

    def test_integ_gm_high_larger(self):
        self.assertPicks("pick_integ_gm_high.log", ["max", "gm_lin_pct", "dev_low_pct", "dev_high_pct"], {"gm_lin_pct": "20.0984"})
        self.assertPicks("pick_integ_gm_high.log", ["max", "gm_lin_pct", "dev_high_pct", "dev_low_pct"], {"gm_lin_pct": "20.0984"})

    def test_wake_first_case_worse(self):
        self.assertPicks("pick_wake.log", ["max", "t_valid_us", "t_valid_us_5", "t_valid_us_4"], {"t_valid_us": "30.5035"})
        self.assertPicks("pick_wake.log", ["max", "first_dn", "first_dn_4", "first_dn_5"], {"first_dn": "3.33333"})

    def test_wake_second_case_worse(self):
        self.assertPicks("pick_wake_swapped.log", ["max", "t_valid_us", "t_valid_us_5", "t_valid_us_4"], {"t_valid_us": "30.5035"})
        self.assertPicks("pick_wake_swapped.log", ["max", "first_dn", "first_dn_4", "first_dn_5"], {"first_dn": "6.33333"})

    def test_signed_values(self):
        self.assertEqual(pick.pick("max", [(-3.0, "-3"), (-0.5, "-0.5"), (-2.0, "-2")]), "-0.5")
        self.assertEqual(pick.pick("max", [(2.0, "2"), (-4.0, "-4")]), "2")


class MinTest(FolderTest):
    PHASE_1 = ["pm1_10p_deg", "pm1_20p_deg", "pm1_40p_deg"]
    PHASE_2 = ["pm2_10p_deg", "pm2_20p_deg", "pm2_40p_deg"]

    def test_buffer_phase_margins(self):
        self.assertPicks("pick_buffer_ac.log", ["min", "pm1_deg", *self.PHASE_1], {"pm1_deg": "61.2000"})
        self.assertPicks("pick_buffer_ac.log", ["min", "pm2_deg", *self.PHASE_2], {"pm2_deg": "58.4000"})

    def test_buffer_worst_in_both_orders(self):
        self.assertPicks("pick_buffer_ac.log", ["min", "pm_deg", *self.PHASE_1, *self.PHASE_2], {"pm_deg": "58.4000"})
        self.assertPicks("pick_buffer_ac.log", ["min", "pm_deg", *self.PHASE_2[::-1], *self.PHASE_1[::-1]],
                         {"pm_deg": "58.4000"})

    def test_v2i_start_later_of_two(self):
        self.assertPicks("pick_v2i_start.log", ["max", "t_start_us", "t_enable_us", "t_ramp_us"], {"t_start_us": "1.4029"})
        self.assertPicks("pick_v2i_start.log", ["max", "t_start_us", "t_ramp_us", "t_enable_us"], {"t_start_us": "1.4029"})

    def test_signed_values(self):
        self.assertEqual(pick.pick("min", [(-3.0, "-3"), (-0.5, "-0.5"), (-2.0, "-2")]), "-3")
        self.assertEqual(pick.pick("min", [(2.0, "2"), (-4.0, "-4")]), "-4")

    def test_missing_phase_fails(self):
        self.assertFails(self.folder("pick_buffer_ac.log"), ["min", "pm_deg", "pm1_10p_deg", "pm3_10p_deg"], "pm3_10p_deg")


class MaxAbsTest(FolderTest):
    def test_rz_charge_negative_largest(self):
        # q3_fc is the largest signed value and q1_fc and q4_fc, decided 1, are far larger.
        arguments = ["q_fc", "q2_fc", "q3_fc", "q5_fc"]
        self.assertPicks("pick_rz_charge.log", ["maxabs", *arguments], {"q_fc": "0.00485243"})
        self.assertPicks("pick_rz_charge.log", ["maxabs", "q_fc", *reversed(arguments[1:])], {"q_fc": "0.00485243"})

    def test_rz_charge_positive_largest(self):
        arguments = ["q_fc", "q2_fc", "q3_fc", "q5_fc"]
        self.assertPicks("pick_rz_charge_positive.log", ["maxabs", *arguments], {"q_fc": "0.124"})
        self.assertPicks("pick_rz_charge_positive.log", ["maxabs", "q_fc", *reversed(arguments[1:])], {"q_fc": "0.124"})

    def test_sign_dropped(self):
        self.assertEqual(pick.pick("maxabs", [(0.5, "0.5"), (-0.75, "-0.75")]), "0.75")
        self.assertEqual(pick.pick("maxabs", [(-0.75, "-0.75"), (0.5, "0.5")]), "0.75")
        self.assertEqual(pick.pick("maxabs", [(0.75, "+0.75"), (-0.5, "-0.5")]), "0.75")


class RefusedCandidateTest(FolderTest):
    ARGUMENTS = ["max", "gm_lin_pct", "dev_low_pct", "dev_high_pct"]

    def test_missing(self):
        self.assertFails(self.folder("pick_missing.log"), self.ARGUMENTS, "dev_high_pct not printed")

    def test_duplicated(self):
        self.assertFails(self.folder("pick_duplicated.log"), self.ARGUMENTS, "dev_high_pct is printed more than once")

    def test_garbled(self):
        self.assertFails(self.folder("pick_garbled.log"), self.ARGUMENTS, "dev_high_pct is not a number: '9.7730.1'")

    def test_not_finite(self):
        self.assertFails(self.folder("pick_not_finite.log"), self.ARGUMENTS, "dev_high_pct is not finite: nan")

    def test_figure_already_printed(self):
        self.assertFails(self.folder("pick_already_printed.log"), self.ARGUMENTS, "run.log already prints gm_lin_pct")

    def test_missing_log(self):
        self.assertFails(self.folder(), self.ARGUMENTS, "run.log is missing")

    def test_name_given_twice(self):
        folder = self.folder("pick_integ_gm.log")
        self.assertFails(folder, ["max", "gm_lin_pct", "dev_low_pct", "dev_low_pct"], "given twice")
        self.assertFails(folder, ["max", "dev_low_pct", "dev_low_pct", "dev_high_pct"], "given twice")

    def test_numbers(self):
        for text in ("1e999", "-inf", "-nan", "Infinity"):
            with self.subTest(text=text), self.assertRaisesRegex(pick.PickError, "not finite"):
                pick.number(text, "x")
        for text in ("", "failed", "1_0", "0x10", "9.8 %", "1.2.3"):
            with self.subTest(text=text), self.assertRaisesRegex(pick.PickError, "not a number"):
                pick.number(text, "x")
        self.assertEqual(pick.number(" 3.45679E-05 ", "x"), 3.45679e-05)


class DecisionTest(FolderTest):
    def check(self, case, edges, after=100e-9):
        print(f"  {case}: {edges} edges after {after:g} s")
        return pick.check_decisions(pick.read_waveform(CASES / case), edges, after)

    def test_known_counts(self):
        # The decisions at exactly +1 mV and -1 mV (periods 3 and 4) are not checked, those at 1.01 mV are.
        checked, wrong = self.check("pick_decisions.txt", 7)
        self.assertEqual(checked, 5)
        self.assertEqual(len(wrong), 3)
        for (edge, dv, preamp), expected in zip(wrong, [(EDGES[1], -5e-3), (EDGES[4], 1.01e-3), (EDGES[6], -1.01e-3)]):
            self.assertAlmostEqual(edge, expected[0], delta=1e-15)
            self.assertEqual(dv, expected[1])
            self.assertAlmostEqual(preamp, 20 * expected[1], delta=1e-12)

    def test_first_edges_only(self):
        checked, wrong = self.check("pick_decisions.txt", 4)
        self.assertEqual((checked, len(wrong)), (2, 1))
        self.assertAlmostEqual(wrong[0][0], EDGES[1], delta=1e-15)

    def test_start_counts(self):
        # The correct decision at the edge of 1 ns is checked only from a start before it.
        checked, wrong = self.check("pick_decisions.txt", 7, after=0.0)
        self.assertEqual((checked, len(wrong)), (5, 2))

    def test_edge_swapped(self):
        # ph falls at 1250 ns and rises mid-period at 1376 ns, where no decision is checked.
        checked, wrong = self.check("pick_decisions_swapped.txt", 6)
        self.assertEqual((checked, len(wrong)), (3, 2))
        self.assertAlmostEqual(wrong[1][0], EDGES[6], delta=1e-15)
        edges = pick.rising_edges(*(pick.read_waveform(CASES / "pick_decisions_swapped.txt")[name] for name in ("time", "ph")), 100e-9, 6)
        self.assertAlmostEqual(edges[4], 1376e-9, delta=1e-15)

    def test_interpolation(self):
        columns = pick.read_waveform(CASES / "pick_decisions.txt")
        time = columns["time"]
        self.assertAlmostEqual(pick.value_at(time, columns["ph"], 0.5e-9), 0.45, delta=1e-12)
        self.assertAlmostEqual(pick.value_at(time, columns["dv_cmp"], 229.4e-9), 2e-3, delta=1e-12)
        self.assertEqual(pick.value_at(time, columns["take"], 75e-9), 1.8)
        self.assertEqual(pick.value_at(time, columns["take"], 0.0), 0.0)
        with self.assertRaisesRegex(pick.PickError, "does not cover -1e-09 s"):
            pick.value_at(time, columns["take"], -1e-9)

        # ph crosses 0.9 V at 2 ns, halfway up a ramp from 0.3 V at 1 ns to 1.5 V at 3 ns.
        edges = pick.rising_edges([0.0, 1e-9, 3e-9, 4e-9], [0.0, 0.3, 1.5, 1.8], 0.0, 1)
        self.assertAlmostEqual(edges[0], 2e-9, delta=1e-18)

    def test_main_prints_counts(self):
        folder = self.folder("pick_integ_gm.log", **{"decisions.txt": "pick_decisions.txt"})
        code, output, errors = folder.run("decisions", "decisions.txt", "--edges", "7", "--after", "100e-9")
        self.assertEqual((code, errors), (0, ""))
        self.assertEqual(self.figures(output), {"decisions_checked": "5", "decision_errors": "3"})
        self.assertEqual(output.count("disagrees with vint - vrefhi"), 3)

    def test_missing_file(self):
        folder = self.folder("pick_integ_gm.log")
        self.assertFails(folder, ["decisions", "decisions.txt", "--edges", "7", "--after", "100e-9"], "decisions.txt is missing")

    def test_too_few_edges(self):
        folder = self.folder("pick_integ_gm.log", **{"decisions.txt": "pick_decisions.txt"})
        self.assertFails(folder, ["decisions", "decisions.txt", "--edges", "8", "--after", "100e-9"], "ph rises 7 times after 1e-07 s, not 8")
        folder = self.folder("pick_integ_gm.log", **{"decisions.txt": "pick_decisions_swapped.txt"})
        self.assertFails(folder, ["decisions", "decisions.txt", "--edges", "7", "--after", "100e-9"], "ph rises 6 times")

    def test_short_file(self):
        folder = self.folder("pick_integ_gm.log", **{"decisions.txt": "pick_decisions_short.txt"})
        self.assertFails(folder, ["decisions", "decisions.txt", "--edges", "7", "--after", "100e-9"], "the waveform does not cover 1.851e-06 s")

    def test_garbled_files(self):
        lines = (CASES / "pick_decisions.txt").read_text().splitlines()
        variants = {
            "empty": ("", "is empty"),
            "header only": (lines[0], "fewer than two points"),
            "column missing": ("\n".join([lines[0].replace("take", "tak"), *lines[1:]]), "0 columns named take"),
            "field missing": ("\n".join([*lines[:5], lines[5].rsplit(None, 1)[0], *lines[6:]]), "line 6 has 4 fields"),
            "not a number": ("\n".join([*lines[:5], lines[5].replace("e-", "x-", 1), *lines[6:]]), "not a number"),
            "time reversed": ("\n".join([*lines[:5], lines[6], lines[5], *lines[7:]]), "time does not increase on line 7"),
        }
        for name, (text, message) in variants.items():
            with self.subTest(name), tempfile.TemporaryDirectory() as directory:
                path = pathlib.Path(directory) / "decisions.txt"
                path.write_text(text)
                with self.assertRaisesRegex(pick.PickError, message):
                    pick.read_waveform(path)

    def test_counts_already_printed(self):
        folder = self.folder(**{"decisions.txt": "pick_decisions.txt"})
        (folder.path / "run.log").write_text("n5 = 198\ndecision_errors = 0\n")
        self.assertFails(folder, ["decisions", "decisions.txt", "--edges", "7", "--after", "100e-9"], "already prints decision_errors")


class CommandTest(unittest.TestCase):
    def test_script_exit_codes(self):
        with tempfile.TemporaryDirectory() as directory:
            shutil.copy(CASES / "pick_integ_gm.log", pathlib.Path(directory) / "run.log")
            environment = os.environ | {"SIGNOFF_DIR": directory}
            arguments = [sys.executable, str(SCRIPT), "max", "gm_lin_pct", "dev_low_pct", "dev_high_pct"]
            print("  running benches/pick.py")
            done = subprocess.run(arguments, env=environment, capture_output=True, text=True, cwd=ROOT)
            self.assertEqual(done.returncode, 0, done.stderr)
            self.assertIn("\ngm_lin_pct = 9.83641\n", done.stdout)

            done = subprocess.run(arguments[:-1] + ["dev_mid_pct"], env=environment, capture_output=True, text=True, cwd=ROOT)
            self.assertEqual(done.returncode, 1)
            self.assertIn("dev_mid_pct not printed", done.stderr)

            environment.pop("SIGNOFF_DIR")
            done = subprocess.run(arguments, env=environment, capture_output=True, text=True, cwd=ROOT)
            self.assertEqual(done.returncode, 1)
            self.assertIn("SIGNOFF_DIR is not set", done.stderr)


if __name__ == "__main__":
    unittest.main()
