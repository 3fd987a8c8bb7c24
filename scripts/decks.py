"""Decks of the command benches: the signoff header and netlist, the conditions and the fixture."""

import os
import subprocess

import waveform as wf

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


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
    output = result.stdout.lower()
    if result.returncode != 0 or "fatal" in output or "aborted" in output or "timestep too small" in output:
        raise wf.WaveformError(f"ngspice failed on {name}.sp, see {name}.log")
    return result.stdout
