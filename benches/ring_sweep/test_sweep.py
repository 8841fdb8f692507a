# ============================================================================
# test_sweep.py  unit tests of the ring sweep measurements
# ============================================================================

import math
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import sweep  # noqa: E402


def square(frequency, vdd, stop, step=2e-9, low=0.0, high=None, current=-1e-6):
    """Rows of a trapezoidal wave with 10 % rise and fall."""
    high = vdd if high is None else high
    period = 1 / frequency
    rows = []
    for k in range(int(stop / step) + 1):
        time = k * step
        phase = (time % period) / period
        if phase < 0.1:
            level = phase / 0.1
        elif phase < 0.5:
            level = 1.0
        elif phase < 0.6:
            level = 1.0 - (phase - 0.5) / 0.1
        else:
            level = 0.0
        rows.append((time, low + (high - low) * level, current))
    return rows


class Measure(unittest.TestCase):

    def test_frequency_and_current(self):
        frequency, current, top = sweep.measure(square(2e6, 1.8, 12e-6), 1.8)
        self.assertAlmostEqual(frequency / 2e6, 1.0, places=4)
        self.assertAlmostEqual(current, 1e-6, places=12)
        self.assertAlmostEqual(top, 1.0)

    def test_edges_before_settle_ignored(self):
        rows = square(2e6, 1.8, 12e-6)
        edges = sweep.rising_edges(rows, 0.9, sweep.SETTLE)
        self.assertTrue(all(edge > sweep.SETTLE for edge in edges))

    def test_two_edges_is_no_oscillation(self):
        # 0.2 MHz leaves two edges after settling within 12 us
        with self.assertRaisesRegex(sweep.MeasureError, "no oscillation"):
            sweep.measure(square(0.2e6, 1.8, 12e-6), 1.8)

    def test_three_edges_is_measured(self):
        frequency, _, _ = sweep.measure(square(0.3e6, 1.8, 12e-6), 1.8)
        self.assertAlmostEqual(frequency / 0.3e6, 1.0, places=3)

    def test_flat_node_is_no_oscillation(self):
        rows = [(k * 1e-8, 0.9 - 1e-3, 0.0) for k in range(1200)]
        with self.assertRaisesRegex(sweep.MeasureError, "no oscillation"):
            sweep.measure(rows, 1.8)

    def test_swing_limits(self):
        vdd = 1.8
        just_low = sweep.SWING_HIGH * vdd - 0.01
        with self.assertRaisesRegex(sweep.MeasureError, "low swing"):
            sweep.measure(square(2e6, vdd, 12e-6, high=just_low), vdd)
        just_high = sweep.SWING_HIGH * vdd + 0.01
        sweep.measure(square(2e6, vdd, 12e-6, high=just_high), vdd)
        with self.assertRaisesRegex(sweep.MeasureError, "low swing"):
            sweep.measure(square(2e6, vdd, 12e-6, low=sweep.SWING_LOW * vdd + 0.01), vdd)


class ReadWrdata(unittest.TestCase):

    def write(self, text):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        path = Path(folder.name) / "ring.txt"
        path.write_text(text)
        return path

    def test_good_file(self):
        path = self.write(" 0 1.8 0 -1e-7\n 1e-9 1.7 1e-9 -2e-7\n")
        self.assertEqual(sweep.read_wrdata(path), [(0.0, 1.8, -1e-7), (1e-9, 1.7, -2e-7)])

    def test_missing_file(self):
        with self.assertRaises(FileNotFoundError):
            sweep.read_wrdata(Path(tempfile.gettempdir()) / "no_such_ring.txt")

    def test_garbled_number(self):
        path = self.write(" 0 1.8 0 -1e-7\n 1e-9 1.x 1e-9 -2e-7\n")
        with self.assertRaises(sweep.MeasureError):
            sweep.read_wrdata(path)

    def test_short_row(self):
        path = self.write(" 0 1.8 0 -1e-7\n 1e-9 1.7\n")
        with self.assertRaises(sweep.MeasureError):
            sweep.read_wrdata(path)

    def test_empty_file(self):
        with self.assertRaisesRegex(sweep.MeasureError, "no waveform"):
            sweep.read_wrdata(self.write(""))


class Crossing(unittest.TestCase):

    points = [(0.4, 3.0e6), (0.5, 2.4e6), (0.6, 1.9e6), (0.7, 1.5e6)]

    def test_interpolates(self):
        self.assertAlmostEqual(sweep.crossing(self.points, 2.0e6), 0.58)

    def test_either_sweep_order(self):
        rising = [(vcs, 5e6 - frequency) for vcs, frequency in self.points]
        self.assertAlmostEqual(sweep.crossing(rising, 5e6 - 2.0e6), 0.58)

    def test_just_outside(self):
        self.assertIsNone(sweep.crossing(self.points, 3.0e6 + 1))
        self.assertIsNone(sweep.crossing(self.points, 1.5e6 - 1))
        self.assertAlmostEqual(sweep.crossing(self.points, 3.0e6), 0.4)

    def test_failed_point_never_bridged(self):
        points = [(0.4, 3.0e6), (0.5, None), (0.6, 1.9e6)]
        self.assertIsNone(sweep.crossing(points, 2.2e6))


class Verdict(unittest.TestCase):

    def test_inside_limits(self):
        self.assertEqual(sweep.verdict(0.5, 1.3, -7.9e6), [])

    def test_just_past_each_limit(self):
        self.assertEqual(sweep.verdict(0.4 - 1e-6, 1.3, -5e6), ["vcs_2p2"])
        self.assertEqual(sweep.verdict(0.5, 1.4 + 1e-6, -5e6), ["vcs_1p8"])
        self.assertEqual(sweep.verdict(0.5, 1.3, -8e6), ["gain"])
        self.assertEqual(sweep.verdict(0.5, 1.3, 8e6), ["gain"])

    def test_missing_figures_fail(self):
        self.assertEqual(sweep.verdict(None, None, None), ["vcs_2p2", "vcs_1p8", "gain"])
        self.assertTrue(math.isclose(sweep.GAIN_MAX, 8e6))


if __name__ == "__main__":
    unittest.main()
