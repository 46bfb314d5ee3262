#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import run  # noqa: E402

SHIFT_STEP = 6e-12
SHIFT_STEPS = 10
HOLD_RATIO = 0.8


class SkewError(Exception):
    pass


def read_line(path):
    try:
        points = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SkewError(f"{path}: {error}") from None
    if points.shape[0] < 2 or points.shape[1] != 2 or np.any(np.diff(points[:, 0]) <= 0):
        raise SkewError(f"{path}: not a waveform of time and voltage")
    return points


def skew_line(points, shift):
    """The line with its falling edges moved by `shift` seconds, or its rising edges by -`shift`.

    The delayed copy is laid over the line, so both edges keep their shape and the rails stay.
    A positive shift lengthens the high phase.
    """
    time, volts = points[:, 0], points[:, 1]
    if shift == 0:
        return points.copy()
    delay = abs(shift)
    grid = np.union1d(time, time[time + delay <= time[-1]] + delay)
    now = np.interp(grid, time, volts)
    delayed = np.interp(grid - delay, time, volts)
    combined = np.maximum(now, delayed) if shift > 0 else np.minimum(now, delayed)
    return np.column_stack((grid, combined))


def tolerance(results, limit=SHIFT_STEPS, ratio=HOLD_RATIO):
    """Line duties at either end of the unbroken run of shifts around zero that hold the plate.

    `results` maps each shift to (line duty, plate amplitude). A shift holds while its plate is at
    `ratio` of the unshifted plate or more, and a run that holds at shift `limit` ends the sweep.
    """
    if 0 not in results:
        raise SkewError("no run on the unshifted line")
    nominal = results[0][1]
    if nominal <= 0:
        raise SkewError("the plate does not switch on the unshifted line")
    ends = {}
    for sign in (-1, 1):
        shifts = sorted((shift for shift in results if shift * sign > 0), key=abs)
        held = 0
        for shift in shifts:
            if results[shift][1] < ratio * nominal:
                break
            held = shift
        ends[sign] = held
    low, high = results[ends[-1]][0], results[ends[1]][0]
    if low > high:
        raise SkewError("the line duty falls as the high phase grows")
    return {
        "line_duty_pct": results[0][0],
        "line_duty_low_pct": low,
        "line_duty_high_pct": high,
        "edge_reached": int(max(-ends[-1], ends[1]) >= limit),
    }


def main():
    try:
        folder, header, netlist, corner = run.signoff_environment()
        line = read_line(run.recorded_line(corner))
        results = {}
        rows = []
        for sign in (1, -1):
            for step in range(0 if sign > 0 else 1, SHIFT_STEPS + 1):
                shift = sign * step
                path = folder / f"line_{shift:+d}.txt"
                np.savetxt(path, skew_line(line, shift * SHIFT_STEP), fmt="%.6e %.5f")
                figures = run.simulate(folder, header, netlist, path, f"slice_{shift:+d}")
                results[shift] = (float(figures["line_duty_pct"]), float(figures["plate_v"]))
                rows.append(f"{shift * SHIFT_STEP * 1e12:.0f},{figures['line_duty_pct']},{figures['plate_v']},"
                            f"{figures['duty_pct']},{figures['pout_dbm']}")
                if results[shift][1] < HOLD_RATIO * results[0][1]:
                    break
        (folder / "skew.csv").write_text("shift_ps,line_duty_pct,plate_v,duty_pct,pout_dbm\n"
                                         + "\n".join(sorted(rows, key=lambda row: float(row.split(",")[0]))) + "\n")
        figures = tolerance(results)
    except (run.RunError, SkewError, OSError) as error:
        print(f"skew: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
