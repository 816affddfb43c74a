# Reference charge drift tests
import contextlib
import io
import math
import pathlib
import sys
import unittest
from unittest import mock

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import extract
import gain_drift

# Records behind cases/qref_temperature_*.txt: range 0 falls by 100 ppm/C, range 1 rises by 10 ppm/C
RECORDS = [CASES / f"qref_temperature_{name}.txt" for name in ("cold", "tt", "hot")]


class RecordsTest(unittest.TestCase):
    def test_records_read(self):
        charges = gain_drift.read_records(RECORDS)
        self.assertEqual(sorted(charges[0]), [-40.0, 25.0, 85.0])
        self.assertEqual(charges[1][85.0], 4.0024e-13)

    def test_garbled_record_fails(self):
        print("  garbled record refused")
        with self.assertRaisesRegex(extract.ExtractionError, "line 2"):
            gain_drift.read_records([CASES / "qref_temperature_garbled.txt"])

    def test_repeated_record_fails(self):
        with self.assertRaisesRegex(extract.ExtractionError, "twice"):
            gain_drift.read_records(RECORDS + RECORDS[1:2])


class DriftTest(unittest.TestCase):
    def test_known_drift(self):
        print("  -100 ppm/C in range 0 and +10 ppm/C in range 1")
        rows = {(row[0], row[1]): row for row in gain_drift.drift_table(gain_drift.read_records(RECORDS))}
        self.assertEqual(len(rows), 6)
        for temp in (-40.0, 85.0):
            with self.subTest(temp=temp):
                self.assertTrue(math.isclose(rows[(0, temp)][3], -100.0, rel_tol=1e-9))
                self.assertTrue(math.isclose(rows[(1, temp)][3], 10.0, rel_tol=1e-9))
        self.assertTrue(math.isclose(rows[(0, -40.0)][4], (1.6 / 1.6104 - 1.0) * 100.0, rel_tol=1e-9))
        self.assertTrue(math.isclose(rows[(0, 85.0)][4], (1.6 / 1.5904 - 1.0) * 100.0, rel_tol=1e-9))
        self.assertGreater(rows[(0, 85.0)][4], 0.0)
        self.assertEqual(rows[(1, 25.0)][3:], (0.0, 0.0))

    def test_missing_reference_fails(self):
        print("  drift without 25 C refused")
        with self.assertRaisesRegex(extract.ExtractionError, "25 C"):
            gain_drift.drift_table(gain_drift.read_records([RECORDS[0], RECORDS[2]]))

    def test_summary_figures(self):
        with contextlib.redirect_stdout(io.StringIO()) as output:
            self.assertEqual(gain_drift.main(["summary"] + [str(path) for path in RECORDS]), 0)
        printed = output.getvalue().splitlines()
        self.assertIn("r0_m40c_drift_ppm_per_c = -100.00", printed)
        self.assertIn("r1_85c_drift_ppm_per_c = 10.00", printed)
        self.assertIn("r1_25c_qref0_fc = 400.000", printed)

    def test_bad_arguments_fail(self):
        for arguments in (["summary"], ["total", "a.txt"]):
            with self.subTest(arguments=arguments), contextlib.redirect_stderr(io.StringIO()):
                self.assertEqual(gain_drift.main(arguments), 1)

    def test_corner_needs_a_temperature(self):
        environment = {"SIGNOFF_DIR": "/tmp", "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_TEMP": "warm"}
        with mock.patch.dict(gain_drift.os.environ, environment), mock.patch.object(extract, "run_deck") as deck, \
                contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(gain_drift.main([]), 1)
        deck.assert_not_called()


if __name__ == "__main__":
    unittest.main(verbosity=2)
