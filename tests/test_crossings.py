# Corner crossing table tests
import contextlib
import io
import json
import pathlib
import shutil
import sys
import tempfile
import unittest
from unittest import mock

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "sweeps"))

import crossings

CONFIG = "tests/cases/crossings.toml"
GM = {"name": "integrator_gm", "figure": "integ_gm.gm_us", "min": 14, "max": 26, "unit": "uS"}
OFFSET = {"name": "integrator_offset", "figure": "integ_gm.offset_mv", "max": 2, "unit": "mV"}
EARLY = ("1970-01-01 00:00 UTC", "1111111 (early state)")
LATE = ("1970-01-02 00:00 UTC", "2222222 (late state)")


def parsed(case):
    return crossings.parse_log(CASES / case)


class ParseLogTest(unittest.TestCase):
    def test_rows_figures_and_schematic(self):
        figures, rows, schematics = parsed("crossings_ff_hot_rchigh.log")
        self.assertTrue(figures.startswith("integ_gm ff_hot_rchigh: idd_ua=31.08"))
        self.assertEqual(schematics, "integ")
        self.assertEqual(rows["integrator_gm"], {"name": "integrator_gm", "verdict": "missed", "value": "12.41",
                                                 "unit": "uS", "limit": "at least 14, at most 26",
                                                 "where": "ff_hot_rchigh"})
        self.assertEqual(rows["integrator_offset"]["verdict"], "met")

    def test_row_without_unit(self):
        match = crossings.ROW_LINE.match("row wrong_take, met on the schematic: 0 (at most 0) at ss_cold")
        self.assertEqual((match["value"], match["unit"], match["limit"]), ("0", None, "at most 0"))

    def test_rows_of_extracted_run(self):
        _, rows, _ = parsed("crossings_extracted.log")
        self.assertEqual(sorted(rows), ["integrator_gm", "integrator_offset"])
        self.assertEqual(rows["integrator_gm"]["value"], "20.09")

    def test_garbled_or_crashed_log_has_no_rows(self):
        self.assertIsNone(crossings.ROW_LINE.match("row integrator_gm, passed on the schematic: 20 uS (x) at a"))
        self.assertEqual(parsed("crossings_crash.log"), (None, {}, None))


class CellTest(unittest.TestCase):
    def test_cells(self):
        _, rows, _ = parsed("crossings_ff_hot_rchigh.log")
        self.assertEqual(crossings.cell(rows["integrator_gm"]), "**12.41 missed**")
        self.assertEqual(crossings.cell(rows["integrator_offset"]), "0.3105")
        self.assertEqual(crossings.cell({"crash": True}), "**no figure**")
        self.assertEqual(crossings.cell(None), "not run")
        self.assertEqual(crossings.cell({"value": "open", "verdict": "met"}), "open")

    def test_limit_text(self):
        self.assertEqual(crossings.limit_text(GM), "14 to 26 uS")
        self.assertEqual(crossings.limit_text(OFFSET), "at most 2 mV")
        self.assertEqual(crossings.limit_text({"min": 55}), "at least 55")


class ConfigTest(unittest.TestCase):
    def setUp(self):
        self.enterContext(contextlib.chdir(ROOT))

    def test_included_rows_read_once(self):
        config = crossings.load_config(CONFIG)
        self.assertEqual([corner["name"] for corner in config["corner"]], ["ss_cold", "ff_hot_rchigh"])
        self.assertEqual(len(config["spec"]), 4)

    def test_expected_rows(self):
        config = crossings.load_config(CONFIG)
        names = [spec["name"] for spec in crossings.expected_rows(config, "integ_gm", "ss_cold")]
        self.assertEqual(names, ["integrator_gm", "integrator_offset"])
        limited = {"spec": [GM, {**OFFSET, "corners": ["ff_hot_rchigh"]}]}
        self.assertEqual(crossings.expected_rows(limited, "integ_gm", "ss_cold"), [GM])
        self.assertEqual(len(crossings.expected_rows(limited, "integ_gm", "ff_hot_rchigh")), 2)


class HeaderTest(unittest.TestCase):
    def setUp(self):
        self.out = pathlib.Path(self.enterContext(tempfile.TemporaryDirectory()))
        with contextlib.chdir(ROOT):
            self.corners = {corner["name"]: corner for corner in crossings.load_config(CONFIG)["corner"]}

    def keep_deck(self, folder, case):
        (self.out / "runs" / folder).mkdir(parents=True)
        shutil.copy(CASES / case, self.out / "runs" / folder / "run.sp")

    def test_matching_decks_pass(self):
        self.keep_deck("integ_gm.ss_cold", "crossings_ss_cold.sp")
        self.keep_deck("integ_gm.ff_hot_rchigh", "crossings_ff_hot_rchigh.sp")
        for name in self.corners:
            problems, headers = crossings.check_header(self.out, "integ_gm", self.corners[name])
            self.assertEqual(problems, [])
            self.assertEqual(len(headers), 1)

    def test_wrong_decks_fail(self):
        self.keep_deck("integ_gm.ss_cold", "crossings_nokit.sp")
        self.keep_deck("integ_gm.ff_hot_rchigh", "crossings_ss_cold.sp")
        problems, _ = crossings.check_header(self.out, "integ_gm", self.corners["ss_cold"])
        self.assertEqual(len(problems), 1)
        self.assertIn("does not load the ss transistor parameters", problems[0])
        problems, _ = crossings.check_header(self.out, "integ_gm", self.corners["ff_hot_rchigh"])
        self.assertEqual(len(problems), 4)

    def test_temperature_sweep_replaces_corner(self):
        self.keep_deck("integ_gm.ss_cold_temp_85", "crossings_ss_cold.sp")
        problems, _ = crossings.check_header(self.out, "integ_gm", self.corners["ss_cold"])
        self.assertEqual(len(problems), 1)
        self.assertIn("does not run at 85 C", problems[0])

    def test_no_deck_fails(self):
        self.assertEqual(crossings.check_header(self.out, "integ_gm", self.corners["ss_cold"])[0],
                         ["no run.sp was kept"])


class WriteTableTest(unittest.TestCase):
    def setUp(self):
        self.table = pathlib.Path(self.enterContext(tempfile.TemporaryDirectory())) / "table.rst"
        self.config = {"corner": [], "spec": [GM, OFFSET]}

    def write(self, logs, config=None, problems=()):
        results = {}
        for corner, case in logs.items():
            rows = parsed(case)[1]
            for name in ("integrator_gm", "integrator_offset"):
                results[("integ_gm", corner, name)] = rows.get(name, {"crash": True})
        crossings.write_table(self.table, config or self.config, ["integ_gm"], list(logs), results, list(problems),
                              600.0, EARLY[0], False, (EARLY[1], []), {"integ_gm": {"integ": list(logs)}})
        return self.table.read_text()

    def test_all_met(self):
        text = self.write({"ss_cold": "crossings_ss_cold.log"})
        self.assertIn("Every row is met at every crossing.", text)
        self.assertIn("The 1 runs took 10.0 min", text)
        self.assertNotIn("missed", text)

    def test_missed_rows_in_either_order(self):
        gm = "* ``integrator_gm`` is missed at ``ff_hot_rchigh``, where ``integ_gm`` gives 12.41 uS"
        offset = "* ``integrator_offset`` is missed at ``ff_hot_rchigh``, where ``integ_gm`` gives 2.317 mV"
        for case, sentence, other in (("crossings_ff_hot_rchigh.log", gm, offset),
                                      ("crossings_ff_hot_rchigh_late.log", offset, gm)):
            for logs in ({"ss_cold": "crossings_ss_cold.log", "ff_hot_rchigh": case},
                         {"ff_hot_rchigh": case, "ss_cold": "crossings_ss_cold.log"}):
                with self.subTest(logs=logs):
                    text = self.write(logs)
                    self.assertIn(sentence, text)
                    self.assertNotIn(other, text)
                    self.assertNotIn("Every row is met", text)

    def test_crash_and_problems(self):
        text = self.write({"ss_cold": "crossings_crash.log"}, problems=["``integ_gm`` at ``ss_cold`` has no log."])
        self.assertEqual(text.count("**no figure**"), 2)
        self.assertIn("* ``integ_gm`` at ``ss_cold`` has no log.", text)

    def test_row_limited_to_later_corner_listed(self):
        config = {"corner": [], "spec": [GM, {**OFFSET, "corners": ["ff_hot_rchigh"]}]}
        text = self.write({"ss_cold": "crossings_ss_cold.log", "ff_hot_rchigh": "crossings_ff_hot_rchigh.log"},
                          config)
        self.assertIn("``integrator_offset``", text)


class TableOnlyTest(unittest.TestCase):
    """main --table-only on kept logs, without signoff."""

    def setUp(self):
        self.enterContext(contextlib.chdir(ROOT))
        self.out = pathlib.Path(self.enterContext(tempfile.TemporaryDirectory()))
        self.table = self.out / "table.rst"

    def keep_run(self, corner, log, returncode, state=EARLY, deck=None):
        shutil.copy(CASES / log, self.out / f"integ_gm.{corner}.log")
        status = {"command": "", "returncode": returncode, "seconds": 30.0, "started": state[0],
                  "tree": "0123456789ab", "commit": state[1], "changed": []}
        (self.out / f"integ_gm.{corner}.status").write_text(json.dumps(status) + "\n")
        (self.out / "runs" / f"integ_gm.{corner}").mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / (deck or f"crossings_{corner}.sp"), self.out / "runs" / f"integ_gm.{corner}" / "run.sp")

    def run_main(self, corners="ss_cold ff_hot_rchigh"):
        argv = ["crossings.py", "--table-only", "--out", str(self.out), "--table", str(self.table),
                "--benches", "integ_gm", "--corners", corners]
        output = io.StringIO()
        with mock.patch.object(crossings, "CONFIG", CONFIG), mock.patch.object(sys, "argv", argv), \
                contextlib.redirect_stdout(output):
            code = crossings.main()
        return code, output.getvalue()

    def test_missed_row_with_exit_one_is_complete(self):
        for log in ("crossings_ff_hot_rchigh.log", "crossings_ff_hot_rchigh_late.log"):
            with self.subTest(log=log):
                self.keep_run("ss_cold", "crossings_ss_cold.log", 0)
                self.keep_run("ff_hot_rchigh", log, 1)
                code, output = self.run_main()
                self.assertEqual(code, 0)
                self.assertIn("crossings: 1 row(s) missed, 0 run problem(s)", output)

    def test_exit_status_against_verdict(self):
        for ss_cold, ff_hot in ((("crossings_ss_cold.log", 1), ("crossings_ff_hot_rchigh.log", 1)),
                                (("crossings_ss_cold.log", 0), ("crossings_ff_hot_rchigh.log", 0)),
                                (("crossings_ss_cold.log", 0), ("crossings_crash.log", 1))):
            with self.subTest(ss_cold=ss_cold, ff_hot=ff_hot):
                self.keep_run("ss_cold", *ss_cold)
                self.keep_run("ff_hot_rchigh", *ff_hot)
                code, output = self.run_main()
                self.assertEqual(code, 1)
                self.assertIn("1 run problem(s)", output)
                self.assertIn("did not complete", self.table.read_text())

    def test_missing_log_and_wrong_kit_fail(self):
        self.keep_run("ss_cold", "crossings_ss_cold.log", 0, deck="crossings_nokit.sp")
        code, output = self.run_main()
        self.assertEqual(code, 1)
        self.assertIn("crossings: FAILED ``integ_gm`` at ``ff_hot_rchigh`` has no log.", output)
        self.assertIn("does not load the ss transistor parameters", output)

    def test_earliest_state_in_either_order(self):
        for first, second in ((EARLY, LATE), (LATE, EARLY)):
            with self.subTest(first=first):
                self.keep_run("ss_cold", "crossings_ss_cold.log", 0, first)
                self.keep_run("ff_hot_rchigh", "crossings_ff_hot_rchigh.log", 1, second)
                self.assertEqual(self.run_main()[0], 0)
                self.assertIn(f"of {EARLY[0]} after commit {EARLY[1]}.", self.table.read_text())

    def test_unknown_corner_fails(self):
        with self.assertRaises(SystemExit) as caught:
            self.run_main("ss_cold nokit")
        self.assertIn("no such corner", str(caught.exception.code))


if __name__ == "__main__":
    unittest.main(verbosity=2)
