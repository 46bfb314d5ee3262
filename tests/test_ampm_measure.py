import math
import re

import pytest

from test_bench_measures import run_case

# Window 0 is code 31, window k code 31 - k, window 31 code 31 again.
CODES = [31] + list(range(30, 0, -1)) + [31]


FIRST = HOLD = 4e-9
EDGE = 1e-12


def steps(values):
    """A PWL that holds values[k] through window k, which ends at FIRST + k HOLD."""
    points = [(0.0, values[0])]
    for window, value in enumerate(values[1:], start=1):
        change = FIRST + (window - 1) * HOLD
        points += [(change, points[-1][1]), (change + EDGE, value)]
    return " ".join(f"{time:.6e} {value:.6f}" for time, value in points)


def ampm_case(tmp_path, phases, amplitude=1.0, load="let load = v(out)"):
    amplitudes = [amplitude * (0.5 if code == 1 else 1.0) for code in CODES]
    return run_case(tmp_path, "ampm_signals.spice", {"PHASE": steps(phases), "AMPLITUDE": steps(amplitudes),
                                                     "LOAD": load})


def by_code(phase_of_code, returned=None):
    phases = [phase_of_code(code) for code in CODES]
    if returned is not None:
        phases[-1] = returned
    return phases


# KNOWN ANSWERS
def test_phase_that_lags_one_degree_a_code(tmp_path):
    log, figures = ampm_case(tmp_path, by_code(lambda code: -(31 - code)))
    assert figures["ampm_deg"] == pytest.approx(30.0, abs=0.1), log
    assert figures["phase16_deg"] == pytest.approx(-15.0, abs=0.1)
    assert figures["return_deg"] == pytest.approx(0.0, abs=0.1)


def test_power_at_codes_31_and_1(tmp_path):
    log, figures = ampm_case(tmp_path, by_code(lambda code: 0.0), amplitude=1.0)
    assert figures["pout31_dbm"] == pytest.approx(10.0, abs=0.02), log
    assert figures["pout1_dbm"] == pytest.approx(10.0 + 20 * math.log10(0.5), abs=0.02)


def test_phase_across_the_wrap(tmp_path):
    # Code 31 sits at 170 degrees and code 1 at 190, which reads -170.
    log, figures = ampm_case(tmp_path, by_code(lambda code: 170 + 20 * (31 - code) / 30))
    assert figures["ampm_deg"] == pytest.approx(20.0, abs=0.1), log
    assert figures["phase16_deg"] == pytest.approx(10.0, abs=0.1)


# WORST IN EITHER ORDER
@pytest.mark.parametrize("low, high", [(5, 20), (20, 5)])
def test_spread_takes_the_lead_and_the_lag(tmp_path, low, high):
    log, figures = ampm_case(tmp_path, by_code(lambda code: {low: -20.0, high: 10.0}.get(code, 0.0)))
    assert figures["ampm_deg"] == pytest.approx(30.0, abs=0.1), log


def test_code_31_after_the_sweep_is_not_in_the_spread(tmp_path):
    log, figures = ampm_case(tmp_path, by_code(lambda code: 0.0, returned=45.0))
    assert figures["ampm_deg"] == pytest.approx(0.0, abs=0.1), log
    assert figures["return_deg"] == pytest.approx(45.0, abs=0.1)


# MISSING INPUT
def test_missing_load_vector_fails(tmp_path):
    log, figures = ampm_case(tmp_path, by_code(lambda code: 0.0), load="")
    assert re.search(r"(?im)^error", log) or "is not available" in log
    assert "ampm_deg" not in figures
