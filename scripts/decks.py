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
* the tight tolerances carry the power-on reset's regenerative release, at 21 ms at ss_cold
option method=gear reltol=1e-4 itl4=100 klu abstol=1e-13 vntol=1e-6 chgtol=1e-16
save @WAVES@
tran 10u $&tstop 0 1m uic
shell python3 $ROOT/scripts/cpu_time.py
wrdata @NAME@.dat @WAVES@
.endc
"""


def converter_run(name, search, tstop, waves):
    """A whole-converter run from cold: SEARCH as a PWL, the end time, and the waves it writes."""
    return (RUN.replace("@SEARCH@", search).replace("@TSTOP@", tstop)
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


def simulate(name, text):
    directory = os.environ["SIGNOFF_DIR"]
    path = os.path.join(directory, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=directory, capture_output=True, text=True)
    with open(os.path.join(directory, name + ".log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    output = (result.stdout + result.stderr).lower()
    if result.returncode != 0 or "fatal" in output or "aborted" in output or "timestep too small" in output:
        raise wf.WaveformError(f"ngspice failed on {name}.sp, see {name}.log")
    return result.stdout
