#!/usr/bin/env python3
"""make typ: the whole converter at typical for 20 cycles, through the main bench."""

import argparse
import re
import subprocess
import sys

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
INDUCTORS = {"22u": (22e-6, 1.0), "47u": (47e-6, 2.0)}


def spice_number(text):
    """A SPICE value such as 80m or 1meg, or None when it is not one."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        return None
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def fail(message):
    print(f"make typ: {message}", file=sys.stderr)
    sys.exit(2)


def main():
    parser = argparse.ArgumentParser(description="whole converter at typical")
    parser.add_argument("--code", required=True)
    parser.add_argument("--vep", required=True)
    parser.add_argument("--relec", required=True)
    parser.add_argument("--inductor", required=True)
    parser.add_argument("--check", action="store_true", help="check the arguments and stop")
    args = parser.parse_args()

    if not re.fullmatch(r"\d+", args.code) or not 0 <= int(args.code) <= 15:
        fail(f"CODE must be a t1 trim code from 0 to 15, not '{args.code}'")
    if args.inductor.lower() not in INDUCTORS:
        fail(f"L must be 22u or 47u, not '{args.inductor}'")
    vep = spice_number(args.vep)
    if vep is None or vep <= 0:
        fail(f"VEP is not a positive voltage: '{args.vep}'")
    relec = spice_number(args.relec)
    if relec is None or relec <= 0:
        fail(f"RELEC is not a positive resistance: '{args.relec}'")
    lind, resr = INDUCTORS[args.inductor.lower()]
    if args.check:
        return 0

    at = f"vep={vep:g},relec={relec:g},lind={lind:g},resr={resr:g},fclk=12.8,tcode={int(args.code)}"
    command = ["signoff", "sim", "signoff/mainboost.toml", "main", "--corner", "tt", "--at", at]
    result = subprocess.run(command, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if line.startswith("main tt"):
            figures.update((name, float(value)) for name, value in re.findall(r"(\w+)=([-+0-9.eE]+)", line))
    wanted = ("p_in_nw", "p_out_nw", "eff_pct", "z_in_mohm")
    if result.returncode != 0 or not all(name in figures for name in wanted):
        print(result.stdout + result.stderr, file=sys.stderr)
        print("make typ: the main bench gave no figures", file=sys.stderr)
        return 1
    print(f"P_in       = {figures['p_in_nw']:.3f} nW")
    print(f"P_out      = {figures['p_out_nw']:.3f} nW")
    print(f"efficiency = {figures['eff_pct']:.1f} %")
    print(f"Z_IN       = {figures['z_in_mohm']:.3f} MOhm")
    return 0


if __name__ == "__main__":
    sys.exit(main())
