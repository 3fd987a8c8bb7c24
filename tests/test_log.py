import os
import sys
import unittest

import numpy as np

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
            measure.cpu_seconds(CASES, "logic_missing.log")

    def test_no_cpu_line_fails(self):
        with self.assertRaises(wf.WaveformError):
            measure.cpu_seconds(CASES, "no_cpu.log")

    def test_missing_log_fails(self):
        with self.assertRaises(wf.WaveformError):
            measure.cpu_seconds(CASES, "absent.log")


def pump_columns(gates, vdd=0.8, period=1e-3):
    """A clock and P0's gate, one cycle a period: the gate falls to gates[k] and returns to VMAX."""
    time, clock, gate = [], [], []
    for k, low in enumerate(gates + [None]):
        start = k * period
        time += [start, start + 1e-9, start + 1e-6, start + 2e-6, start + 0.5 * period, start + 0.5 * period + 1e-9]
        clock += [0, vdd, vdd, vdd, vdd, 0]
        gate += [2 * vdd, 2 * vdd, 2 * vdd if low is None else low, 2 * vdd, 2 * vdd, 2 * vdd]
    time = np.array(time)
    return {"time": time, "v(clk)": np.array(clock), "v(vmax)": np.full(len(time), 2 * vdd),
            "v(xhigh.g)": np.array(gate)}


class AboveVoutTest(unittest.TestCase):
    def test_peak_against_a_moving_vout(self):
        # LX peaks at 1.3 V while VOUT is 1.0 V; a later 1.25 V against 0.8 V is higher above it
        time = np.array([0.0, 1.0, 2.0, 3.0])
        columns = {"time": time, "v(lx)": np.array([0.0, 1.3, 1.25, 0.0]),
                   "v(vout)": np.array([1.0, 1.0, 0.8, 0.8])}
        self.assertAlmostEqual(wf.above_vout(columns, 0.0, 3.0), 0.45)
        self.assertAlmostEqual(wf.above_vout(columns, 0.0, 1.5), 0.3)


class PumpGateTest(unittest.TestCase):
    def test_every_cycle_switches(self):
        self.assertEqual(measure.gate_misses(pump_columns([0.0] * 5), 0.8), 0)

    def test_shallow_fall_counts(self):
        # 0.35 V is above VOUT - 0.5 V at 0.8 V
        self.assertEqual(measure.gate_misses(pump_columns([0.0, 0.35, 0.0, 0.2, 0.4]), 0.8), 2)

    def test_gate_not_back_counts(self):
        columns = pump_columns([0.0] * 4)
        late = columns["time"] > 2.5e-3
        columns["v(xhigh.g)"][late] = 1.0
        self.assertEqual(measure.gate_misses(columns, 0.8), 2)

    def test_no_clock_fails(self):
        columns = pump_columns([0.0] * 3)
        columns["v(clk)"] = np.zeros(len(columns["time"]))
        with self.assertRaises(wf.WaveformError):
            measure.gate_misses(columns, 0.8)


if __name__ == "__main__":
    unittest.main()
