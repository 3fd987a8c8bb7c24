"""The held-code deck of the zcs bench: latches, header, search logic and sequencer on transistors.

We start at the end of a search, with SEARCH high and the search logic and latches at the code
that the whole-converter run found. A closing run lets SEARCH fall while the clock is high, the
latches close and the logic powers down. The held run then continues from the state that the
closing run ends in, over the held cycles with the sequence of every cycle in place. A second
closing run lets SEARCH fall while the clock is low, just before a rising edge, so that the
READY pulse of that cycle reaches the search logic while it is still powered."""

import os
import re

import numpy as np

import measure
import waveform as wf
from decks import ROOT, deck, simulate

HELD_CYCLES = 50

WAVES = ["v(CLK)", "v(SEARCH)", "v(LEN)", "v(VDDL)", "v(STROBE)", "v(READY)", "v(UP)"] + [
    f"v(C_{bit})" for bit in range(6)]

BODY = """
.include $ROOT/cells/mb_search.sp

* supply, clock and SEARCH
vctl VCTL 0 {vdd}
vclk clk0 0 @CLOCK@
rclk clk0 CLK 1k
vsearch search0 0 @SEARCH@
rsearch search0 SEARCH 1k

xhead SEARCH READY VCTL VDDL RSTN LEN PORN 0 mb_header
xlogic READY UP RSTN D_0 D_1 D_2 D_3 D_4 D_5 VDDL 0 mb_search
xlatch D_0 D_1 D_2 D_3 D_4 D_5 LEN PORN C_0 C_1 C_2 C_3 C_4 C_5 VCTL 0 mb_latch6
xseq CLK T1DONE T2DONE LXHI P0OFF READY PH1 PH2 T1GO T2GO STROBE DAMP VCTL 0 mb_seq

* next stages: their input gates and the top-level routes
* CLK also drives the doubler, which the deck leaves out. Without this load the held run
* stopped at a rising clock edge at ff_hot.
cclk CLK 0 10f
cph1 PH1 0 30f
cph2 PH2 0 35f
cdamp DAMP 0 70f
ct1go T1GO 0 25f
ct2go T2GO 0 20f
cstrobe STROBE 0 40f
cready READY 0 20f
clxhi LXHI 0 10f
cp0off P0OFF 0 10f
ct1done T1DONE 0 10f
ct2done T2DONE 0 10f
cc0 C_0 0 20f
cc1 C_1 0 20f
cc2 C_2 0 20f
cc3 C_3 0 20f
cc4 C_4 0 20f
cc5 C_5 0 20f

* analog events at fixed times after each rising clock edge
* N0 turns off at t1end, LX rises and P0 conducts at once, and P0 turns off with T2DONE. Both
* generators' DONE and LXHI fall together once READY has ended the sequence. Edges that fall
* on the same instant share their breakpoints, which saves time points.
vt1done t1done0 0 pulse(0 {vdd} {tfirst+t1end} 2n 2n {tdone} {1/fclk})
rt1done t1done0 T1DONE 1k
vlxhi lxhi0 0 pulse(0 {vdd} {tfirst+t1end+5n} 2n 2n {tdone-5n} {1/fclk})
rlxhi lxhi0 LXHI 1k
vt2done t2done0 0 pulse(0 {vdd} {tfirst+t1end+t2} 2n 2n {tdone-t2} {1/fclk})
rt2done t2done0 T2DONE 1k
vp0off p0off0 0 pulse({vdd} 0 {tfirst+t1end+5n} 2n 2n {t2-7n} {1/fclk})
rp0off p0off0 P0OFF 1k

* comparator
* The comparator is not clocked while LEN is low, and READY is then STROBE itself (mb_zcscmp).
* READY comes from a pulse source a few ns after STROBE, so that its edges are breakpoints: a
* READY edge without one into the unpowered search logic stopped the solver. UP alternates from
* cycle to cycle, so a decision that leaked through the held latches would show as a changed bit.
vready ready0 0 pulse(0 {vdd} {tfirst+t1end+t2+20n} 2n 2n {tdone-t2-20n} {1/fclk})
rready ready0 READY 1k
vup up0 0 pwl(@UP@)
rup up0 UP 1k
@AID@
@IC@

.tran 10u @TSTOP@ 0 @TMAX@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
option @OPTIONS@
save @SAVE@
run
shell python3 $ROOT/scripts/cpu_time.py
wrdata @NAME@.dat @WAVES@
@STATE@
.endc
"""

# Breakpoints as the latches close and while VDDL decays. The search logic loses its state
# there, and a step of a microsecond across it stops the solver.
AID = """
* time-step aid, connected to nothing else
vaid aid 0 pwl(@POINTS@)
raid aid 0 1meg
"""

# The logic powers down only with the tight set below (abstol=1e-13 vntol=1e-6 chgtol=1e-16 still
# stopped at ff_hot), whose chgtol doubles the time points of a held cycle. The held run keeps
# the default chgtol, and trtol=30 roughly halves its points. With the default abstol and vntol
# it stopped at ff_hot.
CLOSING = "method=gear reltol=1e-3 abstol=1e-14 vntol=1e-7 chgtol=1e-17 itl4=100 klu"
HOLDING = "method=gear reltol=1e-3 abstol=1e-14 vntol=1e-7 trtol=30 itl4=100 klu"

# Both closing runs start from these node levels at the end of a search: SEARCH and CLK high,
# the sequence of the last cycle over, the header on and the latches open. The power-on
# reset is released, so no run passes through its picoampere release. The taps start at the
# ratios of the capacitive divider, and PMIRROR at VCTL, so that the mirror's pull-up reaches
# its level from below.
SEARCHING = {
    "xhead.ptop": 0.976, "xhead.pdiv3": 0.732, "xhead.pdiv2": 0.488, "xhead.pdiv1": 0.244,
    "xhead.pmirror": 1, "xhead.psense": 0, "xhead.physt": 0, "xhead.prel": 1, "xhead.porb": 0,
    "PORN": 1, "xhead.lenb": 0, "LEN": 1, "xhead.off": 0, "VDDL": 1, "xhead.rstnb": 0,
    "RSTN": 1, "xlatch.enb": 0, "xlatch.en": 1, "xseq.ckb": 0, "xseq.ckr": 0, "xseq.ckr1": 1,
    "xseq.ckd": 0, "xseq.pb": 1, "xseq.pulse": 0, "xseq.cyc": 0, "xseq.cycb": 1, "xseq.dmb": 0,
    "DAMP": 1, "xseq.cyr": 0, "xseq.cyr1": 1, "xseq.start": 0, "xseq.startb": 1, "T1GO": 0,
    "PH1": 0, "PH2": 0, "xseq.setb": 1, "xseq.set": 0, "T2GO": 0, "xseq.t2b": 1, "xseq.stb": 1,
    "STROBE": 0, "P0OFF": 1, "CLK": 1, "SEARCH": 1,
}

# nodes whose levels at the end of the closing run start the held run
CARRIED = [node for node in SEARCHING if node not in ("CLK", "SEARCH")] + [
    f"xlatch.latb_{bit}" for bit in range(6)] + [f"C_{bit}" for bit in range(6)] + [
    f"D_{bit}" for bit in range(6)]

# the closing run: SEARCH falls at tfall, CLK at tclose, and the run ends at tend
TIMES = {"tfall": 0.1e-3, "tclose": 0.2e-3, "tend": 0.35e-3}

# The run with the clock low: CLK falls at tclose, SEARCH at tfall, and CLK rises at tfirst. The
# READY pulse then comes about 3 us after SEARCH fell, while VDDL is still decaying, which is
# the hardest case for the latches.
TIMES_LOW = {"tclose": 0.05e-3, "tfall": 0.1e-3, "tfirst": 0.1002e-3, "tend": 0.25e-3}


def flop_outputs(netlist):
    """Output net of each flip-flop of the search logic, and the net that an inverter makes of it."""
    flops, inverted = {}, {}
    for line in netlist.splitlines():
        fields = line.split()
        if len(fields) == 8 and fields[-1] == "sg13g2_dfrbpq_1":
            flops[fields[0]] = fields[1]
        elif len(fields) == 6 and fields[-1] == "sg13g2_inv_1":
            inverted[fields[2]] = fields[1]
    return flops, inverted


def logic_state(code, netlist):
    """Stored level of every flip-flop when the logic tracks at code: the code on D, no trial bit.

    The flip-flops hold D_0..D_4, trial_0..trial_4 and the inverses of D_5 and trial_5. A
    regenerated netlist that holds them otherwise fails here."""
    flops, inverted = flop_outputs(netlist)
    levels, unnamed = {}, []
    for name, net in flops.items():
        match = re.fullmatch(r"D_(\d)", net) or re.fullmatch(r"D_(\d)", inverted.get(net, ""))
        if match:
            level = code >> int(match.group(1)) & 1
            levels[name] = level if net == match.group(0) else 1 - level
        elif re.fullmatch(r"trial_\d", net):
            levels[name] = 0
        else:
            unnamed.append(name)
    trials = sum(1 for net in flops.values() if net.startswith("trial_"))
    if len(flops) != 12 or len(unnamed) != 1 or trials != 5:
        raise wf.WaveformError("mb_search holds its state in other flip-flops than the hold deck expects")
    # the one left holds the inverse of trial_5, which is 0 while the logic tracks
    levels[unnamed[0]] = 1
    return levels


def searching_state(code):
    """Levels, as fractions of VCTL, at the end of a search that found code."""
    with open(os.path.join(ROOT, "cells", "mb_search.sp")) as handle:
        netlist = handle.read()
    state = dict(SEARCHING)
    for bit in range(6):
        level = code >> bit & 1
        state[f"D_{bit}"] = level
        state[f"C_{bit}"] = level
        state[f"xlatch.latb_{bit}"] = 1 - level
    for name, level in logic_state(code, netlist).items():
        # the slave latch stores Q on net5 and its inverse on net2
        state[f"xlogic.{name}.net5"] = level
        state[f"xlogic.{name}.net2"] = 1 - level
    return state


def up_pwl(level=1):
    """UP alternates, moving with each falling clock edge, half a period away from READY."""
    points = ["0 {vdd}" if level else "0 0"]
    for k in range(HELD_CYCLES):
        edge = f"tfirst+{k + 0.5}/fclk"
        points.append(f"{{{edge}}} {{{level}*vdd}} {{{edge}+10n}} {{{1 - level}*vdd}}")
        level = 1 - level
    return " ".join(points)


def conditions():
    values = {name: measure.condition(name) for name in ("vdd", "fclk")}
    values.update(t1end=2.8e-6, t2=125e-9, tdone=300e-9)
    return values


def fill(body, **parts):
    for key, text in parts.items():
        body = body.replace(f"@{key.upper()}@", text)
    return body


def closing_deck(name, code, low=False):
    """SEARCH falls while the clock is high, or with low, while it is low and before a rising edge.

    The header powers down as SEARCH falls, so the breakpoints follow that instant. With the clock
    low, the first decision is the one that moves the code."""
    values = conditions()
    values.update(TIMES_LOW if low else TIMES, code=code)
    period = 1 / values["fclk"]
    if low:
        clock = "pulse({vdd} 0 {tclose} 10n 10n {tfirst-tclose-10n} {1/fclk})"
        up = up_pwl(0 if code == 63 else 1)
    else:
        values["tfirst"] = values["tclose"] + period / 2
        clock = "pulse({vdd} 0 {tclose} 10n 10n {0.5/fclk} {1/fclk})"
        up = up_pwl()
    start = values["tfall"]
    points = sorted({start + 2e-9 * k for k in range(100)} | {start + 50e-9 * k for k in range(4, 200)}
                    | {start + 250e-9 * k for k in range(40, 160)})
    aid = AID.replace("@POINTS@", " ".join(f"{point:.9g} 0" for point in points))
    state = searching_state(code)
    carried = " ".join(f"v({node})" for node in CARRIED)
    body = fill(BODY, clock=clock, search="pwl(0 {vdd} {tfall} {vdd} {tfall+10n} 0)", up=up, aid=aid,
                ic="\n".join(f".ic v({node})={{{level}*vdd}}" for node, level in state.items()),
                tstop=f"{values['tend']:.6g}", tmax="20u", options=CLOSING,
                save=" ".join(WAVES) + " " + carried, name=name, waves=" ".join(WAVES),
                state=f"wrdata {name}_state.dat {carried}")
    title = f"mainboost hold: latches close on code {code}" + (", clock low" if low else "")
    return deck(title, values, body, fixture=False)


def held_deck(name, levels):
    """The held cycles from the node levels (V) that the closing run ended in."""
    values = conditions()
    period = 1 / values["fclk"]
    # The closing run ended tend - tclose after its falling clock edge and tend - tfall after
    # SEARCH fell, so the held cycles keep the same clock and end HELD_CYCLES periods after it.
    values["tfirst"] = period / 2 - (TIMES["tend"] - TIMES["tclose"])
    tstop = HELD_CYCLES * period - (TIMES["tend"] - TIMES["tfall"])
    body = fill(BODY, clock="pulse(0 {vdd} {tfirst} 10n 10n {0.5/fclk} {1/fclk})", search="0",
                up=up_pwl(), aid="",
                ic="\n".join(f".ic v({node})={level:.9g}" for node, level in levels.items()),
                tstop=f"{tstop:.6g}", tmax="20m", options=HOLDING, save=" ".join(WAVES), name=name,
                waves=" ".join(WAVES), state="")
    return deck(f"mainboost hold: {HELD_CYCLES} held cycles", values, body, fixture=False)


def final_levels(path):
    columns = wf.read_wrdata(path, [f"v({node})" for node in CARRIED])
    return {node: float(columns[f"v({node})".lower()][-1]) for node in CARRIED}


def low_clock_case(code):
    """Bits that change when SEARCH falls while the clock is low and a decision follows it.

    The run must show SEARCH falling with CLK low, then a rising clock edge and a READY pulse."""
    directory = os.environ["SIGNOFF_DIR"]
    vdd = measure.condition("vdd")
    name = f"hold{code}_low"
    simulate(name, closing_deck(name, code, low=True))
    columns = wf.read_wrdata(os.path.join(directory, name + ".dat"), measure.HOLD_WAVES)
    time = columns["time"]
    fall = wf.crossings(time, columns["v(search)"], vdd / 2, rising=False)
    if len(fall) != 1 or wf.at(time, columns["v(clk)"], fall[0]) > vdd / 2:
        raise wf.WaveformError("SEARCH must fall once, while CLK is low")
    edges = wf.crossings(time, columns["v(clk)"], vdd / 2)
    edges = edges[edges > fall[0]]
    pulses = wf.crossings(time, columns["v(ready)"], vdd / 2)
    if len(edges) == 0 or not np.any(pulses > edges[0]):
        raise wf.WaveformError("no rising clock edge and READY pulse after SEARCH fell")
    figures = measure.closing_figures(columns, vdd)
    if figures["code_start"] != code:
        raise wf.WaveformError(f"the run with the clock low started at code {figures['code_start']}, not {code}")
    figures["cpu_s"] = measure.cpu_seconds(directory, name + ".log")
    return figures


def run(code):
    """Bits that change from the fall of SEARCH to the end of the held cycles, starting at code,
    and in the run with the clock low."""
    directory = os.environ["SIGNOFF_DIR"]
    vdd = measure.condition("vdd")

    name = f"hold{code}_close"
    simulate(name, closing_deck(name, code))
    columns = wf.read_wrdata(os.path.join(directory, name + ".dat"), measure.HOLD_WAVES)
    closing = measure.closing_figures(columns, vdd)
    if closing["code_start"] != code:
        raise wf.WaveformError(f"the closing run started at code {closing['code_start']}, not {code}")
    levels = final_levels(os.path.join(directory, name + "_state.dat"))
    cpu = measure.cpu_seconds(directory, name + ".log")

    name = f"hold{code}_held"
    simulate(name, held_deck(name, levels))
    columns = wf.read_wrdata(os.path.join(directory, name + ".dat"), measure.HOLD_WAVES)
    held = measure.held_figures(columns, vdd, HELD_CYCLES)
    if held["code_start"] != closing["code_end"]:
        raise wf.WaveformError(f"the held run started at code {held['code_start']}, "
                               f"where the closing run ended at {closing['code_end']}")
    cpu += measure.cpu_seconds(directory, name + ".log")

    low = low_clock_case(code)
    cpu += low["cpu_s"]

    return {
        "changes": closing["changes"] + held["changes"] + low["changes"],
        "code_start": code,
        "code_end": held["code_end"],
        "margin_v": min(closing["margin_v"], held["margin_v"], low["margin_v"]),
        "cpu_s_per_cycle": cpu / held["cycles"],
    }
