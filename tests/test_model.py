import math
import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import model  # noqa: E402
import waveform as wf  # noqa: E402


def log(name):
    with open(os.path.join(HERE, "cases", name)) as handle:
        return handle.read()


def figures():
    lowside = model.operating_point(log("model_lowside_ok.log"), ("n0_on_a", "n0_off_a", "n0_diode_v"))
    highside = model.operating_point(log("model_highside_ok.log"), ("p0_on_a", "p0_off_a", "p0_diode_v"))
    turnoff = model.printed(log("model_turnoff_ok.log"), ("tfall", "tcross", "lx_area"))
    return lowside, highside, turnoff


class T2TableTest(unittest.TestCase):
    def test_known_widths(self):
        tables = model.t2_tables(log("model_t2_ok.log"))
        self.assertEqual(sorted(tables), [0.8, 1.1])
        self.assertAlmostEqual(tables[0.8][32], 2.18812e-07 - 1.01649e-07, places=15)
        self.assertAlmostEqual(tables[1.1][0], 1.19564e-07 - 1.01042e-07, places=15)
        # a higher VOUT ramps faster, so every code is shorter at 1.1 V
        self.assertTrue(all(high < low for low, high in zip(tables[0.8], tables[1.1])))

    def test_missing_code_fails(self):
        lines = [line for line in log("model_t2_ok.log").splitlines() if not line.startswith("t2 1.1 40 ")]
        with self.assertRaises(wf.WaveformError):
            model.t2_tables("\n".join(lines))

    def test_garbled_or_empty_fails(self):
        for text in ("", log("model_t2_garbled.log"), log("model_lowside_ok.log")):
            with self.subTest(text=text[:30]), self.assertRaises(wf.WaveformError):
                model.t2_tables(text)

    def test_failed_measure_fails(self):
        # a DONE that was not found keeps the deck's starting value of -1
        text = log("model_t2_ok.log").replace("t2 0.8 5 1.01649E-07 1.34671E-07", "t2 0.8 5 1.01649E-07 -1")
        self.assertNotEqual(text, log("model_t2_ok.log"))
        with self.assertRaises(wf.WaveformError):
            model.t2_tables(text)

    def test_other_supply_fails(self):
        text = log("model_t2_ok.log").replace("t2 1.1 ", "t2 0.9 ")
        with self.assertRaises(wf.WaveformError):
            model.t2_tables(text)


class BlockParameterTest(unittest.TestCase):
    def test_known_values(self):
        lowside, highside, turnoff = figures()
        scalars = model.block_parameters(lowside, highside, turnoff, 2e-3)
        self.assertAlmostEqual(scalars["r_n0"], 10e-3 / 0.00451242, places=9)
        self.assertAlmostEqual(scalars["r_p0"], 10e-3 / 0.001059, places=9)
        self.assertAlmostEqual(scalars["i_n0_leak"], 3.57591e-11, places=20)
        self.assertAlmostEqual(scalars["i_p0_leak"], 6.63818e-13, places=22)
        self.assertAlmostEqual(scalars["v_p0_diode"], 0.77015, places=9)
        self.assertAlmostEqual(scalars["e_turnoff"], 2e-3 * 2.0184e-09, places=20)
        self.assertAlmostEqual(scalars["q_turnoff"], 2e-3 * (6.35481e-08 - 5.05051e-08), places=20)

    def test_wrong_sign_fails(self):
        lowside, highside, turnoff = figures()
        for name, table in (("n0_on_a", lowside), ("n0_off_a", lowside), ("p0_off_a", highside)):
            with self.subTest(name=name), self.assertRaises(wf.WaveformError):
                model.block_parameters(*[dict(part, **{name: -table[name]}) if part is table else part
                                         for part in (lowside, highside, turnoff)], 2e-3)

    def test_diode_out_of_range_fails(self):
        lowside, highside, turnoff = figures()
        with self.assertRaises(wf.WaveformError):
            model.block_parameters(dict(lowside, n0_diode_v=-0.4), highside, turnoff, 2e-3)

    def test_edge_not_measured_fails(self):
        lowside, highside, turnoff = figures()
        for change in ({"tfall": -1}, {"tcross": -1}, {"tcross": 4e-8}, {"lx_area": -1}):
            with self.subTest(change=change), self.assertRaises(wf.WaveformError):
                model.block_parameters(lowside, highside, dict(turnoff, **change), 2e-3)

    def test_missing_or_garbled_log_fails(self):
        garbled = log("model_lowside_ok.log").replace("n0_off_a = 3.57591E-11", "n0_off_a = 3.5x")
        for text in ("", garbled, log("model_highside_ok.log")):
            with self.subTest(text=text[-60:]), self.assertRaises(wf.WaveformError):
                model.operating_point(text, ("n0_on_a", "n0_off_a", "n0_diode_v"))

    def test_transient_fallback_fails(self):
        text = log("model_lowside_ok.log") + "Note: Transient op started\n"
        with self.assertRaises(wf.WaveformError):
            model.operating_point(text, ("n0_on_a", "n0_off_a", "n0_diode_v"))


class PeakCurrentTest(unittest.TestCase):
    MAIN = {"vep": 0.08, "lind": 47e-6, "resr": 0.0}

    def test_lossless_short_ramp(self):
        # VIN t1 / L, less C_IN's droop, t1^2 / (6 L C_IN)
        t1 = 0.5e-6
        expected = 0.04 * t1 / 47e-6 * (1 - t1 ** 2 / (6 * 47e-6 * model.CIN))
        self.assertAlmostEqual(model.peak_current(self.MAIN, t1, 0.0), expected, delta=1e-4 * expected)

    def test_resistance_lowers_the_peak(self):
        # about 1 - R t1 / (2 L) for small losses
        lossless = model.peak_current(self.MAIN, 2.6e-6, 0.0)
        lossy = model.peak_current(dict(self.MAIN, resr=2.0), 2.6e-6, 2.0)
        self.assertAlmostEqual(lossy / lossless, 1 - 4.0 * 2.6e-6 / (2 * 47e-6), delta=0.01)


class ParameterFileTest(unittest.TestCase):
    def test_layout(self):
        lowside, highside, turnoff = figures()
        scalars = model.block_parameters(lowside, highside, turnoff, 2e-3)
        scalars.update(substrate_share=0.5, p_control=0.87e-9)
        widths = {code: 1e-6 + code * 1e-7 for code in range(16)}
        tables = model.t2_tables(log("model_t2_ok.log"))
        lines = model.parameter_text(scalars, widths, {1.1: tables[1.1], 0.8: tables[0.8]}).splitlines()
        rows = {line.split()[0]: line.split()[1:] for line in lines}
        self.assertEqual(len(lines), 15)
        self.assertEqual(len(rows["t1"]), 16)
        self.assertEqual(float(rows["t1"][15]), 2.5e-6)
        self.assertEqual(float(rows["t2_supply_0"][0]), 0.8)
        self.assertEqual(float(rows["t2_supply_1"][0]), 1.1)
        self.assertEqual(len(rows["t2_0"]), 64)
        self.assertAlmostEqual(float(rows["t2_0"][32]), tables[0.8][32], places=15)
        self.assertAlmostEqual(float(rows["r_n0"][0]), 10e-3 / 0.00451242, places=6)


class AgreementTest(unittest.TestCase):
    def test_model_minus_transistors(self):
        self.assertAlmostEqual(model.error_points(77.6, 76.35), 1.25, places=9)
        self.assertAlmostEqual(model.error_points(76.35, 77.6), -1.25, places=9)

    def test_impossible_efficiency_fails(self):
        for values in ((0.0, 76.0), (76.0, -5.0), (120.0, 76.0), (math.nan, 76.0)):
            with self.subTest(values=values), self.assertRaises(wf.WaveformError):
                model.error_points(*values)

    def test_figures_of_both_runs(self):
        self.assertEqual(model.printed(log("model_harness_ok.log"), ("eff_pct", "code_held")),
                         {"eff_pct": 77.6265, "code_held": 32})
        self.assertEqual(model.printed(log("model_eff_ok.log"), ("eff_pct", "t1_code", "code_held")),
                         {"eff_pct": 76.351, "t1_code": 8, "code_held": 29})

    def test_run_without_efficiency_fails(self):
        text = log("model_harness_ok.log").replace("eff_pct = 77.6265", "eff_pct = nan")
        with self.assertRaises(wf.WaveformError):
            model.printed(text, ("eff_pct",))


if __name__ == "__main__":
    unittest.main()
