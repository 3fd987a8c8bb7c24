import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import measure  # noqa: E402
import waveform as wf  # noqa: E402


def log(name):
    with open(os.path.join(HERE, "cases", name)) as handle:
        return handle.read()


class LeakTest(unittest.TestCase):
    def test_ratio(self):
        figures = measure.leak_figures(log("leak_ok.log"))
        self.assertAlmostEqual(figures["ratio"], 37.560244194 / 1939.1629175, places=9)

    def test_negative_cut_off_current_fails(self):
        # the reading at ff, 0.8 V, 60 C of the bench that read the whole VOUT current
        with self.assertRaises(wf.WaveformError):
            measure.leak_figures(log("leak_negative.log"))

    def test_negative_reference_fails(self):
        text = log("leak_ok.log").replace("i_gate_pa = 1.9391629175e+03", "i_gate_pa = -1.9391629175e+03")
        with self.assertRaises(wf.WaveformError):
            measure.leak_figures(text)

    def test_zero_fails(self):
        text = log("leak_ok.log").replace("i_cut_pa = 3.7560244194e+01", "i_cut_pa = 0.0000000000e+00")
        with self.assertRaises(wf.WaveformError):
            measure.leak_figures(text)

    def test_missing_or_garbled_fails(self):
        for text in ("", log("run_ok.log"), log("leak_garbled.log")):
            with self.subTest(text=text[:30]), self.assertRaises(wf.WaveformError):
                measure.leak_figures(text)


if __name__ == "__main__":
    unittest.main()
