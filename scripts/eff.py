#!/usr/bin/env python3
"""The eff bench: t1 trim search for Z_IN nearest the electrode, then search, hold and efficiency.

Runs under signoff as a command bench: it simulates through $SIGNOFF_HEADER and $SIGNOFF_NETLIST
in $SIGNOFF_DIR, and reads the bench conditions from SIGNOFF_<NAME>."""

import math
import os
import re
import subprocess
import sys

import measure
import waveform as wf

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SEARCH_CYCLES = 10
HELD_CYCLES = 6
CODES = range(16)


def deck(title, conditions, body):
    lines = [title,
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}",
             ".param " + " ".join(f"{name}={value:.6g}" for name, value in conditions.items()),
             f".include {os.path.join(ROOT, 'benches', 'converter.inc')}",
             body, ".end", ""]
    return "\n".join(lines)


def simulate(name, text):
    directory = os.environ["SIGNOFF_DIR"]
    path = os.path.join(directory, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=directory, capture_output=True, text=True)
    with open(os.path.join(directory, name + ".log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0 or "fatal" in result.stdout.lower():
        raise wf.WaveformError(f"ngspice failed on {name}.sp, see {name}.log")
    return result.stdout


TRIM = """
vctl VCTL 0 pwl(0 0 1u {vdd})
vsearch search0 0 0
xdut LX VIN VOUT VCTL 0 CLK SEARCH T1_0 T1_1 T1_2 T1_3 VPUMP mainboost
.ic v(VPUMP)={1.9*vdd} v(xdut.VMAX)={1.9*vdd} v(xdut.xhigh.G)={1.9*vdd}
.control
set num_threads=1
option method=gear reltol=1e-4 klu
save v(xdut.PH1)
let code = 0
while code < 16
  alterparam tcode = $&code
  reset
  tran 1n 14u 0 20n uic
  meas tran t1w trig v(xdut.PH1) val=$&half rise=1 targ v(xdut.PH1) val=$&half fall=1
  echo "trim $&code $&t1w"
  let code = code + 1
end
.endc
"""

RUN = """
vctl VCTL 0 {vdd}
xdut LX VIN VOUT VCTL 0 CLK SEARCH T1_0 T1_1 T1_2 T1_3 VPUMP mainboost
vsearch search0 0 pwl(0 0 {tsearch} 0 {tsearch+10n} {vdd} {tfirst+(searching-0.5)/fclk} {vdd} {tfirst+(searching-0.5)/fclk+10n} 0)
.ic v(VPUMP)={1.9*vdd} v(xdut.VMAX)={1.9*vdd} v(xdut.xhigh.G)={1.9*vdd}
.csparam tstop={tfirst+(searching+held)/fclk-0.2m}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4 klu
save v(CLK) v(LX) v(VIN) v(VOUT) i(lind) v(xdut.xhigh.g) v(xdut.PH1) @n.xdut.xlow.xn0.nsg13_hv_nmos[ids]
tran 10u $&tstop 0 1m uic
rusage totaltime
wrdata eff.dat v(CLK) v(LX) v(VIN) v(VOUT) i(lind) v(xdut.xhigh.g) v(xdut.PH1) @n.xdut.xlow.xn0.nsg13_hv_nmos[ids]
.endc
"""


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
        text = simulate("trim", deck("mainboost eff: t1 trim", conditions, TRIM.replace("$&half", f"{half:.4g}")))
        widths = trim_widths(text)
        code = nearest_code(widths, conditions)

        conditions.update(tfirst=1e-3, tsearch=0.5e-3, tcode=code, searching=SEARCH_CYCLES, held=HELD_CYCLES)
        simulate("eff", deck("mainboost eff: search, hold and efficiency", conditions, RUN))
        directory = os.environ["SIGNOFF_DIR"]
        columns = wf.read_wrdata(os.path.join(directory, "eff.dat"), measure.WAVES + ["v(xdut.ph1)"])
        figures, rows = measure.converter_figures(columns, conditions["vdd"], conditions["vep"],
                                                  conditions["relec"], conditions["fclk"], held=5)
        conduction, leakage = n0_losses(columns, rows[-5:])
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
