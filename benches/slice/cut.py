#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

SLICES = 31
STATIC = {"vdd", "vss", "vpw", "vnw"}
SLICE_NET = re.compile(r"^xslice(\d+)_(\w+)$")
PLATE_NET = re.compile(r"^b(\d+)$")
ENABLE_NET = re.compile(r"^en(\d+)$")
PORTS = "lo en out rf_out vdd vss vpw vnw"


class CutError(Exception):
    pass


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def local_name(net, index):
    """The net as slice `index` sees it at full code, where every slice switches in phase."""
    match = SLICE_NET.match(net)
    if match:
        return match.group(2), int(match.group(1)) == index
    match = PLATE_NET.match(net)
    if match:
        return "out", int(match.group(1)) == index
    match = ENABLE_NET.match(net)
    if match:
        return ("en", True) if int(match.group(1)) == index else ("vdd", False)
    if net in STATIC or net in ("lo", "rf_out"):
        return net, False
    return None, False


def cut(text, index):
    """Devices of slice `index` and its capacitances, as the subcircuit slice_cut.

    A coupling to the same net of another slice carries no current at full code and is dropped.
    Each capacitance on rf_out is shared by 31, since the network that loads the cut is too.
    """
    lines = logical_lines(text)
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise CutError("no subcircuit in the extraction")
    devices, capacitors = [], []
    rf_out = {}
    for line in lines:
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            continue
        name = words[0]
        if name[0] in "Xx" and "sky130_fd_pr__" in line:
            model = next(i for i, word in enumerate(words) if word.startswith("sky130_fd_pr__"))
            nets = words[1:model]
            mapped = [local_name(net, index) for net in nets]
            if not any(own for _, own in mapped):
                continue
            if None in [local for local, _ in mapped]:
                raise CutError(f"{name}: a net of slice {index} meets an unknown net")
            terminals = [local for local, _ in mapped]
            devices.append(" ".join([name] + terminals + words[model:]))
        elif name[0] in "Cc" and len(words) >= 4:
            a, b = local_name(words[1], index), local_name(words[2], index)
            value = float(words[3])
            if "rf_out" in (words[1], words[2]):
                other = b if words[1] == "rf_out" else a
                if other[0] is None:
                    raise CutError(f"{name}: rf_out meets an unknown net")
                rf_out[other[0]] = rf_out.get(other[0], 0.0) + value / SLICES
                continue
            if not (a[1] or b[1]):
                continue
            if a[0] is None or b[0] is None:
                raise CutError(f"{name}: a net of slice {index} meets an unknown net")
            if a[0] == b[0] or {a[0], b[0]} <= STATIC:
                continue
            capacitors.append((a[0], b[0], value))
    if not devices:
        raise CutError(f"slice {index} has no devices in the extraction")

    merged = {}
    for a, b, value in capacitors:
        key = tuple(sorted((a, b)))
        merged[key] = merged.get(key, 0.0) + value
    out = [f".subckt slice_cut {PORTS}"] + devices
    for n, ((a, b), value) in enumerate(sorted(merged.items())):
        out.append(f"Cw{n} {a} {b} {value:.6g}")
    for n, (net, value) in enumerate(sorted(rf_out.items())):
        if net != "rf_out":
            out.append(f"Crf{n} rf_out {net} {value:.6g}")
    out.append(".ends slice_cut")
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("extraction", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--slice", type=int, default=15)
    options = parser.parse_args()
    try:
        text = cut(options.extraction.read_text(), options.slice)
    except (CutError, OSError) as error:
        print(f"cut: {error}", file=sys.stderr)
        return 1
    options.output.parent.mkdir(parents=True, exist_ok=True)
    options.output.write_text(f"* slice {options.slice} of {options.extraction.name}\n" + text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
