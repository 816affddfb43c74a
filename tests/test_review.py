# Design-review model run tests
import pathlib
import sys
import tempfile
import unittest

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


if __name__ == "__main__":
    unittest.main(verbosity=2)
