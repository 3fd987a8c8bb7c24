import math
import re
import os
import sys
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import measure  # noqa: E402
import waveform as wf  # noqa: E402


def case(name):
    return os.path.join(HERE, "cases", name)


def pulse_cycle(t0, peak, t_off, i_off, vout=0.9):
    """One synthetic converter cycle: N0 ramps the current for 2 us, P0 conducts until t_off."""
    time = t0 + np.array([0, 1e-7, 2.1e-6, 2.101e-6, t_off, t_off + 1e-9, 5e-6, 0.07])
    current = np.array([0, 0, peak, peak, i_off, i_off, 0, 0])
    gate = vout + np.array([0.9, 0.9, 0.9, -0.9, -0.9, 0.9, 0.9, 0.9])
    return time, current, gate


class ReadTest(unittest.TestCase):
    def test_good_file(self):
        columns = wf.read_wrdata(case("good.dat"), ["time", "v(vout)"])
        self.assertEqual(list(columns["v(vout)"]), [0.9, 0.9, 0.91, 0.91])

    def test_missing_file_fails(self):
        with self.assertRaises(wf.WaveformError):
            wf.read_wrdata(case("no_such_file.dat"))

    def test_garbled_fails(self):
        for name in ("garbled.dat", "short_row.dat", "backwards.dat", "empty.dat"):
            with self.subTest(name=name), self.assertRaises(wf.WaveformError):
                wf.read_wrdata(case(name))

    def test_missing_column_fails(self):
        with self.assertRaises(wf.WaveformError):
            wf.read_wrdata(case("good.dat"), ["v(lx)"])


class CrossingTest(unittest.TestCase):
    def test_sine_edges(self):
        time = np.linspace(0, 2e-3, 20001)
        value = np.sin(2 * math.pi * 1e3 * time)
        rising = wf.crossings(time, value, 0.5)
        falling = wf.crossings(time, value, 0.5, rising=False)
        self.assertAlmostEqual(rising[0], 1 / 12 * 1e-3, delta=1e-8)
        self.assertAlmostEqual(falling[0], 5 / 12 * 1e-3, delta=1e-8)
        self.assertEqual(len(rising), 2)


class EfficiencyTest(unittest.TestCase):
    @staticmethod
    def columns(i_in, i_out, vin=0.04, vout=0.9):
        time = np.linspace(0, 1, 1001)
        return {"time": time, "v(vin)": np.full_like(time, vin), "v(vout)": np.full_like(time, vout),
                "i(velec)": np.full_like(time, i_in), "i(vcdd)": np.full_like(time, i_out)}

    def test_known_ratio(self):
        # 40 nA from the electrode at 40 mV for 1 s is 1.6 nJ; 0.8 nJ into C_DD at 0.9 V
        columns = self.columns(40e-9, 0.8e-9 / 0.9)
        out, into, eff = wf.efficiency(columns, 0, 1)
        self.assertAlmostEqual(into, 1.6e-9, delta=1e-13)
        self.assertAlmostEqual(out, 0.8e-9, delta=1e-13)
        self.assertAlmostEqual(eff, 0.5, delta=1e-6)

    def test_window_only(self):
        # a pulse of current into C_DD outside the window is not counted
        columns = self.columns(40e-9, 0.0)
        columns["i(vcdd)"][columns["time"] > 0.5] = 1e-6
        out, _, _ = wf.efficiency(columns, 0, 0.4)
        self.assertAlmostEqual(out, 0.0, delta=1e-15)
        out, _, _ = wf.efficiency(columns, 0.6, 0.8)
        self.assertAlmostEqual(out, 0.2 * 0.9e-6, delta=1e-12)

    def test_reverse_current_is_negative(self):
        self.assertLess(wf.efficiency(self.columns(40e-9, -1e-9), 0, 1)[2], 0)

    def test_no_input_fails(self):
        with self.assertRaises(wf.WaveformError):
            wf.efficiency(self.columns(0.0, 1e-9), 0, 1)

    def test_missing_meter_fails(self):
        columns = self.columns(40e-9, 1e-9)
        del columns["i(vcdd)"]
        with self.assertRaises(KeyError):
            wf.efficiency(columns, 0, 1)


class TurnoffTest(unittest.TestCase):
    def columns(self, cycles):
        parts = [pulse_cycle(*cycle) for cycle in cycles]
        time = np.concatenate([p[0] for p in parts])
        return {"time": time, "i(lind)": np.concatenate([p[1] for p in parts]),
                "v(xdut.xhigh.g)": np.concatenate([p[2] for p in parts]),
                "v(vout)": np.full_like(time, 0.9)}

    def test_known_current(self):
        columns = self.columns([(0, 2e-3, 2.3e-6, 3e-4)])
        peak, current, instant = wf.turnoff(columns, 0, 0.07)
        self.assertAlmostEqual(peak, 2e-3)
        self.assertAlmostEqual(current, 3e-4, delta=1e-6)
        # the gate crosses VOUT - 0.45 V a quarter of the way up its 1 ns edge
        self.assertAlmostEqual(instant, 2.3e-6 + 0.25e-9, delta=1e-11)

    def test_reversed_current_keeps_its_sign(self):
        columns = self.columns([(0, 2e-3, 2.3e-6, -3e-4)])
        self.assertLess(wf.turnoff(columns, 0, 0.07)[1], 0)

    def test_no_pulse(self):
        time = np.linspace(0, 1e-5, 11)
        columns = {"time": time, "i(lind)": np.zeros_like(time),
                   "v(xdut.xhigh.g)": np.full_like(time, 1.8), "v(vout)": np.full_like(time, 0.9)}
        self.assertIsNone(wf.turnoff(columns, 0, 1e-5))

    def test_worst_in_both_orders(self):
        for order in ((1e-4, -5e-4), (-5e-4, 1e-4)):
            with self.subTest(order=order):
                columns = self.columns([(0, 2e-3, 2.3e-6, order[0]), (0.08, 2e-3, 2.3e-6, order[1])])
                windows = [(0, 0.08), (0.08, 0.16)]
                rows = [{"pulse": wf.turnoff(columns, a, b), "start": a} for a, b in windows]
                self.assertAlmostEqual(measure.worst_ratio(rows), 0.25, delta=1e-3)


class CodeTest(unittest.TestCase):
    def test_bit_changes(self):
        self.assertEqual(wf.bit_changes([5, 5, 5]), 0)
        self.assertEqual(wf.bit_changes([0, 63]), 6)
        self.assertEqual(wf.bit_changes([63, 62, 63]), 2)

    def test_code_from_bits(self):
        time = np.array([0.0, 1.0])
        columns = {"time": time}
        for bit in range(6):
            columns[f"v(xdut.c_{bit})"] = np.full(2, 0.9 if bit in (0, 3) else 0.0)
        self.assertEqual(wf.code(columns, 0.5, 0.9), 9)


class SearchFiguresTest(unittest.TestCase):
    """Twelve synthetic cycles, SEARCH rising in the second: the worst turn-off counts from the ninth after."""

    PERIOD = 0.08

    def columns(self, currents, rise_cycle=1.5):
        parts = [pulse_cycle(k * self.PERIOD, 2e-3, 2.3e-6, current)
                 for k, current in enumerate(currents)]
        time = np.concatenate([p[0] for p in parts])
        clock = np.zeros_like(time)
        for k in range(len(currents)):
            clock[(time >= k * self.PERIOD) & (time < k * self.PERIOD + 0.04)] = 0.9
        columns = {"time": time, "i(lind)": np.concatenate([p[1] for p in parts]),
                   "v(xdut.xhigh.g)": np.concatenate([p[2] for p in parts]),
                   "v(vout)": np.full_like(time, 0.9), "v(lx)": np.full_like(time, 0.04),
                   "v(clk)": clock, "v(search)": np.where(time > rise_cycle * self.PERIOD, 0.9, 0.0),
                   "v(xdut.strobe)": np.zeros_like(time)}
        for bit in range(6):
            columns[f"v(xdut.c_{bit})"] = np.zeros_like(time)
        # STROBE 10 ns after each turn-off
        for k in range(len(currents)):
            columns["v(xdut.strobe)"][(time > k * self.PERIOD + 2.3e-6 + 1e-8) & (time < k * self.PERIOD + 3e-3)] = 0.9
        return columns

    def test_counts_from_the_ninth_cycle(self):
        # cycles 0 to 11; SEARCH rises in cycle 1, so cycles 2 to 10 are the first nine after it
        currents = [-1.5e-3] * 10 + [2e-4, -1e-4]
        figures = measure.search_figures(self.columns(currents), 0.9)
        self.assertAlmostEqual(figures["ioff_pct"], 10.0, delta=0.1)

    def test_worst_in_both_orders(self):
        for tail in ((2e-4, -6e-4), (-6e-4, 2e-4)):
            with self.subTest(tail=tail):
                figures = measure.search_figures(self.columns([-1.5e-3] * 10 + list(tail)), 0.9)
                self.assertAlmostEqual(figures["ioff_pct"], 30.0, delta=0.1)

    def test_too_few_cycles_fail(self):
        with self.assertRaises(wf.WaveformError):
            measure.search_figures(self.columns([0.0] * 8), 0.9)

    def test_search_never_rising_fails(self):
        with self.assertRaises(wf.WaveformError):
            measure.search_figures(self.columns([0.0] * 12, rise_cycle=20), 0.9)


def hold_columns(cycles=50, code=22, vdd=0.9):
    """Held cycles of the hold deck: a 1 s clock rising at 0.5 s, STROBE and READY 10 ms later."""
    time = np.linspace(0, cycles, cycles * 1000 + 1)
    phase = time % 1
    columns = {"time": time,
               "v(clk)": np.where(phase >= 0.5, vdd, 0.0),
               "v(search)": np.zeros_like(time), "v(len)": np.zeros_like(time)}
    pulse = np.where((phase >= 0.51) & (phase < 0.515), vdd, 0.0)
    columns["v(strobe)"] = pulse
    columns["v(ready)"] = pulse.copy()
    for bit in range(6):
        columns[f"v(c_{bit})"] = np.full_like(time, vdd if code >> bit & 1 else 0.0)
    return columns


def closing_columns(code=22, vdd=0.9):
    """SEARCH falls at 0.1 ms and LEN at the falling clock edge at 0.2 ms; the run ends at 0.35 ms."""
    time = np.linspace(0, 0.35e-3, 351)
    columns = {"time": time,
               "v(clk)": np.where(time < 0.2e-3, vdd, 0.0),
               "v(search)": np.where(time < 0.1e-3, vdd, 0.0),
               "v(len)": np.where(time < 0.2e-3, vdd, 0.0),
               "v(strobe)": np.zeros_like(time), "v(ready)": np.zeros_like(time)}
    for bit in range(6):
        columns[f"v(c_{bit})"] = np.full_like(time, vdd if code >> bit & 1 else 0.0)
    return columns


class HoldTest(unittest.TestCase):
    def test_held_code_stays(self):
        figures = measure.held_figures(hold_columns(), 0.9, 50)
        self.assertEqual(figures["changes"], 0)
        self.assertEqual(figures["code_start"], 22)
        self.assertEqual(figures["code_end"], 22)
        self.assertEqual(figures["cycles"], 50)
        self.assertAlmostEqual(figures["margin_v"], 0.45)

    def test_glitch_counts_both_edges(self):
        # bit 0 rises for 5 ms in cycle 30 and returns
        columns = hold_columns()
        columns["v(c_0)"][(columns["time"] > 30.2) & (columns["time"] < 30.205)] = 0.9
        figures = measure.held_figures(columns, 0.9, 50)
        self.assertEqual(figures["changes"], 2)
        self.assertEqual(figures["code_end"], 22)

    def test_flip_right_after_the_start_counts(self):
        columns = hold_columns()
        columns["v(c_5)"][1:] = 0.9
        self.assertEqual(measure.held_figures(columns, 0.9, 50)["changes"], 1)

    def test_stopped_run_fails(self):
        columns = {name: value[:40000] for name, value in hold_columns().items()}
        with self.assertRaises(wf.WaveformError):
            measure.held_figures(columns, 0.9, 50)

    def test_missing_sequence_fails(self):
        columns = hold_columns()
        columns["v(strobe)"][(columns["time"] > 12) & (columns["time"] < 13)] = 0.0
        with self.assertRaises(wf.WaveformError):
            measure.held_figures(columns, 0.9, 50)

    def test_search_high_fails(self):
        columns = hold_columns()
        columns["v(search)"][-10:] = 0.9
        with self.assertRaises(wf.WaveformError):
            measure.held_figures(columns, 0.9, 50)

    def test_closing(self):
        figures = measure.closing_figures(closing_columns(), 0.9)
        self.assertEqual(figures["changes"], 0)
        self.assertEqual((figures["code_start"], figures["code_end"]), (22, 22))
        self.assertAlmostEqual(figures["close_ms"], 0.1, delta=2e-3)

    def test_closing_flip_counts(self):
        columns = closing_columns()
        columns["v(c_1)"][columns["time"] > 0.25e-3] = 0.0
        figures = measure.closing_figures(columns, 0.9)
        self.assertEqual(figures["changes"], 1)
        self.assertEqual(figures["code_end"], 20)

    def test_latches_left_open_fail(self):
        columns = closing_columns()
        columns["v(len)"][:] = 0.9
        with self.assertRaises(wf.WaveformError):
            measure.closing_figures(columns, 0.9)

    def test_garbled_file_fails(self):
        with self.assertRaises(wf.WaveformError):
            wf.read_wrdata(case("garbled.dat"), measure.HOLD_WAVES)


class HoldDeckTest(unittest.TestCase):
    def setUp(self):
        import hold
        self.hold = hold
        with open(os.path.join(HERE, "..", "cells", "mb_search.sp")) as handle:
            self.netlist = handle.read()

    def test_logic_state_holds_the_code(self):
        for code in (0, 22, 63):
            with self.subTest(code=code):
                levels = self.hold.logic_state(code, self.netlist)
                flops, inverted = self.hold.flop_outputs(self.netlist)
                self.assertEqual(len(levels), 12)
                for bit in range(6):
                    net = f"D_{bit}"
                    name = next(k for k, q in flops.items() if net in (q, inverted.get(q)))
                    stored = code >> bit & 1
                    self.assertEqual(levels[name], stored if flops[name] == net else 1 - stored)

    def test_other_netlist_fails(self):
        netlist = "\n".join(line for line in self.netlist.splitlines() if not line.startswith("x82 "))
        with self.assertRaises(wf.WaveformError):
            self.hold.logic_state(22, netlist)

    def test_up_alternates(self):
        levels = [int(level[1]) for level in re.findall(r"\{(\d)\*vdd\} \{[^}]*\} \{(\d)\*vdd\}", self.hold.up_pwl())]
        self.assertEqual(len(levels), self.hold.HELD_CYCLES)
        self.assertEqual(levels[:4], [0, 1, 0, 1])


if __name__ == "__main__":
    unittest.main()
