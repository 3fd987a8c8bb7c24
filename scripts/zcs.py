#!/usr/bin/env python3
"""The zcs bench: the whole converter searches from latched codes 0 and 63; current at P0 turn-off.

Runs under signoff as a command bench, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST in
$SIGNOFF_DIR. The search logic runs as its RTL. Code 63 is loaded by a first SEARCH window in
which the logic's outputs show 63 (the preset flip-flop of benches/converter.inc). The held cycles after
SEARCH falls run on the hold deck (scripts/hold.py), from the code that the search from code 0
found, as after power-up.
ZCS_HOLD_ONLY=N runs the hold deck alone from code N, for development."""

import os
import sys

import hold
import measure
import waveform as wf
from decks import converter_run, deck, simulate

SEARCH_CYCLES = 10

WAVES = ["v(CLK)", "v(LX)", "v(VIN)", "v(VOUT)", "i(lind)", "i(velec)", "i(vcdd)", "v(xdut.xhigh.g)", "v(SEARCH)",
         "v(xdut.STROBE)"] + [f"v(xdut.C_{bit})" for bit in range(6)]


def steady(start, level, count=50, step="2u"):
    """PWL corners that hold a level, every step after an edge: breakpoints for the solver."""
    return " ".join(f"{{{start}+{k}*{step}}} {level}" for k in range(1, count + 1))


# From code 0, the power-on reset's own, SEARCH rises before the first clock edge. For code 63 a
# first SEARCH window loads it. The latches take nothing while PORN is low, and LEN closes as
# SEARCH falls, so the window must lie after the power-on release. It falls 5 ms after the first
# clock edge, in the quiet stretch of the first cycle. That is after the release at tt and
# ff_hot but not yet at ss_cold, where the run from 63 then fails its start-code check. SEARCH rises again a quarter period after the first edge, once the
# header is off. The search logic powers up and down at the window's edges, where long steps
# stopped the solver (three of five samples at tt), so each edge is followed by corners every
# 2 us for 100 us, as the power-on aid gives the window of code 0.
SEARCH = {
    0: (0, "{tsearch} 0 {tsearch+10n} {vdd}"),
    63: (1, "{tfirst+5m} 0 {tfirst+5m+10n} {vdd} " + steady("tfirst+5m+10n", "{vdd}")
         + " {tfirst+5.4m} {vdd} {tfirst+5.4m+10n} 0 " + steady("tfirst+5.4m+10n", "0")
         + " {tfirst+0.75/fclk} 0 {tfirst+0.75/fclk+10n} {vdd}"),
}


def run(start):
    conditions = {name: measure.condition(name) for name in ("vdd", "vep", "relec", "lind", "resr", "fclk")}
    hold, search = SEARCH[start]
    conditions.update(tfirst=1e-3, tsearch=0.5e-3, tcode=8, vout0=conditions["vdd"], hold=hold,
                      searching=SEARCH_CYCLES)
    name = f"zcs{start}"
    body = converter_run(name, "0 0 " + search, "{tfirst+(hold+searching)/fclk-0.2m}", WAVES)
    text = deck(f"mainboost zcs: search from code {start}", conditions, body)
    if start:
        if start != 63:
            raise ValueError("the preset of benches/converter.inc shows code 63 only")
        text = text.replace(".model preset_start d_dff ic=1", ".model preset_start d_dff ic=0")
    simulate(name, text)
    directory = os.environ["SIGNOFF_DIR"]
    columns = wf.read_wrdata(os.path.join(directory, name + ".dat"), measure.SEARCH_WAVES)
    figures = measure.search_figures(columns, conditions["vdd"])
    figures["cpu_s_per_cycle"] = measure.cpu_seconds(directory, name + ".log") / figures.pop("cycles")
    return figures


def hold_step(codes):
    """Figures of the hold deck for each search's code, one run for each distinct code.

    codes maps a suffix for the printed names (the start code of the search) to the code."""
    results = {code: hold.run(code) for code in sorted(set(codes.values()))}
    # hold_deck: the held cycles come from the hold deck; hold_start_ic: it starts from an
    # operating point held at the end of a search (.ic), not from a SEARCH window
    figures = {"hold_deck": 1, "hold_start_ic": 1}
    for suffix, code in codes.items():
        figures[f"hold_code_start{suffix}"] = code
        if suffix:
            figures[f"hold_changes{suffix}"] = results[code]["changes"]
    figures["hold_changes"] = max(result["changes"] for result in results.values())
    figures["hold_margin_v"] = min(result["margin_v"] for result in results.values())
    figures["hold_cpu_s_per_cycle"] = max(result["cpu_s_per_cycle"] for result in results.values())
    return figures


def hold_only():
    text = os.environ.get("ZCS_HOLD_ONLY")
    if text is None:
        return None
    if not text.isdigit() or int(text) > 63:
        raise wf.WaveformError(f"ZCS_HOLD_ONLY must be a code from 0 to 63, not {text!r}")
    return int(text)


def main():
    merged = {}
    try:
        only = hold_only()
        if only is not None:
            measure.report(hold_step({"": only}))
            return 0
        for start in (0, 63):
            figures = run(start)
            if figures["code_start"] != start:
                raise wf.WaveformError(f"the run from code {start} started at code {figures['code_start']}")
            for name, value in figures.items():
                merged[f"{name}_{start}"] = value
    except (wf.WaveformError, KeyError) as error:
        print(f"zcs.py: {error}", file=sys.stderr)
        return 1
    for name in ("ioff_pct", "lx_peak_v", "diode_ns", "strobe_delay_max_ns", "cpu_s_per_cycle"):
        merged[name] = max(merged[f"{name}_0"], merged[f"{name}_63"])
    for name in ("lx_low_v", "strobe_delay_min_ns"):
        merged[name] = min(merged[f"{name}_0"], merged[f"{name}_63"])
    measure.report(merged)

    # A hold deck that stops fails the bench after the converter's figures.
    try:
        measure.report(hold_step({"_0": merged["code_found_0"]}))
    except wf.WaveformError as error:
        print(f"zcs.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
