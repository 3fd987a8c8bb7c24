#!/usr/bin/env python3
"""make corners: every bench at the locked corners and samples, then the block benches at crossed corners."""

import argparse
import csv
import json
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/mainboost.toml"
MAIN_OUT = ROOT / "build/signoff/mainboost"
OUT = ROOT / "build/corners"
DOC = ROOT / "doc/corners.md"
SOURCES = ["cells", "benches", "rtl", "signoff", "scripts"]

# name, process, supply (V), temperature (C), resistors, capacitors and HBT, what it crosses
CROSSINGS = [
    ("ss_cold_1v1", "ss", 1.1, 0, "wcs", "slow and cold at the high supply"),
    ("ff_hot_0v8", "ff", 0.8, 60, "bcs", "fast and hot at the low supply"),
    ("ss_cold_bcs", "ss", 0.8, 0, "bcs", "ss_cold with the passives at bcs"),
    ("ff_hot_wcs", "ff", 1.1, 60, "wcs", "ff_hot with the passives at wcs"),
    ("ss_hot", "ss", 0.8, 60, "wcs", "slow and hot at the low supply"),
    ("ff_cold", "ff", 1.1, 0, "bcs", "fast and cold at the high supply"),
]

# each block's shortest bench and the figures it prints
BENCHES = {
    "t1": ("mb_t1gen", ["drift_pct", "t1_min_us", "t1_max_us", "step_spread_pct"]),
    "t2": ("mb_t2gen", ["t2_min_ns", "t2_max_ns", "t2_mid_ns", "track_err_pct", "idle_pa"]),
    "pump": ("mb_doubler, mb_lshift, mb_highside", ["cycles", "vpump_ratio", "droop_pct"]),
    "leak": ("mb_highside", ["i_cut_pa", "i_gate_pa", "ratio"]),
    "cold": ("mb_header, mb_latch6", ["code_max", "porn_release_v", "porn_assert_v", "failed"]),
    "search": ("mb_search, mb_header, mb_latch6",
               ["code_after_por", "code_after_search", "hold_changes", "p_idle_pw", "vddl_drop_mv"]),
}
LONGEST = ["search", "t1"]

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def crossed_config():
    """The project's configuration with the crossed corners and the search bench added."""
    lines = [f'include = "{CONFIG}"', 'name = "mainboost-crossed"', ""]
    for name, process, vdd, temp, passives, _ in CROSSINGS:
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}"]
        lines += [f'{part} = "{passives}"' for part in ("res", "cap", "hbt")] + [""]
    lines += ["[[bench]]", 'name = "search"', 'deck = "benches/search.sp"', "minutes = 60", ""]
    path = OUT / "crossed.toml"
    path.write_text("\n".join(lines))
    subprocess.run(["signoff", "validate", str(path.relative_to(ROOT))], cwd=ROOT, check=True,
                   stdout=subprocess.DEVNULL)
    return path.relative_to(ROOT)


def newest_source():
    paths = [path for folder in SOURCES for path in (ROOT / folder).rglob("*") if "__pycache__" not in path.parts]
    return max(path.stat().st_mtime for path in paths if path.is_file())


def locked_configuration(mode):
    """Run or read the locked configuration: (how, report, values)."""
    report_path = MAIN_OUT / "report.json"
    if mode == "skip":
        return "was not run, because make corners was called with --skip-main", None, []
    fresh = report_path.exists() and report_path.stat().st_mtime > newest_source()
    if mode == "run" or not fresh:
        print(f"corners: signoff run {CONFIG}", flush=True)
        subprocess.run(["signoff", "run", CONFIG, "-j", "2"], cwd=ROOT)
        how = f"ran in this make corners (`signoff run {CONFIG}`)"
    else:
        how = f"was read from its last run (`signoff run {CONFIG}`), whose report is newer than every source"
    if not report_path.exists():
        return how + ", which wrote no report", None, []
    values_path = MAIN_OUT / "spec/values.csv"
    values = list(csv.DictReader(values_path.open())) if values_path.exists() else []
    return how, json.loads(report_path.read_text()), values


def simulate(config, crossing, bench):
    name, _, vdd, temp, _, _ = crossing
    out = OUT / f"{name}.{bench}"
    command = ["signoff", "sim", str(config), bench, "--corner", name, "--at", f"vdd={vdd}",
               "--at", f"temp={temp}", "-j", "1", "--out", str(out.relative_to(ROOT))]
    start = time.time()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    seconds = time.time() - start
    log = OUT / "logs" / f"{name}.{bench}.txt"
    log.write_text(f"$ {' '.join(command)}\nexit {result.returncode}, {seconds:.0f} s\n" + result.stdout + result.stderr)
    print(f"corners: {bench} at {name}, exit {result.returncode}, {seconds:.0f} s", flush=True)


def outcome(crossing, bench):
    """Figures, row verdicts and what went wrong, from one crossed run's log."""
    log = OUT / "logs" / f"{crossing[0]}.{bench}.txt"
    if not log.exists():
        return {}, [], "not run"
    text = log.read_text()
    figures, rows = {}, []
    for line in text.splitlines():
        if line.startswith(f"{bench} {crossing[0]}"):
            figures.update(re.findall(rf"(\w+)=({NUMBER})(?=,|$)", line.split(": ", 1)[-1]))
        match = re.match(r"row (\w+), ([^:]+): (.*)", line)
        if match:
            rows.append(match.groups())
    exit_code = int(re.search(r"^exit (-?\d+)", text, re.M).group(1))
    missed = [row for row in rows if not row[1].startswith("met")]
    if all(name in figures for name in BENCHES[bench][1]) and (exit_code == 0 or missed):
        return figures, rows, ""
    said = [line.split(": ", 1)[-1] for line in text.splitlines() if line.startswith(f"{bench} {crossing[0]}")]
    said = [re.sub(r"^ngspice: |; see .*$", "", line) for line in said if not re.search(rf"=({NUMBER})(,|$)", line)]
    stops = said or re.findall(r"(?:ERROR|[Ee]rror:|missed measurement).*", text)
    reason = "; ".join(dict.fromkeys(stop.strip() for stop in stops[:2])) or "no figures"
    return figures, rows, f"stopped (exit {exit_code}): {reason}"


def number(text):
    return f"{float(text):.4g}"


def cell(text):
    return str(text).replace("|", "/")


def locked_section(how, report, values):
    lines = ["## Locked corners and mismatch samples", "",
             f"Every bench of `{CONFIG}` at tt, ss_cold and ff_hot, and the rows with samples at tt. "
             f"The locked configuration {how}.", ""]
    if report is None:
        return lines, ["locked configuration: not run"]
    settings = tomllib.loads((ROOT / CONFIG).read_text()) | tomllib.loads((ROOT / "signoff/mainboost.limits.toml").read_text())
    figure_of = {row["name"]: row["figure"] for row in settings.get("spec", [])}
    lines += [f"Verdict: {report['verdict']}.", "", "| row | figure | where | value | unit |", "|---|---|---|---|---|"]
    lines += [f"| {value['row']} | {figure_of.get(value['row'], '')} | {cell(value['where'])} | {number(value['value'])} "
              f"| {value['unit']} |" for value in values]
    lines += ["", "| check | item | status | result |", "|---|---|---|---|"]
    failures = []
    for check, result in report["checks"].items():
        for item in result.get("items", []):
            status = item["status"] + " (pending)" * ("pending" in item)
            lines.append(f"| {check} | {item['name']} | {status} | {cell(item['text'])} |")
            if item["status"] != "pass":
                failures.append(f"{check} {item['name']}: {item['status']}, {item['text']}")
    return lines + [""], failures


def crossed_section(config):
    lines = ["## Crossed corners", "",
             "The locked corners pair slow process with the cold end and the low supply, and fast process with "
             "the hot end and the high supply, each with its passives on the same side. The crossed corners take "
             "other pairings that the specification's ranges allow. Each block's shortest bench runs once at each "
             f"of them, by `signoff sim {config} BENCH --corner NAME --at vdd=V --at temp=T`, so the supply and "
             "temperature are the crossed corner's even where a row states other conditions. A row verdict is "
             "that row's limit applied at the crossed corner.", "",
             "| corner | process | supply | temperature | resistors, capacitors, HBT | crosses |",
             "|---|---|---|---|---|---|"]
    lines += [f"| {name} | {process} | {vdd} V | {temp} °C | {passives} | {about} |"
              for name, process, vdd, temp, passives, about in CROSSINGS]
    lines.append("")

    failures = []
    for bench, (cells, wanted) in BENCHES.items():
        lines += [f"### {bench} ({cells})", "", "| corner | " + " | ".join(wanted) + " | result |",
                  "|---" * (len(wanted) + 2) + "|"]
        for crossing in CROSSINGS:
            figures, rows, stopped = outcome(crossing, bench)
            shown = [number(figures[name]) if name in figures else "" for name in wanted]
            verdicts = [f"{row} {status}" for row, status, _ in rows]
            result = "; ".join([stopped] * bool(stopped) + verdicts) or "ran, no row"
            lines.append(f"| {crossing[0]} | " + " | ".join(shown) + f" | {cell(result)} |")
            if stopped:
                failures.append(f"{bench} at {crossing[0]}: {stopped}")
            failures += [f"{bench} at {crossing[0]}: {row} {status}, {text}" for row, status, text in rows
                         if not status.startswith("met")]
        lines.append("")
    return lines, failures


def main():
    parser = argparse.ArgumentParser(description="locked and crossed corners into doc/corners.md")
    group = parser.add_mutually_exclusive_group()
    group.add_argument("--run-main", action="store_true", help="run the locked configuration even if its report is fresh")
    group.add_argument("--skip-main", action="store_true", help="leave the locked configuration out")
    parser.add_argument("--reuse", action="store_true", help="read the crossed runs' last logs instead of simulating")
    parser.add_argument("--bench", action="append", choices=list(BENCHES),
                        help="simulate only this bench at the crossed corners and read the others' last logs")
    parser.add_argument("--jobs", type=int, default=2, help="crossed runs at a time")
    args = parser.parse_args()

    (OUT / "logs").mkdir(parents=True, exist_ok=True)
    how, report, values = locked_configuration("skip" if args.skip_main else "run" if args.run_main else "auto")
    print(f"corners: locked configuration {how}", flush=True)

    config = crossed_config()
    if not args.reuse:
        benches = sorted(args.bench or BENCHES, key=lambda bench: bench not in LONGEST)
        runs = [(crossing, bench) for bench in benches for crossing in CROSSINGS]
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            list(pool.map(lambda run: simulate(config, *run), runs))

    locked, locked_failures = locked_section(how, report, values)
    crossed, crossed_failures = crossed_section(config)
    failures = locked_failures + crossed_failures
    lines = ["# Corners", "", "Generated by `scripts/corners.py` (`make corners`). Edits are lost at the next run.", ""]
    lines += locked + crossed + ["## Failures", ""] + ([f"- {cell(failure)}" for failure in failures] or ["None."])
    DOC.write_text("\n".join(lines) + "\n")
    print(f"corners: wrote {DOC.relative_to(ROOT)}, {len(failures)} failures")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
