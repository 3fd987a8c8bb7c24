#!/usr/bin/env python3
"""Figures of the whole-converter benches, from the waveform file that the deck writes.

Usage: measure.py BENCH [FILE]   (FILE defaults to $SIGNOFF_DIR/BENCH.dat)
Bench conditions come from SIGNOFF_VDD, SIGNOFF_VEP, SIGNOFF_RELEC and SIGNOFF_FCLK."""

import os
import sys

import numpy as np

import waveform as wf

CDD = 200e-9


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
            "lx_peak": peak, "diode": excess,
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


def zcs_figures(columns, vdd, search_rise, search_fall, held):
    """Worst turn-off current from the ninth cycle after SEARCH rises, and bit changes while held."""
    rows = per_cycle(columns, cycles(columns, vdd), vdd)
    after = [row for row in rows if row["start"] > search_rise]
    if len(after) < 9:
        raise wf.WaveformError(f"{len(after)} cycles after SEARCH rises, fewer than 9")
    holding = [row for row in rows if row["start"] > search_fall]
    if len(holding) < held:
        raise wf.WaveformError(f"{len(holding)} held cycles, fewer than {held}")
    searching = [row for row in after if row["start"] < search_fall]
    delays = strobe_delays(columns, searching, vdd)
    return {
        "ioff_pct": 100 * worst_ratio(after[8:]),
        "hold_changes": wf.bit_changes([row["code"] for row in holding[:held]]),
        "code_held": holding[0]["code"],
        "strobe_delay_min_ns": 1e9 * min(delays),
        "strobe_delay_max_ns": 1e9 * max(delays),
        "lx_peak_v": max(row["lx_peak"] for row in rows),
        "diode_ns": 1e9 * max(row["diode"] for row in rows),
    }


def converter_figures(columns, vdd, vep, relec, fclk, held):
    """Efficiency, power and impedance over the last held cycles, and the stress figures of every cycle."""
    windows = cycles(columns, vdd)
    if len(windows) < held + 1:
        raise wf.WaveformError(f"{len(windows)} cycles, fewer than {held + 1}")
    rows = per_cycle(columns, windows, vdd)
    start, stop = windows[-held][0], windows[-1][1]
    span = held / fclk
    energy_out, energy_in, eff = wf.efficiency(columns, start, stop, vep, relec, CDD)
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
        "vout_first_min_v": vout_first,
    }, rows


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def cpu_seconds(directory):
    """Simulator time from the run's log, as ngspice's rusage printed it."""
    path = os.path.join(directory, "run.log")
    try:
        with open(path) as handle:
            lines = [line for line in handle if "Total analysis time" in line or "Total elapsed time" in line]
    except OSError:
        raise wf.WaveformError(f"cannot read {path}")
    if not lines:
        raise wf.WaveformError(f"{path}: no simulator time")
    return float(lines[-1].split("=")[1].split()[0])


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


WAVES = ["time", "v(clk)", "v(lx)", "v(vin)", "v(vout)", "i(lind)", "v(xdut.xhigh.g)"]
SEARCH_WAVES = WAVES + ["v(search)", "v(xdut.strobe)"] + [f"v(xdut.c_{bit})" for bit in range(6)]


def run(bench, directory, files):
    vdd, fclk = condition("vdd"), condition("fclk")
    if bench in ("main", "net"):
        vep, relec = condition("vep"), condition("relec")
        columns = wf.read_wrdata(files[0], WAVES)
        figures, rows = converter_figures(columns, vdd, vep, relec, fclk, held=5)
        figures["cpu_s_per_cycle"] = cpu_seconds(directory) / len(rows)
        if bench == "net":
            figures["p_net_nw"] = figures["p_out_nw"]
        return figures
    if bench == "track":
        columns = wf.read_wrdata(files[0], SEARCH_WAVES)
        return track_figures(columns, vdd)
    merged = {}
    count = 0
    for path in files:
        columns = wf.read_wrdata(path, SEARCH_WAVES)
        rise, fall = search_edges(columns, vdd)
        figures = zcs_figures(columns, vdd, rise, fall, held=50)
        count += len(cycles(columns, vdd))
        for name, value in figures.items():
            if name in ("hold_changes",):
                merged[name] = merged.get(name, 0) + value
            elif name in ("strobe_delay_min_ns",):
                merged[name] = min(merged.get(name, value), value)
            elif name == "code_held":
                merged[f"code_held_{len(merged)}"] = value
            else:
                merged[name] = max(merged.get(name, value), value)
    merged["cpu_s_per_cycle"] = cpu_seconds(directory) / count
    return merged


FILES = {"main": ["main.dat"], "net": ["net.dat"], "track": ["track.dat"], "zcs": ["zcs0.dat", "zcs63.dat"]}


def main(argv):
    if len(argv) < 2 or argv[1] not in FILES:
        print("usage: measure.py main|net|zcs|track [FILE ...]", file=sys.stderr)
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
