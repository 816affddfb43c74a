# Tests of the double-injection loop gain (benches/double_injection.inc) on a loop with a known gain
import cmath
import math
import pathlib
import re
import subprocess
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "double_injection_known.sp"
FIGURE = re.compile(r"^(pm_deg|ugf_hz|gdc_db) = ([-+0-9.eE]+)\s*$")

# the loop of the case deck: 1 mS into 10 kOhm || 0.1 pF, then 20 kOhm || 0.2 pF, a gain of -30 and a pole
# of 1 kOhm with 1 nF
GM = 1e-3


def admittances(frequency):
    s = 2j * math.pi * frequency
    return 1 / 10e3 + s * 0.1e-12, 1 / 20e3 + s * 0.2e-12, -30 / (1 + s * 1e3 * 1e-9)


def loop_gain(frequency):
    driving, driven, gain = admittances(frequency)
    return -GM * gain / (driving + driven)


def voltage_injection_alone(frequency):
    """What a break that injects a voltage only would read: Tv = (Yb - g)/Ya."""
    driving, driven, gain = admittances(frequency)
    return (driven - GM * gain) / driving


def crossover(gain):
    low, high = 1e3, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(gain(middle)) > 1 else (low, middle)
    return low


def run(text):
    with tempfile.TemporaryDirectory() as folder:
        deck = pathlib.Path(folder) / "deck.sp"
        deck.write_text(text)
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT, stdout=subprocess.PIPE,
                                stderr=subprocess.STDOUT, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, result.stdout


class KnownLoopTest(unittest.TestCase):
    def test_known_gain(self):
        print("  double injection reads the known loop's margin, crossover and DC gain")
        figures, log = run(DECK.read_text())
        unity = crossover(loop_gain)
        self.assertAlmostEqual(figures["pm_deg"], 180 + math.degrees(cmath.phase(loop_gain(unity))), delta=0.05)
        self.assertAlmostEqual(figures["ugf_hz"] / unity, 1, delta=1e-3)
        self.assertAlmostEqual(figures["gdc_db"], 20 * math.log10(abs(loop_gain(10))), delta=0.01)

    def test_loop_tells_the_methods_apart(self):
        print("  on this loop a voltage injection alone misreads the margin by over 5 deg")
        true_margin = 180 + math.degrees(cmath.phase(loop_gain(crossover(loop_gain))))
        alone = voltage_injection_alone
        alone_margin = 180 + math.degrees(cmath.phase(alone(crossover(alone))))
        self.assertGreater(abs(alone_margin - true_margin), 5)


class BrokenInjectionTest(unittest.TestCase):
    def test_missing_current_source_fails(self):
        print("  a deck without the current source prints no margin")
        figures, log = run(re.sub(r"(?m)^Idi .*$", "", DECK.read_text()))
        self.assertNotIn("pm_deg", figures)
        self.assertIn("Idi is missing", log)

    def test_reversed_voltage_source_fails(self):
        print("  a voltage source written the wrong way round prints no margin")
        figures, log = run(DECK.read_text().replace("Vdi dib dia", "Vdi dia dib"))
        self.assertNotIn("pm_deg", figures)
        self.assertIn("stepped dib over dia by -1 V", log)

    def test_missing_break_fails(self):
        print("  a deck without the break fails in ngspice")
        figures, log = run(re.sub(r"(?m)^Vdi .*$", "", DECK.read_text()))
        self.assertNotIn("pm_deg", figures)
        self.assertRegex(log.lower(), "error")


if __name__ == "__main__":
    unittest.main()
