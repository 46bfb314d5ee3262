#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches" / "slice"))
import cut  # noqa: E402

SLICE = 15
FIGURES = ("pout_dbm", "pout_drift_db", "supply_mw", "se_pct", "plate_v", "duty_pct", "slice_mw", "line_duty_pct")
FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*(\S+)")
FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|singular matrix"
                     r"|no such vector|could not find a valid modelname|unknown subckt|unable to open"
                     r"|is not available|cannot open", re.IGNORECASE | re.MULTILINE)


def netlist_text(path, depth=0):
    """The netlist with its .include lines read in place."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^\.include\s+\"?([^\"\s]+)\"?", line.strip(), re.IGNORECASE)
        if match and depth < 4:
            included = Path(match.group(1))
            if not included.is_absolute():
                included = Path(path).parent / included
            lines.append(netlist_text(included, depth + 1))
        else:
            lines.append(line)
    return "\n".join(lines)


class RunError(Exception):
    pass


def simulate(folder, header, netlist, line, name="slice"):
    """Figures of one run of the slice deck on the LO line in the file `line`."""
    try:
        sliced = cut.cut(netlist_text(netlist), SLICE)
    except (cut.CutError, OSError) as error:
        raise RunError(str(error)) from None
    (folder / "slice_cut.spice").write_text(sliced)

    text = (ROOT / "benches" / "slice" / "slice.spice").read_text()
    for key, value in {"HEADER": header, "CUT": folder / "slice_cut.spice", "ROOT": ROOT, "LINE": line}.items():
        text = text.replace(f"@{key}@", str(value))
    deck = folder / f"{name}.spice"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                              env=dict(os.environ, OMP_NUM_THREADS="1"))
    output = log.read_text()
    if done.returncode != 0 or FAILURE.search(output):
        raise RunError(f"ngspice failed, see {log}")

    figures = {}
    for row in output.splitlines():
        match = FIGURE_LINE.match(row.strip())
        if match and match.group(1) in FIGURES:
            figures[match.group(1)] = match.group(2)
    missing = [figure for figure in FIGURES if figure not in figures]
    if missing:
        raise RunError(f"no {', '.join(missing)} in {log}")
    return figures


def signoff_environment():
    try:
        return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                os.environ["SIGNOFF_CORNER"])
    except KeyError as missing:
        raise RunError(f"signoff environment has no {missing}") from None


def recorded_line(corner):
    line = ROOT / "build" / "sizing" / f"lo_{corner}.txt"
    if not line.is_file():
        raise RunError(f"no recorded LO line for {corner} ({line}), see make sizing-lines")
    return line


def main():
    try:
        folder, header, netlist, corner = signoff_environment()
        figures = simulate(folder, header, netlist, recorded_line(corner))
    except RunError as error:
        print(f"slice: {error}", file=sys.stderr)
        return 1
    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
