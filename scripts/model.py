#!/usr/bin/env python3
"""The model bench: block parameters at the corner, then model and transistor efficiency at the main point."""

import math
import os
import re
import subprocess
import sys

import eff
import measure
import waveform as wf
from decks import ROOT, deck, simulate

# the main point, which the model_agreement row does not pass as parameters
MAIN = {"vep": 0.08, "relec": 1e6, "lind": 47e-6, "resr": 2.0, "fclk": 12.8}
SEARCH_CYCLES = eff.SEARCH_CYCLES
HELD_CYCLES = eff.HELD_CYCLES
T2_SUPPLIES = (0.8, 1.1)

# Board parts of the converter fixture, and two figures of the budget that no block run gives
CIN = 1e-6
CDD = 200e-9
SUBSTRATE_SHARE = 0.5
P_CONTROL = 0.87e-9

# test currents of the DC decks
DIODE_CURRENT = 0.2e-3


T2 = """
* the t2 generator alone at two VOUT, VCTL tied to VOUT as in the product
vsup supply 0 {vdd}
rsup supply vout 20
vgo goin 0 pulse({vdd} 0 100n 1n 1n 2.9u 10u)
xgon go goin 0 0 sg13_hv_nmos w=1u l=0.45u
xgop go goin vout vout sg13_hv_pmos w=2u l=0.4u
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0
vb5 b5 0 0
rb0 b0 c_0 10k
rb1 b1 c_1 10k
rb2 b2 c_2 10k
rb3 b3 c_3 10k
rb4 b4 c_4 10k
rb5 b5 c_5 10k
xt2 go done c_0 c_1 c_2 c_3 c_4 c_5 vout vout 0 mb_t2gen
cdone done 0 10f
.control
set num_threads=1
option method=gear reltol=1e-4 klu
save v(go) v(done)
foreach level @LEVELS@
  alter vsup dc=$level
  alter @vgo[pulse] = [ $level 0 100n 1n 1n 2.9u 10u ]
  let half = $level/2
  let code = 0
  while code < 64
    let rest = code
    let k = 0
    while k < 6
      let bit = (rest % 2)*$level
      alter vb$&k dc=$&bit
      let rest = floor(rest/2)
      let k = k + 1
    end
    tran 1n 3.2u
    let tgo = -1
    let tdone = -1
    meas tran tgo when v(go)=$&half rise=1
    meas tran tdone when v(done)=$&half rise=1
    echo "t2 $level $&code $&tgo $&tdone"
    destroy $curplot
    let code = code + 1
  end
end
.endc
"""


LOWSIDE = """
* N0 on with LX just above ground, N0 off with LX at VIN, and its body diode
vctl VCTL 0 {vdd}
vin VIN 0 {vep/2}
von PH1 0 {vdd}
voff PH1OFF 0 0
vdamp DAMP 0 0
vlxon LXON 0 10m
vlxoff LXOFF 0 {vep/2}
ilxdiode LXDIODE 0 @DIODE@
xon LXON VIN PH1 DAMP VCTL 0 mb_lowside
xoff LXOFF VIN PH1OFF DAMP VCTL 0 mb_lowside
xdiode LXDIODE VIN PH1OFF DAMP VCTL 0 mb_lowside
.control
set num_threads=1
option method=gear reltol=1e-4 klu
op
let n0_on_a = -i(vlxon)
let n0_off_a = -i(vlxoff)
let n0_diode_v = -v(lxdiode)
echo "n0_on_a = $&n0_on_a"
echo "n0_off_a = $&n0_off_a"
echo "n0_diode_v = $&n0_diode_v"
.endc
"""


PUMP = """
* doubler, level shifter and highside with P0 switching each cycle, as in the leak bench
vout VOUT 0 pwl(0 0 20u {vdd})
vctl VCTL 0 pwl(0 0 20u {vdd})
vclk clk0 0 pulse(0 {vdd} 1m 10n 10n {0.5/fclk} {1/fclk})
rclk clk0 CLK 1k
vph ph0 0 pulse(0 {vdd} {1m+100n} 10n 10n 3u {1/fclk})
rph ph0 PH2 1k
vlxs lxs0 0 pulse({vep/2} {vdd} {1m+2.9u} 5n 5n 200n {1/fclk})
rlxs lxs0 LXS 100
clxs LXS 0 5p
xpump CLK VCTL VPUMP 0 mb_doubler
xshift PH2 PH2H VCTL VMAX 0 mb_lshift
xhigh LXS VOUT PH2H VPUMP VMAX P0OFF VCTL 0 mb_highside
.csparam tstop={1m+@CYCLES@/fclk}
.control
set num_threads=1
option method=gear reltol=1e-4 klu
save v(vpump)
tran 10u $&tstop 0 1m uic
let vpump_v = -1
let tend = tstop - 1m
meas tran vpump_v find v(vpump) at=$&tend
echo "vpump_v = $&vpump_v"
.endc
"""


HIGHSIDE = """
* P0 on with LX just above VOUT, P0 in super cut-off with LX at VIN, and its body diode
vout VOUT 0 {vdd}
vctl VCTL 0 {vdd}
vpump VPUMP 0 @VPUMP@
vlxon LXON 0 {vdd+0.01}
vlxoff LXOFF 0 {vep/2}
ilxdiode 0 LXDIODE @DIODE@
xon LXON VOUT VPUMP VPUMP VPUMP P0OFFA VCTL 0 mb_highside
xoff LXOFF VOUT 0 VPUMP VPUMP P0OFFB VCTL 0 mb_highside
xdiode LXDIODE VOUT 0 VPUMP VPUMP P0OFFC VCTL 0 mb_highside
.control
set num_threads=1
option method=gear reltol=1e-4 klu
op
let p0_on_a = -i(vlxon)
let p0_off_a = i(vlxoff)
let p0_diode_v = v(lxdiode) - v(vout)
echo "p0_on_a = $&p0_on_a"
echo "p0_off_a = $&p0_off_a"
echo "p0_diode_v = $&p0_diode_v"
.endc
"""


TURNOFF = """
* N0 turns off under the peak current, which then charges LX up to VOUT
* The inductor is a current source here: over the few ns of the edge its current moves by under 1%.
vctl VCTL 0 {vdd}
vout VOUT 0 {vdd}
vpump VPUMP 0 @VPUMP@
vin VIN 0 {vep/2}
vph ph0 0 pwl(0 {vdd} 50n {vdd} 51n 0)
rph ph0 PH1 1k
vdamp DAMP 0 0
ilx 0 LX @PEAK@
clx LX 0 5p
xlow LX VIN PH1 DAMP VCTL 0 mb_lowside
xhigh LX VOUT 0 VPUMP VPUMP P0OFF VCTL 0 mb_highside
.control
set num_threads=1
option method=gear reltol=1e-4 klu
tran 20p 100n
let half = {vdd}/2
let tfall = -1
let tcross = -1
let area = -1
meas tran tfall when v(ph1)=$&half fall=1
meas tran tcross when v(lx)={vdd} rise=1
meas tran area integ v(lx) from=$&tfall to=$&tcross
echo "tfall = $&tfall"
echo "tcross = $&tcross"
echo "lx_area = $&area"
.endc
"""

PUMP_CYCLES = 10


def printed(text, names):
    return {name: measure.printed(text, name) for name in names}


def operating_point(text, names):
    """Figures of a DC deck, whose operating point must have converged as such.

    ngspice falls back to a transient when the operating point fails, and that leaves the
    latches and switched nodes wherever the ramp put them."""
    if "transient op" in text.lower():
        raise wf.WaveformError("the operating point did not converge")
    return printed(text, names)


def t2_tables(text, supplies=T2_SUPPLIES):
    """t2 at every code at each supply, from the echo lines of the t2 deck."""
    tables = {supply: {} for supply in supplies}
    for match in re.finditer(r"^t2 (\S+) (\d+) (\S+) (\S+)\s*$", text, re.M):
        try:
            supply, code = float(match.group(1)), int(match.group(2))
            start, stop = float(match.group(3)), float(match.group(4))
        except ValueError:
            raise wf.WaveformError(f"a t2 line that is not numbers: {match.group(0)}")
        table = next((tables[level] for level in supplies if abs(level - supply) < 1e-6), None)
        if table is None:
            raise wf.WaveformError(f"t2 at {supply} V, which the deck does not run")
        if not 0 < start < stop:
            raise wf.WaveformError(f"t2 at {supply} V, code {code}: GO at {start:g} s, DONE at {stop:g} s")
        table[code] = stop - start
    for supply, table in tables.items():
        if sorted(table) != list(range(64)):
            raise wf.WaveformError(f"t2 at {supply} V measured at {len(table)} codes, not all 64")
    return {supply: [table[code] for code in range(64)] for supply, table in tables.items()}


def peak_current(conditions, t1, r_n0):
    """Inductor current at the end of t1, with C_IN ringing into L through RESR and N0, as the model has it."""
    lind = conditions["lind"]
    alpha = (conditions["resr"] + r_n0) / (2 * lind)
    omega = math.sqrt(1 / (lind * CIN) - alpha ** 2)
    return conditions["vep"] / 2 / (omega * lind) * math.exp(-alpha * t1) * math.sin(omega * t1)


def block_parameters(lowside, highside, turnoff, peak):
    """The model's scalar parameters from the figures of the DC and turn-off decks."""
    for name in ("n0_on_a", "p0_on_a", "n0_off_a", "p0_off_a"):
        value = {**lowside, **highside}[name]
        if not value > 0:
            raise wf.WaveformError(f"{name} = {value:g}: not a current in the expected direction")
    for name, value in (("n0_diode_v", lowside["n0_diode_v"]), ("p0_diode_v", highside["p0_diode_v"])):
        if not 0.2 < value < 1.2:
            raise wf.WaveformError(f"{name} = {value:g} V: not a forward junction")
    if not 0 < turnoff["tfall"] < turnoff["tcross"] or not turnoff["lx_area"] > 0:
        raise wf.WaveformError("N0's turn-off edge was not measured")
    charge = peak * (turnoff["tcross"] - turnoff["tfall"])
    return {
        "r_n0": 10e-3 / lowside["n0_on_a"],
        "r_p0": 10e-3 / highside["p0_on_a"],
        "i_n0_leak": lowside["n0_off_a"],
        "i_p0_leak": highside["p0_off_a"],
        "v_n0_diode": lowside["n0_diode_v"],
        "v_p0_diode": highside["p0_diode_v"],
        "e_turnoff": peak * turnoff["lx_area"],
        "q_turnoff": charge,
    }


def parameter_text(scalars, t1_widths, t2):
    """The model's parameter file: a name, then its value or values, a line each."""
    lines = [f"{name} {value:.9g}" for name, value in scalars.items()]
    lines.append("t1 " + " ".join(f"{t1_widths[code]:.9g}" for code in range(16)))
    for index, supply in enumerate(sorted(t2)):
        lines.append(f"t2_supply_{index} {supply:.9g}")
        lines.append(f"t2_{index} " + " ".join(f"{value:.9g}" for value in t2[supply]))
    return "\n".join(lines) + "\n"


def error_points(model, transistors):
    for name, value in (("model", model), ("transistor", transistors)):
        if not 0 < value < 100:
            raise wf.WaveformError(f"{name} efficiency of {value:g}%")
    return model - transistors


def run_model(directory, parameters, conditions, code):
    build = os.path.join(directory, "model_build")
    sources = [os.path.join(ROOT, "model", name) for name in ("harness.sv", "mainboost.sv")]
    sources.append(os.path.join(ROOT, "rtl", "zcs_search.sv"))
    command = ["verilator", "--binary", "--timing", "-Wno-fatal", "--top-module", "harness", "-Mdir", build,
               "-o", "model"] + sources
    result = subprocess.run(command, cwd=directory, capture_output=True, text=True)
    with open(os.path.join(directory, "model_build.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise wf.WaveformError("the model did not build, see model_build.log")
    arguments = [f"+params={parameters}", f"+t1_code={code}", f"+searching={SEARCH_CYCLES}",
                 f"+held={HELD_CYCLES}"]
    arguments += [f"+{name}={conditions[name]:.9g}" for name in ("vep", "relec", "lind", "resr", "fclk", "vdd")]
    arguments += [f"+cin={CIN:.9g}", f"+cdd={CDD:.9g}"]
    result = subprocess.run([os.path.join(build, "model")] + arguments, cwd=directory, capture_output=True,
                            text=True)
    with open(os.path.join(directory, "model.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise wf.WaveformError("the model stopped, see model.log")
    return result.stdout


def run_transistors(directory, conditions):
    """The whole converter at the main point, as the eff bench runs it, in a folder of its own."""
    folder = os.path.join(directory, "transistors")
    os.makedirs(folder, exist_ok=True)
    environment = dict(os.environ, SIGNOFF_DIR=folder)
    environment.update({"SIGNOFF_" + name.upper(): f"{conditions[name]:.9g}" for name in conditions})
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "eff.py")], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    with open(os.path.join(folder, "eff_command.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise wf.WaveformError("the transistor run failed, see transistors/eff_command.log")
    return printed(result.stdout, ("eff_pct", "t1_code", "code_held", "cpu_s_per_cycle"))


def block(name, title, body, conditions):
    """Runs a block deck and returns its whole log, notes included."""
    simulate(name, deck("mainboost model: " + title, conditions, body, fixture=False))
    with open(os.path.join(os.environ["SIGNOFF_DIR"], name + ".log")) as handle:
        return handle.read()


def main():
    try:
        directory = os.environ["SIGNOFF_DIR"]
        conditions = dict(MAIN, vdd=measure.condition("vdd"))
        vdd = f"{conditions['vdd']:.6g}"

        # t1 at every code, and the trim
        trim = eff.TRIM.replace("$&half", f"{conditions['vdd'] / 2:.4g}").replace("{vdd}", vdd)
        widths = eff.trim_widths(block("trim", "t1 trim", trim, conditions))
        code = eff.nearest_code(widths, conditions)

        # t2 at every code and two supplies
        levels = " ".join(f"{supply:g}" for supply in T2_SUPPLIES)
        t2 = t2_tables(block("t2", "t2 at every code", T2.replace("@LEVELS@", levels), conditions))

        # N0
        body = LOWSIDE.replace("@DIODE@", f"{DIODE_CURRENT:.6g}")
        lowside = operating_point(block("lowside", "N0", body, conditions), ("n0_on_a", "n0_off_a", "n0_diode_v"))

        # VPUMP, then P0
        body = PUMP.replace("@CYCLES@", str(PUMP_CYCLES))
        vpump = printed(block("pump", "VPUMP", body, conditions), ("vpump_v",))["vpump_v"]
        if not conditions["vdd"] < vpump < 2.2 * conditions["vdd"]:
            raise wf.WaveformError(f"VPUMP of {vpump:g} V")
        body = HIGHSIDE.replace("@VPUMP@", f"{vpump:.6g}").replace("@DIODE@", f"{DIODE_CURRENT:.6g}")
        highside = operating_point(block("highside", "P0", body, conditions), ("p0_on_a", "p0_off_a", "p0_diode_v"))

        # N0's turn-off edge at the peak current
        peak = peak_current(conditions, widths[code], 10e-3 / lowside["n0_on_a"])
        body = TURNOFF.replace("@VPUMP@", f"{vpump:.6g}").replace("@PEAK@", f"{peak:.6g}").replace("{vdd}", vdd)
        turnoff = printed(block("turnoff", "N0 turn-off", body, conditions), ("tfall", "tcross", "lx_area"))

        # the model at the main point
        scalars = block_parameters(lowside, highside, turnoff, peak)
        scalars.update(substrate_share=SUBSTRATE_SHARE, p_control=P_CONTROL)
        parameters = os.path.join(directory, "model_parameters.txt")
        with open(parameters, "w") as handle:
            handle.write(parameter_text(scalars, widths, t2))
        model = printed(run_model(directory, parameters, conditions, code), ("eff_pct", "code_held"))

        # the transistors at the same point
        transistors = run_transistors(directory, conditions)
        if transistors["t1_code"] != code:
            raise wf.WaveformError(f"the transistor run trimmed to t1 code {transistors['t1_code']:g}, not {code}")
        error = error_points(model["eff_pct"], transistors["eff_pct"])
    except (wf.WaveformError, KeyError, OSError) as error:
        print(f"model.py: {error}", file=sys.stderr)
        return 1

    measure.report({
        "t1_code": code,
        "t1_us": 1e6 * widths[code],
        "r_n0_ohm": scalars["r_n0"],
        "r_p0_ohm": scalars["r_p0"],
        "i_n0_leak_pa": 1e12 * scalars["i_n0_leak"],
        "i_p0_leak_pa": 1e12 * scalars["i_p0_leak"],
        "vpump_v": vpump,
        "e_turnoff_pj": 1e12 * scalars["e_turnoff"],
        "code_model": model["code_held"],
        "code_transistor": transistors["code_held"],
        "eff_model_pct": model["eff_pct"],
        "eff_transistor_pct": transistors["eff_pct"],
        "eff_err_pts": error,
        "cpu_s_per_cycle": transistors["cpu_s_per_cycle"],
    })
    return 0


if __name__ == "__main__":
    sys.exit(main())
