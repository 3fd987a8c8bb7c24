#!/usr/bin/env python3
"""Routes zcs_search with the kit's OpenROAD flow and prints its violations and worst slack."""

import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "zcs_search.sdc"
SEED = 7
FLOW_TIMEOUT_S = 30 * 60
CHECK_TIMEOUT_S = 5 * 60

LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

CHECK_TCL = """\
read_db {odb}
set antenna_nets [check_antennas -report_file {antenna}]
puts "antenna_nets = $antenna_nets"
drt::check_drc -output_file {drc}
puts "check done"
"""

STA_TCL = """\
read_liberty {liberty}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file {rules}
write_spef {spef}
read_spef {spef}
report_parasitic_annotation

report_checks -path_delay max -fields {{slew cap}} -digits 4
report_checks -path_delay min -fields {{slew cap}} -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "sta done"
"""

DRC_LINE = re.compile(r"violation type: .+|\s+srcs: .*|\s+bbox = \(.*\) - \(.*\) on Layer \S+")
SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.MULTILINE)
ANTENNA_LINE = re.compile(r"^antenna_nets = (\d+)\s*$", re.MULTILINE)


class ReportError(Exception):
    pass


# report parsing

def drc_count(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no DRC report at {path}")
    count = 0
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        if not DRC_LINE.fullmatch(line):
            raise ReportError(f"unexpected line in {path.name}: {line!r}")
        if line.startswith("violation type:"):
            count += 1
    return count


def antenna_count(log):
    if "check done" not in log:
        raise ReportError("the check session did not finish")
    found = ANTENNA_LINE.findall(log)
    if len(found) != 1:
        raise ReportError("no antenna count in the check log")
    return int(found[0])


def worst_slacks(log):
    if "sta done" not in log:
        raise ReportError("the timing session did not finish")
    slacks = {}
    for kind, text in SLACK_LINE.findall(log):
        if kind in slacks:
            raise ReportError(f"two worst {kind} slacks in one log")
        try:
            value = float(text)
        except ValueError:
            raise ReportError(f"unreadable {kind} slack {text!r}") from None
        if not math.isfinite(value):
            raise ReportError(f"{kind} slack is {text}, so no path is constrained")
        slacks[kind] = value
    missing = {"max", "min"} - slacks.keys()
    if missing:
        raise ReportError("no worst " + " or ".join(sorted(missing)) + " slack in the timing log")
    return slacks["max"], slacks["min"]


# tool runs

def openroad(script, folder, name, cores):
    tcl = folder / f"{name}.tcl"
    tcl.write_text(script)
    command = ["openroad", "-no_init", "-no_splash", "-threads", str(cores), "-exit", str(tcl)]
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                timeout=CHECK_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise ReportError(f"openroad {name} timed out") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise ReportError(f"openroad {name} exited with {result.returncode}, see {folder / name}.log")
    return log


def run_flow(work, cores):
    for stale in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / stale, ignore_errors=True)
    environment = dict(os.environ, TMPDIR="/tmp", NUM_CORES=str(cores), OR_SEED=str(SEED))
    command = ["make", "-f", os.path.join(environment["FLOW_HOME"], "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]
    # A time-out ends the whole process group, or make's children would keep running.
    with open(work / "flow.log", "w") as log:
        process = subprocess.Popen(command, cwd=work, env=environment, stdout=log,
                                   stderr=subprocess.STDOUT, start_new_session=True)
        try:
            code = process.wait(timeout=FLOW_TIMEOUT_S)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGTERM)
            process.wait()
            raise ReportError(f"the flow timed out after {FLOW_TIMEOUT_S} s") from None
    if code != 0:
        raise ReportError(f"the flow exited with {code}, see {work / 'flow.log'}")


def main():
    if "FLOW_HOME" not in os.environ:
        print("error: FLOW_HOME is not set", file=sys.stderr)
        return 1
    cores = int(os.environ.get("NUM_CORES", "1"))
    base = os.environ.get("SIGNOFF_DIR")
    work = (Path(base) / "flow" if base else ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)

    start = time.monotonic()
    try:
        run_flow(work, cores)
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"flow: {time.monotonic() - start:.0f} s on {cores} core(s)")

    results = work / "results" / "ihp-sg13g2" / "zcs_search" / "base"
    odb = results / "6_final.odb"
    platform = Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2"
    failed = False

    # routing and antenna violations
    try:
        log = openroad(CHECK_TCL.format(odb=odb, antenna=work / "antenna.rpt", drc=work / "drc.rpt"),
                       work, "check", cores)
        antennas = antenna_count(log)
        markers = drc_count(work / "drc.rpt")
        print(f"violations = {markers + antennas}")
        print(f"  ({markers} DRC markers, {antennas} antenna nets)")
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        failed = True

    # slack, one corner a session
    setup, hold = [], []
    for corner, liberty in LIBERTY.items():
        script = STA_TCL.format(liberty=platform / "lib" / liberty, odb=odb, sdc=SDC,
                                rules=platform / "rcx_patterns.rules", spef=work / f"{corner}.spef")
        try:
            worst_setup, worst_hold = worst_slacks(openroad(script, work, f"sta_{corner}", cores))
        except ReportError as error:
            print(f"error: {corner}: {error}", file=sys.stderr)
            failed = True
            continue
        print(f"  {corner}: setup slack {worst_setup:.4f} ns, hold slack {worst_hold:.4f} ns")
        setup.append(worst_setup)
        hold.append(worst_hold)
    if len(setup) == len(LIBERTY):
        print(f"setup_slack_ns = {min(setup):.4f}")
        print(f"hold_slack_ns = {min(hold):.4f}")

    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
