# Long-window comparison tests
import contextlib
import io
import math
import pathlib
import sys
import tempfile
import time
import unittest
from unittest import mock

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import inl_transistors

# Run of cases/inl_loop_5000na.log: 5 uA into 10 pF for 256 cycles
WINDOW = 256
COUNT = 198

# Stand-in for ngspice, called with what the 1.25 uA and the 5 uA runs do, the case log and the deck
FAKE_NGSPICE = """
import pathlib, sys, time
low, high, case, deck = sys.argv[1:]
action = high if "rsens=2.900000e+05" in pathlib.Path(deck).read_text() else low
if action == "hang":
    time.sleep(60)
if action == "fail":
    print("Error: timestep too small")
    sys.exit(1)
print(pathlib.Path(case).read_text())
"""


def case_log():
    return (CASES / "inl_loop_5000na.log").read_text()


class CountTest(unittest.TestCase):
    def test_count_read(self):
        self.assertEqual(inl_transistors.count_from_log(case_log(), WINDOW, "case"), COUNT)

    def test_full_window_count_read(self):
        # a 1 ms window ends 1000 us later than the 256-cycle one
        log = case_log().replace("7.900320e-05", "1.015003e-03").replace("7.900000e-05", "1.015000e-03")
        log = log.replace("1.980000e-01", "3.998000e+00")
        self.assertEqual(inl_transistors.count_from_log(log, 4000, "case"), 3998)

    def test_decode(self):
        cases = {0.0: 0, 0.001: 1, 0.198: 198, 3.125: 3125, 4.0: 4000, 65.535: 65535, 3.9999996: 4000}
        for volts, count in cases.items():
            with self.subTest(volts=volts):
                self.assertEqual(inl_transistors.decode_count(volts, "case"), count)

    def test_decode_between_counts_fails(self):
        for volts in (0.1985, 3.12545, -0.001, 65.536):
            with self.subTest(volts=volts), self.assertRaises(inl_transistors.LoopError):
                inl_transistors.decode_count(volts, "case")

    def test_missing_count_fails(self):
        log = "\n".join(line for line in case_log().splitlines() if not line.startswith("count_v"))
        with self.assertRaisesRegex(inl_transistors.LoopError, "no figure count_v"):
            inl_transistors.count_from_log(log, WINDOW, "case")

    def test_garbled_count_fails(self):
        for garbled in ("count_v             =  1.98O000e-01", "count_v             =  1.9.8e-01"):
            with self.subTest(garbled=garbled), self.assertRaises(inl_transistors.LoopError):
                log = case_log().replace("count_v             =  1.980000e-01", garbled)
                inl_transistors.count_from_log(log, WINDOW, "case")

    def test_count_moving_after_window_fails(self):
        log = case_log().replace("count_late_v        =  1.980000e-01", "count_late_v        =  1.990000e-01")
        with self.assertRaisesRegex(inl_transistors.LoopError, "moved from 198 to 199"):
            inl_transistors.count_from_log(log, WINDOW, "case")

    def test_second_window_fails(self):
        log = case_log().replace("7.900320e-05", "1.430032e-04")
        with self.assertRaisesRegex(inl_transistors.LoopError, "not at the end of the first window"):
            inl_transistors.count_from_log(log, WINDOW, "case")

    def test_other_window_fails(self):
        with self.assertRaisesRegex(inl_transistors.LoopError, "ends its window"):
            inl_transistors.count_from_log(case_log(), 4000, "case")

    def test_ready_low_fails(self):
        log = case_log().replace("ready_v             =  1.800000e+00", "ready_v             =  2.000000e-03")
        with self.assertRaisesRegex(inl_transistors.LoopError, "ready is"):
            inl_transistors.count_from_log(log, WINDOW, "case")

    def test_simulator_error_fails(self):
        for line in ("Error: measure  t_ready  when(WHEN) : out of interval",
                     " meas tran t_ready when v(ready)=0.9 rise=1 td=1u failed!",
                     "doAnalyses: TRAN:  Timestep too small; time = 4.1e-05"):
            with self.subTest(line=line), self.assertRaises(inl_transistors.LoopError):
                inl_transistors.count_from_log(case_log() + line + "\n", WINDOW, "case")


class TableTest(unittest.TestCase):
    CURRENTS = [10e-9, 1.25e-6, 2.5e-6, 5e-6]
    TRANSISTORS = {10e-9: 6, 1.25e-6: 781, 2.5e-6: 1560, 5e-6: 3125}
    MODEL = {10e-9: 7, 1.25e-6: 781, 2.5e-6: 1557, 5e-6: 3127}

    def test_differences(self):
        rows = inl_transistors.difference_table(self.CURRENTS, self.TRANSISTORS, self.MODEL)
        self.assertEqual([row[3] for row in rows], [1, 0, -3, 2])
        self.assertEqual(rows[2], (2.5e-6, 1560, 1557, -3))
        self.assertEqual(inl_transistors.worst(rows), (2.5e-6, 1560, 1557, -3))

    def test_percent_of_full_scale(self):
        # 3 counts of the 3125-count full scale of 4000 cycles
        self.assertAlmostEqual(inl_transistors.percent_of_full_scale(-3, 4000), -0.096, places=9)
        self.assertAlmostEqual(inl_transistors.percent_of_full_scale(2, 256), 1.0, places=9)

    def test_missing_count_fails(self):
        model = dict(self.MODEL)
        del model[2.5e-6]
        with self.assertRaisesRegex(inl_transistors.LoopError, "2500na"):
            inl_transistors.difference_table(self.CURRENTS, self.TRANSISTORS, model)

    def test_report(self):
        rows = inl_transistors.difference_table(self.CURRENTS, self.TRANSISTORS, self.MODEL)
        with tempfile.TemporaryDirectory() as folder, contextlib.redirect_stdout(io.StringIO()) as output:
            inl_transistors.report(rows, 4000, 0, folder)
            table = (pathlib.Path(folder) / "inl_transistors.csv").read_text().splitlines()
        printed = output.getvalue().splitlines()
        self.assertIn("dn_2500na = -3", printed)
        self.assertIn("dn_worst = -3", printed)
        self.assertIn("dn_worst_pct_fs = -0.0960", printed)
        self.assertEqual(table[3], "2.500000e-06,1560,1557,-3")


class SettingTest(unittest.TestCase):
    def test_currents(self):
        currents = inl_transistors.currents_from("10n 1.25u  2.5u 5u", 0)
        self.assertEqual(len(currents), 4)
        for current, expected in zip(currents, [10e-9, 1.25e-6, 2.5e-6, 5e-6]):
            self.assertTrue(math.isclose(current, expected, rel_tol=1e-12))

    def test_bad_currents_fail(self):
        for text in ("", "10n 1.25x", "5", "10n 10n", "1p", "6.5u"):
            with self.subTest(text=text), self.assertRaises(inl_transistors.LoopError):
                inl_transistors.currents_from(text, 0)

    def test_range1_currents(self):
        print("  range 1 runs a quarter of each current and refuses range 0's full scale")
        self.assertEqual(inl_transistors.default_currents(1),
                         [current / 4 for current in inl_transistors.default_currents(0)])
        self.assertEqual([inl_transistors.label(current) for current in inl_transistors.default_currents(1)],
                         ["2500pa", "312500pa", "625na", "1250na"])
        self.assertEqual(len(inl_transistors.currents_from("2.5n 1.5u", 1)), 2)
        for text in ("5u", "1.6u"):
            with self.subTest(text=text), self.assertRaisesRegex(inl_transistors.LoopError, "range 1"):
                inl_transistors.currents_from(text, 1)

    def test_labels(self):
        cases = {10e-9: "10na", 5e-6: "5000na", 4.9999999999999996e-06: "5000na", 2.5e-9: "2500pa",
                 312.5e-9: "312500pa"}
        for current, text in cases.items():
            with self.subTest(current=current):
                self.assertEqual(inl_transistors.label(current), text)

    def test_window(self):
        self.assertEqual(inl_transistors.window_from("4000"), 4000)
        for text in ("0", "65536", "4e3", "", "256 cycles"):
            with self.subTest(text=text), self.assertRaises(inl_transistors.LoopError):
                inl_transistors.window_from(text)


class RunTest(unittest.TestCase):
    def setUp(self):
        self.workdir = pathlib.Path(self.enterContext(tempfile.TemporaryDirectory()))
        self.enterContext(contextlib.redirect_stdout(io.StringIO()))

        # record every process that the runs start
        self.processes = []
        popen = inl_transistors.subprocess.Popen

        def record(*args, **kwargs):
            process = popen(*args, **kwargs)
            self.processes.append(process)
            return process
        self.enterContext(mock.patch.object(inl_transistors.subprocess, "Popen", record))

    def run_loops(self, low, high, timeout=120):
        command = [sys.executable, "-c", FAKE_NGSPICE, low, high, str(CASES / "inl_loop_5000na.log")]
        with mock.patch.object(inl_transistors, "NGSPICE", command):
            return inl_transistors.run_loops([1.25e-6, 5e-6], WINDOW, self.workdir, "header.spice",
                                             "cells.spice", 0, timeout)

    def test_both_counted(self):
        self.assertEqual(self.run_loops("pass", "pass"), {1.25e-6: COUNT, 5e-6: COUNT})
        deck = (self.workdir / "loop_1250na" / "loop_long.sp").read_text().splitlines()
        self.assertEqual(deck[1], ".param rsens=1.160000e+06 cpin=1.000000e-11 window=256")
        self.assertIn('.include "header.spice"', deck)
        self.assertIn(".param range=0", deck)
        self.assertTrue((self.workdir / "loop_5000na" / ".spiceinit").exists())

    def test_range1_deck(self):
        print("  range 1 deck at 1.25 uA")
        command = [sys.executable, "-c", FAKE_NGSPICE, "pass", "pass", str(CASES / "inl_loop_5000na.log")]
        with mock.patch.object(inl_transistors, "NGSPICE", command):
            counts = inl_transistors.run_loops([1.25e-6], WINDOW, self.workdir, "header.spice", "cells.spice", 1, 120)
        self.assertEqual(counts, {1.25e-6: COUNT})
        deck = (self.workdir / "loop_1250na" / "loop_long.sp").read_text().splitlines()
        self.assertEqual(deck[1], ".param rsens=1.160000e+06 cpin=1.000000e-11 window=256")
        self.assertIn(".param range=1", deck)
        self.assertNotIn(".param range=0", deck)

    def test_failed_run_stops_the_other(self):
        start = time.monotonic()
        with self.assertRaisesRegex(inl_transistors.LoopError, "loop_1250na: ngspice exited with 1"):
            self.run_loops("fail", "hang")
        self.assertLess(time.monotonic() - start, 30)
        self.assertEqual(len(self.processes), 2)
        self.assertTrue(all(process.poll() is not None for process in self.processes))

    def test_error_in_log_fails(self):
        case = self.workdir / "error.log"
        case.write_text(case_log() + "Error: measure  t_ready  when(WHEN) : out of interval\n")
        command = [sys.executable, "-c", FAKE_NGSPICE, "pass", "pass", str(case)]
        with mock.patch.object(inl_transistors, "NGSPICE", command), \
                self.assertRaisesRegex(inl_transistors.LoopError, "out of interval"):
            inl_transistors.run_loops([5e-6], WINDOW, self.workdir, "header.spice", "cells.spice", 0, 120)

    def test_time_out_stops_the_runs(self):
        start = time.monotonic()
        with self.assertRaisesRegex(inl_transistors.LoopError, "took over"):
            self.run_loops("hang", "pass", timeout=2)
        self.assertLess(time.monotonic() - start, 30)
        self.assertTrue(all(process.poll() is not None for process in self.processes))


if __name__ == "__main__":
    unittest.main(verbosity=2)
