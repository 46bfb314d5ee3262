#!/usr/bin/env python3
import argparse
import re
import statistics
import sys
from pathlib import Path

SLICES = 31
FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


class SummaryError(Exception):
    pass


def figures(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SummaryError(f"{path}: {match.group(1)} reads {match.group(2)!r}") from None
    for name in ("plate_v", "duty_pct", "slice_mw"):
        if name not in values:
            raise SummaryError(f"{path}: no {name}")
    return values


def summary(nominal, samples):
    """The weakest plate of the first 31 samples against the nominal slice's plate."""
    if len(samples) < SLICES:
        raise SummaryError(f"{len(samples)} samples, and the array holds {SLICES} slices")
    if nominal["plate_v"] <= 0:
        raise SummaryError("the nominal plate does not switch")
    drawn = samples[:SLICES]
    plates = [sample["plate_v"] for sample in drawn]
    duties = [sample["duty_pct"] for sample in drawn]
    return {
        "nominal_plate_v": nominal["plate_v"],
        "weakest_plate_v": min(plates),
        "weakest_ratio": min(plates) / nominal["plate_v"],
        "median_ratio": statistics.median(plates) / nominal["plate_v"],
        "duty_min_pct": min(duties),
        "duty_max_pct": max(duties),
        "slice_mw_mean": statistics.fmean(sample["slice_mw"] for sample in drawn),
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("nominal", type=Path)
    parser.add_argument("samples", type=Path, nargs="+")
    options = parser.parse_args()
    try:
        result = summary(figures(options.nominal), [figures(path) for path in options.samples])
    except (SummaryError, OSError) as error:
        print(f"weakest: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
