#!/usr/bin/env python3
"""The zcs bench: the whole converter searches from latched codes 0 and 63; current at P0 turn-off.

Runs under signoff as a command bench, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST in
$SIGNOFF_DIR. The search logic runs as its RTL. Code 63 is loaded by a first SEARCH window in
which the logic's outputs show 63 (benches/zcs_search_cosim.sv, PRESET)."""

import os
import sys

import measure
import waveform as wf
from decks import converter_run, deck, simulate

SEARCH_CYCLES = 10

WAVES = ["v(CLK)", "v(LX)", "v(VIN)", "v(VOUT)", "i(lind)", "i(velec)", "i(vcdd)", "v(xdut.xhigh.g)", "v(SEARCH)",
         "v(xdut.STROBE)"] + [f"v(xdut.C_{bit})" for bit in range(6)]

# From code 0, the power-on reset's own, SEARCH rises before the first clock edge. For code 63 a
# first SEARCH window loads it; the first cycle runs at 63, LEN falls at the falling clock edge,
# and SEARCH rises again a quarter period later, once the header is off.
SEARCH = {
    0: (0, "{tsearch} 0 {tsearch+10n} {vdd}"),
    63: (1, "0.2m 0 {0.2m+10n} {vdd} 0.6m {vdd} {0.6m+10n} 0 "
            "{tfirst+0.75/fclk} 0 {tfirst+0.75/fclk+10n} {vdd}"),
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
        text = text.replace("/build/cosim/zcs_search_cosim", f"/build/cosim/zcs_search_preset{start}")
    simulate(name, text)
    directory = os.environ["SIGNOFF_DIR"]
    columns = wf.read_wrdata(os.path.join(directory, name + ".dat"), measure.SEARCH_WAVES)
    figures = measure.search_figures(columns, conditions["vdd"])
    figures["cpu_s_per_cycle"] = measure.cpu_seconds(directory, name + ".log") / figures.pop("cycles")
    return figures


def main():
    merged = {}
    try:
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
    return 0


if __name__ == "__main__":
    sys.exit(main())
