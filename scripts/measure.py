#!/usr/bin/env python3
"""Figures of the benches, from the waveform file that the deck writes (leak: from its log).

Usage: measure.py BENCH [FILE]   (FILE defaults to $SIGNOFF_DIR/BENCH.dat)
Bench conditions come from SIGNOFF_VDD and SIGNOFF_FCLK."""

import os
import re
import sys

import numpy as np

import waveform as wf

def condition(name):
    text = os.environ.get("SIGNOFF_" + name.upper())
    if text is None:
        raise wf.WaveformError(f"SIGNOFF_{name.upper()} is not set")
    try:
        return float(text)
    except ValueError:
        raise wf.WaveformError(f"SIGNOFF_{name.upper()} is not a number: {text}")


def cycles(columns, vdd):
    """Windows from one rising clock edge to the next; the last one ends at the end of the run."""
    edges = list(wf.clock_edges(columns, vdd))
    end = float(columns["time"][-1])
    return list(zip(edges, edges[1:] + [end]))


def per_cycle(columns, windows, vdd):
    rows = []
    for start, stop in windows:
        pulse = wf.turnoff(columns, start, stop)
        peak, excess = wf.overshoot(columns, start, stop, 0.4)
        rows.append({
            "start": start, "stop": stop, "pulse": pulse,
            "lx_peak": peak, "diode": excess, "lx_low": wf.lowest(columns, "v(lx)", start, stop),
            "lx_over": wf.above_vout(columns, start, stop),
            "code": wf.code(columns, stop - 1e-4, vdd) if "v(xdut.c_0)" in columns else None,
        })
    return rows


def ratio(row):
    if row["pulse"] is None:
        raise wf.WaveformError(f"P0 did not conduct in the cycle at {row['start']:.4f} s")
    peak, current, _ = row["pulse"]
    return abs(current) / peak


def worst_ratio(rows):
    """Largest |current at P0 turn-off| / peak over the cycles given."""
    if not rows:
        raise wf.WaveformError("no cycle to judge")
    return max(ratio(row) for row in rows)


def strobe_delays(columns, rows, vdd):
    """Delay from P0's turn-off to the next STROBE edge, for each cycle that has both."""
    edges = wf.crossings(columns["time"], columns["v(xdut.strobe)"], vdd / 2)
    delays = []
    for row in rows:
        if row["pulse"] is None:
            continue
        off = row["pulse"][2]
        later = edges[(edges > off) & (edges < row["stop"])]
        if len(later):
            delays.append(float(later[0] - off))
    if not delays:
        raise wf.WaveformError("no STROBE after a P0 turn-off")
    return delays


def search_figures(columns, vdd):
    """Worst turn-off current from the ninth cycle after SEARCH last rises, and the codes."""
    rows = per_cycle(columns, cycles(columns, vdd), vdd)
    rises = wf.crossings(columns["time"], columns["v(search)"], vdd / 2)
    if len(rises) == 0:
        raise wf.WaveformError("SEARCH never rises")
    rise = float(rises[-1])
    after = [row for row in rows if row["start"] > rise]
    if len(after) < 9:
        raise wf.WaveformError(f"{len(after)} cycles after SEARCH rises, fewer than 9")
    delays = strobe_delays(columns, after, vdd)
    return {
        "ioff_pct": 100 * worst_ratio(after[8:]),
        "code_start": wf.code(columns, rise - 1e-6, vdd),
        "code_found": after[-1]["code"],
        "strobe_delay_min_ns": 1e9 * min(delays),
        "strobe_delay_max_ns": 1e9 * max(delays),
        "lx_peak_v": max(row["lx_peak"] for row in rows),
        "diode_ns": 1e9 * max(row["diode"] for row in rows),
        "lx_low_v": min(row["lx_low"] for row in rows),
        "cycles": len(rows),
    }


def converter_figures(columns, vdd, fclk, held):
    """Efficiency, power and impedance over the last held cycles, and the stress figures of every cycle."""
    windows = cycles(columns, vdd)
    if len(windows) < held + 1:
        raise wf.WaveformError(f"{len(windows)} cycles, fewer than {held + 1}")
    rows = per_cycle(columns, windows, vdd)
    start, stop = windows[-held][0], windows[-1][1]
    span = held / fclk
    energy_out, energy_in, eff = wf.efficiency(columns, start, stop)
    first = windows[0]
    vout_first = float(np.min(columns["v(vout)"][wf.window(columns["time"], first[0], first[1])]))
    return {
        "eff_pct": 100 * eff,
        "p_out_nw": 1e9 * energy_out / span,
        "p_in_nw": 1e9 * energy_in / span,
        "z_in_mohm": 1e-6 * wf.input_impedance(columns, start, stop),
        "ioff_pct_last": 100 * ratio(rows[-1]),
        "lx_peak_v": max(row["lx_peak"] for row in rows),
        "diode_ns": 1e9 * max(row["diode"] for row in rows),
        "lx_low_v": min(row["lx_low"] for row in rows),
        "lx_low_held_v": min(row["lx_low"] for row in rows[-held:]),
        "lx_peak_held_v": max(row["lx_peak"] for row in rows[-held:]),
        "diode_held_ns": 1e9 * max(row["diode"] for row in rows[-held:]),
        "lx_above_vout_held_v": max(row["lx_over"] for row in rows[-held:]),
        "vout_first_min_v": vout_first,
    }, rows


def code0_figures(columns, vdd):
    """LX stress in cycles that all run at the power-on code 0."""
    rows = per_cycle(columns, cycles(columns, vdd), vdd)
    if not rows:
        raise wf.WaveformError("no cycle")
    for row in rows:
        if row["code"] != 0:
            raise wf.WaveformError(f"code {row['code']} in the cycle at {row['start']:.4f} s, not 0")
    return {
        "lx_peak_v": max(row["lx_peak"] for row in rows),
        "lx_low_v": min(row["lx_low"] for row in rows),
        "diode_ns": 1e9 * max(row["diode"] for row in rows),
        "ioff_pct": 100 * worst_ratio(rows),
        "cycles": len(rows),
    }


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


# what ngspice prints when the search logic's gates are missing (make xlogic not run)
LOGIC_FAILURES = ("could not find include file", "unable to find definition of model")


def read_log(directory, log="run.log"):
    """The simulator's log; a run in which the search logic did not load is an error."""
    path = os.path.join(directory, log)
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError:
        raise wf.WaveformError(f"cannot read {path}")
    for failure in LOGIC_FAILURES:
        if failure in text.lower():
            raise wf.WaveformError(f"{path}: the search logic did not load ({failure})")
    return text


def cpu_seconds(directory, log="run.log"):
    """Simulator CPU time from the run's log, as scripts/cpu_time.py printed it."""
    values = re.findall(r"^cpu_seconds ([0-9.]+)\s*$", read_log(directory, log), re.M)
    if not values:
        raise wf.WaveformError(f"{os.path.join(directory, log)}: no simulator time")
    return float(values[-1])


def search_edges(columns, vdd):
    rise = wf.crossings(columns["time"], columns["v(search)"], vdd / 2)
    fall = wf.crossings(columns["time"], columns["v(search)"], vdd / 2, rising=False)
    if len(rise) != 1 or len(fall) != 1 or fall[0] < rise[0]:
        raise wf.WaveformError("SEARCH must rise once and then fall once")
    return float(rise[0]), float(fall[0])


def track_figures(columns, vdd):
    """Worst turn-off current in the held cycles at the low and at the high supply."""
    rows = per_cycle(columns, cycles(columns, vdd), vdd)
    _, fall = search_edges(columns, vdd)
    groups = {"08": [], "11": []}
    for row in rows:
        if row["start"] < fall:
            continue
        supply = wf.at(columns["time"], columns["v(vout)"], row["start"])
        if abs(supply - 0.8) < 0.02:
            groups["08"].append(row)
        elif abs(supply - 1.1) < 0.02:
            groups["11"].append(row)
    figures = {f"ioff_{name}_pct": 100 * worst_ratio(group) for name, group in groups.items()}
    figures["ioff_pct"] = max(figures.values())
    return figures


HOLD_BITS = [f"v(c_{bit})" for bit in range(6)]
HOLD_WAVES = ["time", "v(clk)", "v(search)", "v(len)", "v(strobe)", "v(ready)"] + HOLD_BITS


def held_code(columns, instant, vdd):
    """The code on the latch outputs of the hold deck at an instant."""
    return sum(1 << bit for bit, name in enumerate(HOLD_BITS)
               if wf.at(columns["time"], columns[name], instant) > vdd / 2)


def bit_flips(columns, vdd, start, stop):
    """Crossings of VDD/2, either way, by the latch outputs between two instants."""
    time = columns["time"]
    inside = wf.window(time, start, stop)
    if not np.any(inside):
        raise wf.WaveformError(f"no time point between {start:.6g} s and {stop:.6g} s")
    flips = 0
    for name in HOLD_BITS:
        high = columns[name][inside] > vdd / 2
        flips += int(np.count_nonzero(high[1:] != high[:-1]))
        if high[0] != (wf.at(time, columns[name], start) > vdd / 2):
            flips += 1
    return flips


def bit_margin(columns, vdd, start, stop):
    """Closest approach of any latch output to VDD/2 between two instants."""
    inside = wf.window(columns["time"], start, stop)
    return min(float(np.min(np.abs(columns[name][inside] - vdd / 2))) for name in HOLD_BITS)


def closing_figures(columns, vdd):
    """Bits that change from the fall of SEARCH to the end of the closing run, where LEN must fall."""
    time = columns["time"]
    falls = wf.crossings(time, columns["v(search)"], vdd / 2, rising=False)
    if len(falls) != 1 or columns["v(search)"][-1] > vdd / 2:
        raise wf.WaveformError("SEARCH must fall once and stay low")
    fall, end = float(falls[0]), float(time[-1])
    closes = wf.crossings(time, columns["v(len)"], vdd / 2, rising=False)
    closes = closes[closes > fall]
    if len(closes) == 0 or columns["v(len)"][-1] > vdd / 2:
        raise wf.WaveformError("LEN does not fall after SEARCH")
    return {
        "changes": bit_flips(columns, vdd, fall, end),
        "code_start": held_code(columns, fall, vdd),
        "code_end": held_code(columns, end, vdd),
        "margin_v": bit_margin(columns, vdd, fall, end),
        "close_ms": 1e3 * (float(closes[0]) - fall),
    }


def held_figures(columns, vdd, held):
    """Bits that change over a run of held cycles.

    Each cycle must run its sequence, a STROBE and a READY pulse after its rising clock edge,
    and the run must reach the last of them, so a deck that stops early fails here."""
    time = columns["time"]
    if np.any(columns["v(search)"] > vdd / 2) or np.any(columns["v(len)"] > vdd / 2):
        raise wf.WaveformError("SEARCH or LEN high in a held cycle")
    edges = list(wf.clock_edges(columns, vdd))
    if len(edges) < held:
        raise wf.WaveformError(f"{len(edges)} held clock cycles, fewer than {held}")
    start, end = float(time[0]), float(time[-1])
    stops = edges[1:held] + [end]
    for name in ("v(strobe)", "v(ready)"):
        pulses = wf.crossings(time, columns[name], vdd / 2)
        for edge, stop in zip(edges[:held], stops):
            if not np.any((pulses > edge) & (pulses < stop)):
                raise wf.WaveformError(f"no {name} pulse in the held cycle at {edge:.4f} s")
    return {
        "changes": bit_flips(columns, vdd, start, end),
        "code_start": held_code(columns, start, vdd),
        "code_end": held_code(columns, end, vdd),
        "margin_v": bit_margin(columns, vdd, start, end),
        "cycles": len(edges),
    }


WAVES = ["time", "v(clk)", "v(lx)", "v(vin)", "v(vout)", "i(lind)", "i(velec)", "i(vcdd)", "v(xdut.xhigh.g)"]
CODE_WAVES = [f"v(xdut.c_{bit})" for bit in range(6)]
SEARCH_WAVES = WAVES + ["v(search)", "v(xdut.strobe)"] + CODE_WAVES


PUMP_WAVES = ["time", "v(clk)", "v(vmax)", "v(xhigh.g)"]


def gate_misses(columns, vdd):
    """Clock cycles in which P0's gate does not fall below VOUT - 0.5 V, or is not back within 5%
    of VMAX by the next rising edge. VOUT is the bench's supply."""
    time = columns["time"]
    rises = wf.clock_edges(columns, vdd)
    if len(rises) < 2:
        raise wf.WaveformError("fewer than two clock edges")
    misses = 0
    for start, end in zip(rises[:-1], rises[1:]):
        inside = (time >= start) & (time < end)
        if not inside.any():
            raise wf.WaveformError(f"no samples in the cycle from {start:.6g} s")
        back = end - 1e-6
        gate_back = np.interp(back, time, columns["v(xhigh.g)"])
        vmax_back = np.interp(back, time, columns["v(vmax)"])
        if columns["v(xhigh.g)"][inside].min() > vdd - 0.5 or gate_back < 0.95 * vmax_back:
            misses += 1
    return misses


# a figure as the deck prints it
PRINTED = r"^{name}\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$"


def printed(text, name):
    """The last value that ngspice printed under a name."""
    values = re.findall(PRINTED.format(name=re.escape(name)), text, re.M)
    if not values:
        raise wf.WaveformError(f"no {name} printed")
    return float(values[-1])


def leak_figures(text):
    """P0's cut-off leakage over its leakage with the gate at VOUT.

    Both are P0's drain current at LX and must flow from VOUT into LX. A reading that is zero or
    negative is some other current, so it fails rather than making a small ratio."""
    cut, gate = printed(text, "i_cut_pa"), printed(text, "i_gate_pa")
    for name, value in (("i_cut_pa", cut), ("i_gate_pa", gate)):
        if not value > 0:
            raise wf.WaveformError(f"{name} = {value:g} pA: not a leakage from VOUT into LX")
    return {"ratio": cut / gate}


def run(bench, directory, files):
    if bench == "leak":
        return leak_figures(read_log(directory))
    vdd, fclk = condition("vdd"), condition("fclk")
    if bench == "pump":
        return {"gate_misses": gate_misses(wf.read_wrdata(files[0], PUMP_WAVES), vdd)}
    if bench in ("main", "net"):
        columns = wf.read_wrdata(files[0], WAVES)
        figures, rows = converter_figures(columns, vdd, fclk, held=5)
        if rows[-1]["code"] is not None:
            figures["code_held"] = rows[-1]["code"]
        figures["cpu_s_per_cycle"] = cpu_seconds(directory) / len(rows)
        if bench == "net":
            figures["p_net_nw"] = figures["p_out_nw"]
        return figures
    if bench == "lx0":
        columns = wf.read_wrdata(files[0], WAVES + CODE_WAVES)
        figures = code0_figures(columns, vdd)
        figures["cpu_s_per_cycle"] = cpu_seconds(directory) / figures.pop("cycles")
        return figures
    if bench == "track":
        columns = wf.read_wrdata(files[0], SEARCH_WAVES)
        figures = track_figures(columns, vdd)
        figures["cpu_s_per_cycle"] = cpu_seconds(directory) / len(cycles(columns, vdd))
        return figures
    if bench == "ctrl":
        return {"cpu_s_per_cycle": cpu_seconds(directory) / CTRL_CYCLES}
    raise wf.WaveformError(f"no measurement for bench {bench}")


FILES = {"leak": [], "pump": ["pump.dat"], "lx0": ["lx0.dat"], "main": ["main.dat"], "net": ["net.dat"], "track": ["track.dat"], "ctrl": []}

# ctrl runs ten whole cycles from cold and writes no waveform
CTRL_CYCLES = 10


def main(argv):
    if len(argv) < 2 or argv[1] not in FILES:
        print("usage: measure.py leak|pump|lx0|main|net|track|ctrl [FILE ...]", file=sys.stderr)
        return 2
    bench = argv[1]
    directory = os.environ.get("SIGNOFF_DIR", ".")
    files = argv[2:] or [os.path.join(directory, name) for name in FILES[bench]]
    try:
        figures = run(bench, directory, files)
    except wf.WaveformError as error:
        print(f"measure.py: {error}", file=sys.stderr)
        return 1
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
