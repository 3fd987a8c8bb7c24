"""Decks of the command benches: the signoff header and netlist, the conditions and the fixture."""

import os
import subprocess

import waveform as wf

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


RUN = """
* control supply ramps up, VPUMP from 0 V, the search logic as its RTL
vctl VCTL 0 pwl(0 0 10u {vdd})
xdut LX VIN VOUT VCTL 0 CLK SEARCH T1_0 T1_1 T1_2 T1_3 VPUMP
+ READY UP RSTN D_0 D_1 D_2 D_3 D_4 D_5 VDDL mb_converter
xlogic READY UP RSTN D_0 D_1 D_2 D_3 D_4 D_5 VDDL 0 search_rtl
vsearch search0 0 pwl(@SEARCH@)
.csparam tstop=@TSTOP@
.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
option @OPTIONS@
save @WAVES@
tran 10u $&tstop 0 1m uic
shell python3 $ROOT/scripts/cpu_time.py
wrdata @NAME@.dat @WAVES@
.endc
"""


OPTIONS = "method=gear reltol=1e-4 itl4=100 klu"
# Some P0 turn-offs stop the solver at the default tolerances; these carry them, at about 1.7
# times the CPU time, so the eff bench takes them only after a stop.
TIGHT = OPTIONS + " abstol=1e-13 vntol=1e-6 chgtol=1e-16"


def converter_run(name, search, tstop, waves):
    """A whole-converter run from cold: SEARCH as a PWL, the end time, and the waves it writes."""
    return (RUN.replace("@OPTIONS@", OPTIONS).replace("@SEARCH@", search).replace("@TSTOP@", tstop)
            .replace("@WAVES@", " ".join(waves)).replace("@NAME@", name))


def deck(title, conditions, body, fixture=True):
    lines = [title,
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}",
             ".param " + " ".join(f"{name}={value:.6g}" for name, value in conditions.items())]
    if fixture:
        lines.append(open(os.path.join(ROOT, "benches", "converter.inc")).read())
    lines += [body, ".end", ""]
    return "\n".join(lines).replace("$ROOT", ROOT)


# what ngspice prints when a run ends early
STOPS = ("fatal", "aborted", "timestep too small")


def run_ngspice(name, text):
    directory = os.environ["SIGNOFF_DIR"]
    path = os.path.join(directory, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=directory, capture_output=True, text=True)
    with open(os.path.join(directory, name + ".log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    output = (result.stdout + result.stderr).lower()
    failed = result.returncode != 0 or any(word in output for word in STOPS)
    return result, failed


def simulate(name, text, retry=False):
    """Runs a deck. With retry, a converter run that stops is run once more with the tight
    tolerances, and the first log is kept as NAME_default.log."""
    result, failed = run_ngspice(name, text)
    default = "option " + OPTIONS + "\n"
    if failed and retry and default in text:
        directory = os.environ["SIGNOFF_DIR"]
        os.replace(os.path.join(directory, name + ".log"), os.path.join(directory, name + "_default.log"))
        result, failed = run_ngspice(name, text.replace(default, "option " + TIGHT + "\n"))
    if failed:
        raise wf.WaveformError(f"ngspice failed on {name}.sp, see {name}.log")
    return result.stdout
