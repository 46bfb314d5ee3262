import math

import pytest

from test_bench_measures import run_case

PLATE_END = "let plate_end = v(end_node)"


def carrier_case(tmp_path, trim=1.0, steady=1.0, harmonic=0.0, supply_w=0.02, duty_end=0.3, duty_centre=0.6,
                 plate_end=PLATE_END):
    return run_case(tmp_path, "carrier_signals.spice", {
        "TRIM_AMPLITUDE": str(trim), "STEADY_AMPLITUDE": str(steady), "HARMONIC": str(harmonic),
        "SUPPLY_W": str(supply_w), "DUTY_END": str(duty_end), "DUTY_CENTRE": str(duty_centre),
        "PLATE_END": plate_end})


# KNOWN ANSWERS
def test_fundamental_of_a_sine_with_a_harmonic(tmp_path):
    log, figures = carrier_case(tmp_path, harmonic=0.3)
    assert figures["pout_mw"] == pytest.approx(10.0, rel=0.01), log
    assert figures["pout_dbm"] == pytest.approx(10.0, abs=0.05)
    assert figures["pout_trim_dbm"] == pytest.approx(10.0, abs=0.05)


def test_efficiency_from_the_supply_power(tmp_path):
    log, figures = carrier_case(tmp_path, supply_w=0.02)
    assert figures["supply_mw"] == pytest.approx(20.0, rel=0.001), log
    assert figures["se_pct"] == pytest.approx(50.0, rel=0.01)


# DRIFT SIGN, BOTH ORDERS
@pytest.mark.parametrize("trim, steady, drift", [(0.5, 1.0, 20 * math.log10(2)), (1.0, 0.5, -20 * math.log10(2))])
def test_drift_is_steady_less_trim(tmp_path, trim, steady, drift):
    log, figures = carrier_case(tmp_path, trim=trim, steady=steady)
    assert figures["pout_drift_db"] == pytest.approx(drift, abs=0.05), log
    assert figures["pout_dbm"] == pytest.approx(10 + 20 * math.log10(steady), abs=0.05)


# DUTY CYCLE, BOTH ORDERS
@pytest.mark.parametrize("end, centre", [(0.3, 0.6), (0.6, 0.3)])
def test_duty_of_each_plate(tmp_path, end, centre):
    log, figures = carrier_case(tmp_path, duty_end=end, duty_centre=centre)
    assert figures["duty_end_pct"] == pytest.approx(100 * end, abs=0.5), log
    assert figures["duty_centre_pct"] == pytest.approx(100 * centre, abs=0.5)


# MISSING INPUT
def test_missing_plate_vector_fails(tmp_path):
    log, figures = carrier_case(tmp_path, plate_end="")
    assert "vector plate_end is not available" in log
    assert "duty_end_pct" not in figures
    assert "duty_centre_pct" not in figures
