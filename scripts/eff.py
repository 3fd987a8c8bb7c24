#!/usr/bin/env python3
"""The eff bench: t1 trim search for Z_IN nearest the electrode, then search, hold and efficiency.

Runs under signoff as a command bench: it simulates through $SIGNOFF_HEADER and $SIGNOFF_NETLIST
in $SIGNOFF_DIR, and reads the bench conditions from SIGNOFF_<NAME>."""

import math
import os
import re
import sys

import measure
import waveform as wf
from decks import converter_run, deck, simulate

SEARCH_CYCLES = 7
HELD_CYCLES = 5
CODES = range(16)


TRIM = """
* the t1 generator alone, GO from an hv inverter as the sequencer drives it
vctl vctl 0 {vdd}
vgo goin 0 pulse({vdd} 0 200n 2n 2n 14u 40u)
xgon go goin 0 0 sg13_hv_nmos w=1u l=0.45u
xgop go goin vctl vctl sg13_hv_pmos w=2u l=0.45u
vb0 T1_0 0 0
vb1 T1_1 0 0
vb2 T1_2 0 0
vb3 T1_3 0 0
xt1 go done T1_0 T1_1 T1_2 T1_3 vctl 0 mb_t1gen
cload done 0 10f
.control
set num_threads=1
option method=gear reltol=1e-4 itl4=100 klu
let code = 0
while code < 16
  let bit = {vdd}*(code - 2*floor(code/2))
  alter vb0 dc=$&bit
  let bit = {vdd}*(floor(code/2) - 2*floor(code/4))
  alter vb1 dc=$&bit
  let bit = {vdd}*(floor(code/4) - 2*floor(code/8))
  alter vb2 dc=$&bit
  let bit = {vdd}*(floor(code/8) - 2*floor(code/16))
  alter vb3 dc=$&bit
  tran 5n 15u
  meas tran tgo when v(go)=$&half rise=1
  meas tran tdone when v(done)=$&half rise=1
  let t1w = tdone - tgo
  echo "trim $&code $&t1w"
  let code = code + 1
end
.endc
"""

WAVES = ["v(CLK)", "v(LX)", "v(VIN)", "v(VOUT)", "i(lind)", "i(velec)", "i(vcdd)", "v(xdut.xhigh.g)", "v(xdut.PH1)",
         "@n.xdut.xlow.xn0.nsg13_hv_nmos[ids]"] + [f"v(xdut.C_{bit})" for bit in range(6)]
SEARCH = ("0 0 {tsearch} 0 {tsearch+10n} {vdd} {tfirst+(searching-0.5)/fclk} {vdd} "
          "{tfirst+(searching-0.5)/fclk+10n} 0")


def impedance(t1, conditions):
    """Z_IN = 2 L / (t1 (t1 + t2) fs), with t2 = t1 VIN / (VDD - VIN) and VIN = VEP / 2."""
    vin = conditions["vep"] / 2
    vdd = conditions["vdd"]
    t2 = t1 * vin / (vdd - vin)
    return 2 * conditions["lind"] / (t1 * (t1 + t2) * conditions["fclk"])


def nearest_code(widths, conditions):
    """The trim code whose Z_IN lies nearest the electrode resistance, on a log scale."""
    if sorted(widths) != list(CODES):
        raise wf.WaveformError(f"t1 measured at codes {sorted(widths)}, not all 16")
    target = conditions["relec"]
    return min(CODES, key=lambda code: abs(math.log(impedance(widths[code], conditions) / target)))


def trim_widths(text):
    widths = {}
    for match in re.finditer(r"^trim (\d+) ([-+0-9.eE]+)\s*$", text, re.M):
        widths[int(match.group(1))] = float(match.group(2))
    if any(width <= 0 for width in widths.values()):
        raise wf.WaveformError("a t1 width that is not positive")
    return widths


def n0_losses(columns, rows):
    """N0's conduction energy while PH1 is high and its leakage energy otherwise, per cycle."""
    time = columns["time"]
    current = columns["@n.xdut.xlow.xn0.nsg13_hv_nmos[ids]"]
    power = columns["v(lx)"] * current
    conducting = columns["v(xdut.ph1)"] > 0.5 * max(columns["v(xdut.ph1)"])
    conduction = wf.integral(time, power * conducting, rows[0]["start"], rows[-1]["stop"])
    leakage = wf.integral(time, power * ~conducting, rows[0]["start"], rows[-1]["stop"])
    return conduction / len(rows), leakage / len(rows)


def main():
    try:
        conditions = {name: measure.condition(name) for name in ("vdd", "vep", "relec", "lind", "resr", "fclk")}
        conditions.update(tfirst=2e-6, tcode=0, tsearch=1.0)
        half = conditions["vdd"] / 2
        trim = TRIM.replace("$&half", f"{half:.4g}").replace("{vdd}", f"{conditions['vdd']:.6g}")
        text = simulate("trim", deck("mainboost eff: t1 trim", conditions, trim, fixture=False))
        widths = trim_widths(text)
        code = nearest_code(widths, conditions)

        conditions.update(tfirst=1e-3, tsearch=0.5e-3, tcode=code, vout0=conditions["vdd"],
                          searching=SEARCH_CYCLES, held=HELD_CYCLES)
        run = converter_run("eff", SEARCH, "{tfirst+(searching+held)/fclk-0.2m}", WAVES)
        simulate("eff", deck("mainboost eff: search, hold and efficiency", conditions, run), retry=True)
        directory = os.environ["SIGNOFF_DIR"]
        columns = wf.read_wrdata(os.path.join(directory, "eff.dat"), measure.WAVES + measure.CODE_WAVES + ["v(xdut.ph1)"])
        figures, rows = measure.converter_figures(columns, conditions["vdd"], conditions["fclk"], held=HELD_CYCLES)
        cpu = measure.cpu_seconds(directory, "eff.log")
        if os.path.exists(os.path.join(directory, "eff_default.log")):
            # the run that stopped counts too
            cpu += measure.cpu_seconds(directory, "eff_default.log")
        figures["cpu_s_per_cycle"] = cpu / len(rows)
        figures["code_held"] = rows[-1]["code"]
        conduction, leakage = n0_losses(columns, rows[-HELD_CYCLES:])
        energy_in = figures["p_in_nw"] * 1e-9 / conditions["fclk"]
    except (wf.WaveformError, KeyError) as error:
        print(f"eff.py: {error}", file=sys.stderr)
        return 1
    figures["t1_code"] = code
    figures["t1_us"] = 1e6 * widths[code]
    figures["n0_conduction_pct"] = 100 * conduction / energy_in
    figures["n0_leakage_pct"] = 100 * leakage / energy_in
    measure.report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
