import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import measure  # noqa: E402
import waveform as wf  # noqa: E402

CASES = os.path.join(HERE, "cases")


class LogTest(unittest.TestCase):
    def test_cpu_seconds(self):
        self.assertEqual(measure.cpu_seconds(CASES, "run_ok.log"), 469.48)

    def test_logic_not_loaded_fails(self):
        with self.assertRaises(wf.WaveformError):
            measure.cpu_seconds(CASES, "cosim_missing.log")

    def test_no_cpu_line_fails(self):
        with self.assertRaises(wf.WaveformError):
            measure.cpu_seconds(CASES, "no_cpu.log")

    def test_missing_log_fails(self):
        with self.assertRaises(wf.WaveformError):
            measure.cpu_seconds(CASES, "absent.log")


if __name__ == "__main__":
    unittest.main()
