"""Magic's extracted netlist of a drawn block with the parallel fingers of each MOS device merged.

Magic writes every drawn finger as its own device, so the drawn P0 becomes 300 instances, each with
its own PSP inner nodes, and a converter cycle costs more than twice the schematic's. Fingers that
share gate, bulk, model and length and join the same two nets are one device: widths, junction
areas and perimeters add up, ng counts the fingers. Every other line, the extracted capacitors
among them, is kept as it is.

Usage: merge_fingers.py EXTRACTED MERGED"""

import re
import sys

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
# equal MIM units between the same plates become one instance with m, as the schematics have them
CAPACITORS = ("cap_cmim",)
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)$")


class NetlistError(Exception):
    pass


def number(text):
    match = VALUE.match(text)
    if not match:
        raise NetlistError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def parameters(words):
    values = {}
    for word in words:
        name, equals, text = word.partition("=")
        if not equals:
            raise NetlistError(f"a device word that is not name=value: {word!r}")
        values[name.lower()] = text
    return values


def merge(text):
    """The merged netlist, and the number of MOS devices before and after."""
    lines = []
    devices = {}
    order = []
    fingers = 0
    for line in text.splitlines():
        words = line.split()
        if line.startswith("+"):
            raise NetlistError("continuation lines are not expected in Magic's netlist")
        if words and words[0][0] in "Xx" and len(words) >= 4 and words[3] in CAPACITORS:
            values = parameters(words[4:])
            if "m" in values:
                raise NetlistError(f"{words[0]} already has m")
            key = ("capacitor", words[3], words[1], words[2], tuple(sorted(values.items())))
            if key not in devices:
                devices[key] = {"count": 0}
                lines.append(key)
            devices[key]["count"] += 1
            continue
        if not words or words[0][0] not in "Xx" or len(words) < 6 or words[5] not in MOS:
            lines.append(line)
            continue
        drain, gate, source, bulk, model = words[1:6]
        values = parameters(words[6:])
        missing = [name for name in SUMMED + ("l",) if name not in values]
        if missing:
            raise NetlistError(f"{words[0]} has no {', '.join(missing)}")
        key = (model, values["l"], gate, bulk, frozenset((drain, source)))
        fingers += 1
        if key not in devices:
            rest = {name: text for name, text in values.items() if name not in SUMMED + ("l",)}
            devices[key] = {"drain": drain, "source": source, "gate": gate, "bulk": bulk, "model": model,
                            "l": values["l"], "fingers": 0, "rest": rest, **{name: 0.0 for name in SUMMED}}
            order.append(key)
            lines.append(key)
        device = devices[key]
        swapped = drain != device["drain"]
        device["fingers"] += 1
        for name in SUMMED:
            source_name = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(name, name) if swapped else name
            device[name] += number(values[source_name])

    merged = []
    index = 0
    for line in lines:
        if isinstance(line, tuple) and line[0] == "capacitor":
            _, model, plus, minus, values = line
            words = " ".join(f"{name}={text}" for name, text in values)
            merged.append(f"Xc{index} {plus} {minus} {model} {words} m={devices[line]['count']}")
            index += 1
        elif isinstance(line, tuple):
            device = devices[line]
            rest = " ".join(f"{name}={text}" for name, text in device["rest"].items())
            merged.append(
                f"Xm{index} {device['drain']} {device['gate']} {device['source']} {device['bulk']} {device['model']} "
                f"w={device['w'] * 1e6:.6g}u l={device['l']} ng={device['fingers']} "
                f"ad={device['ad'] * 1e12:.6g}p as={device['as'] * 1e12:.6g}p "
                f"pd={device['pd'] * 1e6:.6g}u ps={device['ps'] * 1e6:.6g}u {rest}".rstrip())
            index += 1
        else:
            merged.append(line)
    if not fingers:
        raise NetlistError("no MOS device in the netlist")
    return "\n".join(merged) + "\n", fingers, len(order)


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            text = handle.read()
        if ".subckt" not in text.lower() or ".ends" not in text.lower():
            raise NetlistError(f"{argv[1]} holds no subcircuit")
        merged, fingers, devices = merge(text)
    except (OSError, NetlistError) as error:
        print(f"merge_fingers.py: {error}", file=sys.stderr)
        return 1
    header = f"* merged from {argv[1]} by layout/merge_fingers.py: {fingers} fingers into {devices} devices\n"
    with open(argv[2], "w") as handle:
        handle.write(header + merged)
    print(f"{argv[2]}: {fingers} fingers into {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
