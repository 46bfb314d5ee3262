import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BAND = 0.005
STEPS = [(1e-6, 6e-6), (6e-6, 11e-6), (11e-6, 16e-6)]
SUPPLY = 1.8
LO_PERIOD = 1 / 2.44e9


def run_case(tmp_path, case, fields):
    text = (CASES / case).read_text().replace("$ROOT", str(ROOT))
    for key, value in fields.items():
        text = text.replace(f"@{key}@", value)
    deck = tmp_path / case
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=120)
    log = done.stdout + done.stderr
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", log)}
    return log, figures


def pwl(points):
    return " ".join(f"{time:.6e} {volts:.6f}" for time, volts in points)


# SETTLE MEASURE
def well(levels):
    """A well that starts at levels[0][1] and, in step k, rises or falls to a peak 0.5 us
    after the step and then ramps to its final value over the given time."""
    points = [(0, levels[0][0])]
    for (start, _), (_, peak, final, ramp) in zip(STEPS, levels[1:]):
        points += [(start, points[-1][1]), (start + 0.5e-6, peak), (start + 0.5e-6 + ramp, final)]
    return points


def settle_us(peak, final, ramp):
    return 1e6 * (0.5e-6 + ramp * (1 - BAND / abs(peak - final)))


def dac_steps(finals):
    points = [(0, finals[0])]
    for (start, _), final in zip(STEPS, finals[1:]):
        points += [(start, points[-1][1]), (start + 1e-9, final)]
    return points


def settle_case(tmp_path, pwell, nwell, dac, dac_vector="let dac = v(reference)"):
    return run_case(tmp_path, "settle_steps.spice", {"PWELL": pwl(well(pwell)), "NWELL": pwl(well(nwell)),
                                                     "DAC": pwl(dac_steps(dac)), "DAC_VECTOR": dac_vector})


DAC = [0.4, 0.026, 0.026, 0.4]
PWELL = [(0.4,), (0.026, 0.010, 0.024, 1.0e-6), (0.0, 0.30, 0.020, 0.4e-6), (0.4, 0.43, 0.409, 0.8e-6)]
NWELL = [(1.4,), (1.774, 1.790, 1.780, 0.6e-6), (1.8, 1.60, 1.776, 1.2e-6), (1.4, 1.36, 1.392, 0.3e-6)]


def test_settle_known_answer(tmp_path):
    log, figures = settle_case(tmp_path, PWELL, NWELL, DAC)
    assert "error:" not in log
    assert figures["pwell_us"] == pytest.approx(settle_us(0.010, 0.024, 1.0e-6), abs=0.02)
    assert figures["nwell_us"] == pytest.approx(settle_us(1.60, 1.776, 1.2e-6), abs=0.02)
    assert figures["pwell_error_mv"] == pytest.approx(1e3 * (0.409 - 0.4), abs=0.1)
    assert figures["nwell_error_mv"] == pytest.approx(1e3 * (1.392 - SUPPLY + 0.4), abs=0.1)
    assert figures["pwell_peak_v"] == pytest.approx(0.43, abs=1e-3)
    assert figures["nwell_peak_v"] == pytest.approx(SUPPLY - 1.36, abs=1e-3)


def test_settle_worst_in_either_order(tmp_path):
    # The slow step, the large error and the high peak move to the other steps.
    pwell = [(0.4,), (0.026, 0.010, 0.024, 1.0e-6), (0.0, 0.43, 0.403, 0.8e-6), (0.4, 0.42, 0.380, 1.6e-6)]
    nwell = [(1.4,), (1.774, 1.790, 1.780, 0.6e-6), (1.8, 1.36, 1.392, 0.3e-6), (1.4, 1.30, 1.396, 0.2e-6)]
    dac = [0.4, 0.026, 0.4, 0.4]
    _, figures = settle_case(tmp_path, pwell, nwell, dac)
    assert figures["pwell_us"] == pytest.approx(settle_us(0.42, 0.380, 1.6e-6), abs=0.02)
    assert figures["nwell_us"] == pytest.approx(settle_us(1.790, 1.780, 0.6e-6), abs=0.02)
    assert figures["pwell_error_mv"] == pytest.approx(1e3 * (0.380 - 0.4), abs=0.1)
    assert figures["nwell_error_mv"] == pytest.approx(1e3 * (1.392 - SUPPLY + 0.4), abs=0.1)
    assert figures["pwell_peak_v"] == pytest.approx(0.43, abs=1e-3)
    assert figures["nwell_peak_v"] == pytest.approx(SUPPLY - 1.30, abs=1e-3)


def test_settle_stuck_well_fails(tmp_path):
    stuck = [(0.4,), (0.4, 0.4, 0.4, 1e-6), (0.4, 0.4, 0.4, 1e-6), (0.4, 0.4, 0.4, 1e-6)]
    log, figures = settle_case(tmp_path, stuck, NWELL, DAC)
    assert "error:" in log
    assert "pwell_us" not in figures


def test_settle_ringing_well_settles_at_its_last_exit(tmp_path):
    # In the last step the well rings by 20 mV about its final value up to 2.5 us after the step.
    ringing = [(11.5e-6 + 0.25e-6 * k, 0.409 + (0.02 if k % 2 else -0.02)) for k in range(1, 9)]
    points = well(PWELL)[:-2] + ringing + [(13.75e-6, 0.409)]
    _, figures = run_case(tmp_path, "settle_steps.spice", {"PWELL": pwl(points), "NWELL": pwl(well(NWELL)),
                                                          "DAC": pwl(dac_steps(DAC)), "DAC_VECTOR": "let dac = v(reference)"})
    exit_time = 13.5e-6 + 0.25e-6 * (1 - BAND / 0.02)
    assert figures["pwell_us"] == pytest.approx(1e6 * (exit_time - 11e-6), abs=0.02)


def test_settle_missing_vector_fails(tmp_path):
    log, figures = settle_case(tmp_path, PWELL, NWELL, DAC, dac_vector="let dac = v(vref)")
    assert re.search(r"(?im)^error", log)
    assert "pwell_error_mv" not in figures


# LO MEASURE
def square(frequency, duty, start, stop=225e-9, edge=20e-12, high=1.8):
    points, time = [(0, 0.0), (start, 0.0)], start
    while time + 1 / frequency < stop:
        points += [(time + edge, high), (time + duty / frequency, high), (time + duty / frequency + edge, 0.0),
                   (time + 1 / frequency, 0.0)]
        time += 1 / frequency
    return points


def lo_case(tmp_path, points, saved="v(lo) v(logic)"):
    return run_case(tmp_path, "lo_line.spice", {"LINE": pwl(points), "SAVED": saved})


@pytest.mark.parametrize("duty", [0.40, 0.60])
def test_lo_known_answer(tmp_path, duty):
    log, figures = lo_case(tmp_path, square(2.44e9, duty, 50e-9))
    assert figures["ready_ns"] == pytest.approx(50, abs=1e9 * LO_PERIOD)
    assert figures["lo_duty_pct"] == pytest.approx(100 * duty, abs=1.5)


def test_lo_stuck_line_never_ready(tmp_path):
    _, figures = lo_case(tmp_path, [(0, 0.0), (220e-9, 0.0)])
    assert figures["ready_ns"] == 1000


def test_lo_free_running_line_never_ready(tmp_path):
    _, figures = lo_case(tmp_path, square(2.30e9, 0.5, 10e-9))
    assert figures["ready_ns"] == 1000


def test_lo_missing_vector_fails(tmp_path):
    log, figures = lo_case(tmp_path, square(2.44e9, 0.5, 50e-9), saved="v(lo)")
    assert re.search(r"(?im)^error", log)
    assert "lo_duty_pct" not in figures or "ready_ns" not in figures


# STARTUP WORST OF TWO RAMPS
def pair_lines(name, first, second):
    return f"let {name} = vector(2)\nlet {name}[0] = {first}\nlet {name}[1] = {second}"


def startup_case(tmp_path, ramp_us, bias_final, pwell_peak, nwell_peak, skip=None):
    pairs = {"ramp_us": ramp_us, "bias_final": bias_final, "pwell_peak": pwell_peak, "nwell_peak": nwell_peak}
    vectors = "\n".join(pair_lines(name, *pair) for name, pair in pairs.items() if name != skip)
    return run_case(tmp_path, "startup_pairs.spice", {"VECTORS": vectors})


@pytest.mark.parametrize("order", [0, 1])
def test_startup_picks_the_worst_ramp_in_either_order(tmp_path, order):
    def arrange(fast, slow):
        return (fast, slow) if order == 0 else (slow, fast)

    _, figures = startup_case(tmp_path, arrange(0.31, 1.56), arrange(4.2e-6, 2.1e-6), arrange(0.39, 0.43),
                              arrange(0.40, 0.44))
    assert figures["bias_us"] == pytest.approx(1.56)
    assert figures["bias_ua"] == pytest.approx(2.1)
    assert figures["pwell_peak_v"] == pytest.approx(0.43)
    assert figures["nwell_peak_v"] == pytest.approx(0.44)
    assert figures["bias_fast_ramp_us"] == pytest.approx(0.31 if order == 0 else 1.56)


def test_startup_counts_a_bias_up_before_the_ramp_ends_as_zero(tmp_path):
    _, figures = startup_case(tmp_path, (0.2, -30.0), (4e-6, 4e-6), (0.3, 0.3), (0.3, 0.3))
    assert figures["bias_slow_ramp_us"] == 0 and figures["bias_us"] == pytest.approx(0.2)
    _, figures = startup_case(tmp_path, (-0.5, -30.0), (4e-6, 4e-6), (0.3, 0.3), (0.3, 0.3))
    assert figures["bias_us"] == 0


def test_startup_fails_without_a_figure(tmp_path):
    log, figures = startup_case(tmp_path, (0.2, 1.0), (4e-6, 4e-6), (0.3, 0.3), (0.3, 0.3), skip="pwell_peak")
    assert "pwell_peak_v" not in figures
    assert "pwell_peak" in log and "error" in log.lower()
