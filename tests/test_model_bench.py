import cmath
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402

OMEGA = 2 * math.pi * model.LO_HZ


# NETLIST UNDER TEST
NETLIST = """* test netlist
.subckt other rf_out b1 vss
C1 rf_out vss 1p
.ends other
.subckt slice_array lo rf_out vss b0 b3
Cw1 b3 rf_out 0.7f
Cw2 rf_out
+ vss 50f
C3 rf_out lo 2e-15
C4 b0 vss 1f
X1 rf_out b3 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
.ends slice_array
"""


def test_rf_out_capacitance_splits_ground_and_plates():
    to_ground, to_plate = model.rf_out_capacitance(NETLIST)
    assert to_ground == pytest.approx(52e-15)
    assert to_plate[3] == pytest.approx(0.7e-15)
    assert sum(to_plate) == pytest.approx(0.7e-15)


def test_rf_out_capacitance_fails_without_the_cell():
    with pytest.raises(model.ModelError):
        model.rf_out_capacitance(NETLIST.replace("slice_array", "slice_row"))


def test_rf_out_capacitance_fails_on_a_garbled_value():
    with pytest.raises(model.ModelError):
        model.rf_out_capacitance(NETLIST.replace("0.7f", "seven"))


def test_spice_numbers():
    assert model.spice_number("7.1545e-16") == pytest.approx(7.1545e-16)
    assert model.spice_number("60f") == pytest.approx(60e-15)
    assert model.spice_number("12.48n") == pytest.approx(12.48e-9)
    assert model.spice_number("1meg") == pytest.approx(1e6)
    assert model.spice_number("2m") == pytest.approx(2e-3)
    with pytest.raises(model.ModelError):
        model.spice_number("n12")


def test_network_values_of_the_fixture():
    values = model.network_values((ROOT / "benches" / "output_network.spice").read_text())
    assert values["l_series"] == pytest.approx(12.48e-9)
    assert values["c_match"] == pytest.approx(0.61e-12)
    assert values["q_network"] == pytest.approx(15)
    assert values["r_load"] == pytest.approx(50)


def test_network_values_fail_without_a_default():
    text = (ROOT / "benches" / "output_network.spice").read_text().replace(" q=15", "")
    with pytest.raises(model.ModelError):
        model.network_values(text)


# BOTTOM PLATES
def plate_measures(amplitudes, delays, duration):
    measures = {}
    for slice in range(model.M):
        phase = OMEGA * delays[slice]
        measures[f"plate{slice}_i"] = amplitudes[slice] / 2 * math.cos(phase) * duration
        measures[f"plate{slice}_q"] = amplitudes[slice] / 2 * math.sin(phase) * duration
    return measures


def test_plate_phasors_known_answer():
    window = (0.0, 8 / model.LO_HZ)
    amplitudes = [1.1 + 0.01 * slice for slice in range(model.M)]
    delays = [30e-12 + 0.1e-12 * slice for slice in range(model.M)]
    found, found_delays = model.plate_phasors(plate_measures(amplitudes, delays, window[1]), window)
    assert found == pytest.approx(amplitudes, rel=1e-9)
    assert found_delays == pytest.approx(delays, rel=1e-6)


def test_plate_phasors_unwrap_about_the_centre():
    window = (0.0, 8 / model.LO_HZ)
    half_period = 0.5 / model.LO_HZ
    delays = [half_period + (1e-12 if slice % 2 else -1e-12) for slice in range(model.M)]
    _, found = model.plate_phasors(plate_measures([1.0] * model.M, delays, window[1]), window)
    assert max(found) - min(found) == pytest.approx(2e-12, rel=1e-6)


def test_plate_phasors_fail_on_a_dead_plate():
    window = (0.0, 8 / model.LO_HZ)
    amplitudes = [1.0] * model.M
    amplitudes[7] = 0.0
    with pytest.raises(model.ModelError):
        model.plate_phasors(plate_measures(amplitudes, [0.0] * model.M, window[1]), window)


# SWITCH
def switch_measures(state, ohms, test_current, idle):
    measures = {f"v_{state}_idle_nom": idle}
    for index, share in enumerate(model.LOAD_SHARES):
        drop = ohms(share * test_current) * share * test_current
        measures[f"v_{state}_load{index + 1}_nom"] = idle - drop if state == "up" else idle + drop
    return measures


@pytest.mark.parametrize("state, idle", [("up", 1.8), ("down", 0.0)])
def test_chord_resistance_known_answer(state, idle):
    points = model.chord_resistance(switch_measures(state, lambda current: 900 + 1e6 * current, 4e-4, idle),
                                    state, "nom", 4e-4)
    assert [current for current, _ in points] == pytest.approx([1e-4, 2e-4, 3e-4, 4e-4])
    assert model.resistance_at(points, 2.5e-4) == pytest.approx(1150)
    assert model.resistance_at(list(reversed(points)), 2.5e-4) == pytest.approx(1150)


def test_resistance_outside_the_tested_currents_fails():
    points = [(1e-4, 1000.0), (4e-4, 1300.0)]
    with pytest.raises(model.ModelError):
        model.resistance_at(points, 5e-4)


def test_fit_on_resistance_known_answer():
    k, vt, gamma = 6e-4, 0.55, 0.3

    def ohms(vdd, vbb):
        return 1 / (k * (vdd - vt + gamma * vbb))

    found = model.fit_on_resistance(ohms(1.8, 0), ohms(1.6, 0), ohms(1.8, 0.4), 1.8, 1.6, 0.4)
    assert found == pytest.approx((k, vt, gamma), rel=1e-9)
    doubled = model.fit_on_resistance(ohms(1.8, 0) / 2, ohms(1.6, 0) / 2, ohms(1.8, 0.4) / 2, 1.8, 1.6, 0.4)
    assert doubled[0] == pytest.approx(2 * k)


def test_fit_on_resistance_fails_when_supply_does_not_help():
    with pytest.raises(model.ModelError):
        model.fit_on_resistance(1000, 900, 800, 1.8, 1.6, 0.4)


def test_fit_leakage_known_answer():
    nominal = 2e-9
    biased = nominal * math.exp(0.4 / 0.1)
    low = nominal * math.exp(-0.2 / 0.3)
    assert model.fit_leakage(nominal, low, biased, 1.8, 1.6, 0.4) == pytest.approx((nominal, 0.1, 0.3))
    with pytest.raises(model.ModelError):
        model.fit_leakage(nominal, 0.0, biased, 1.8, 1.6, 0.4)


# MODEL OUTPUT
def model_rows(phases):
    lines = []
    for code in range(32):
        lines.append(f"row {code} {code} {code / 10:.6e} 1.000000e+01 {phases.get(code, 0.0):.6e} 1.0e+00 2.0e-04 "
                     f"{code * 1e-5:.6e}")
    return "\n".join(lines)


def test_read_model_rows():
    rows = model.read_model_rows(model_rows({31: -141.0}))
    assert rows[31]["load_phase_deg"] == pytest.approx(-141.0)
    assert rows[20]["pout_dbm"] == pytest.approx(2.0)
    assert rows[5]["enabled"] == 5
    assert rows[20]["switch_loss_w"] == pytest.approx(2e-4)


def test_read_model_rows_fails_on_a_missing_code_or_nan():
    text = model_rows({})
    with pytest.raises(model.ModelError):
        model.read_model_rows(text.replace("row 17 ", "rwo 17 "))
    with pytest.raises(model.ModelError):
        model.read_model_rows(text.replace("row 3 3 3.000000e-01", "row 3 3 nan"))


def test_ampm_is_the_spread_about_code_31():
    phases = {code: -141.0 for code in range(1, 32)}
    phases[4] = -138.0
    phases[9] = -143.5
    assert model.ampm_deg(phases) == pytest.approx(5.5)
    swapped = dict(phases)
    swapped[4], swapped[9] = -143.5, -138.0
    assert model.ampm_deg(swapped) == pytest.approx(5.5)


def test_ampm_unwraps_across_180_degrees():
    phases = {code: 179.0 for code in range(1, 32)}
    phases[2] = -179.0
    assert model.ampm_deg(phases) == pytest.approx(2.0)


# CORE RUN FIGURES
def test_weakest_plate_ratio_in_either_order():
    amplitudes = [0.8] * 31
    amplitudes[3] = 0.2
    amplitudes[29] = 0.4
    assert model.weakest_ratio(amplitudes) == pytest.approx(0.25)
    assert model.weakest_ratio(list(reversed(amplitudes))) == pytest.approx(0.25)
    assert model.weak_slices(amplitudes) == [3]
    assert model.weak_slices(amplitudes, share=0.6) == [3, 29]


def test_duty_of_a_known_high_time():
    window = (0.0, 8 / model.LO_HZ)
    assert model.duty_pct(4.4 / model.LO_HZ, window) == pytest.approx(55.0)
    assert model.duty_pct(3.6 / model.LO_HZ, window) == pytest.approx(45.0)


def test_slice_energy_takes_off_the_network_switch_and_leakage():
    periods = 8.0
    # 31 slices of 100 fJ, 2 mW into the network and 1 mW of switch loss, no leakage
    array_j = periods * (31 * 100e-15 + 3e-3 / model.LO_HZ)
    network_j = periods * 2e-3 / model.LO_HZ
    assert model.slice_energy(array_j, network_j, 1e-3, 0.0, periods) == pytest.approx(100e-15)
    with pytest.raises(model.ModelError):
        model.slice_energy(network_j, array_j, 1e-3, 0.0, periods)


def test_a_failed_fit_names_the_plates_and_the_line_duty():
    bench = object.__new__(model.ModelBench)
    window = model.CORE_WINDOW
    amplitudes = [0.8] * 31
    amplitudes[30] = 0.1
    run = plate_measures(amplitudes, [0.0] * model.M, window[1] - window[0])
    bench.loaded = {model.FBB_REF: run | {"lo_high_s": 0.58 * (window[1] - window[0])}}
    summary = bench.plate_summary()
    assert "0.1 to 0.8 V, median 0.8 V" in summary
    assert "slices 30 below half the median" in summary
    assert "LO line duty 58.0%" in summary


# SOURCES BEHIND THE SWITCH
WINDOW = (0.0, 8 / model.LO_HZ)


def integrals(value):
    """The integrals of v cos(wt) and v sin(wt) over WINDOW for the complex amplitude value."""
    duration = WINDOW[1] - WINDOW[0]
    return value.real * duration / 2, -value.imag * duration / 2


def loaded_measures(plates, rf):
    measures = {}
    for slice, value in plates.items():
        measures[f"plate{slice}_i"], measures[f"plate{slice}_q"] = integrals(value)
    measures["rf_i"], measures["rf_q"] = integrals(rf)
    return measures


def test_phasor_of_a_delayed_cosine():
    # v = 0.6 cos(wt - 0.5), from its integrals written out over eight whole periods
    duration = WINDOW[1] - WINDOW[0]
    in_phase, quadrature = 0.6 * math.cos(0.5) * duration / 2, 0.6 * math.sin(0.5) * duration / 2
    assert model.phasor(in_phase, quadrature, WINDOW) == pytest.approx(0.6 * cmath.exp(-0.5j), rel=1e-12)


def test_source_adds_the_drop_of_both_currents():
    c_unit = [10e-15] * model.M
    plates = {3: 1.0 + 0j, 4: 0.5j}
    measures = loaded_measures(plates, rf=0.2 + 0j)
    sources = model.source_phasors(measures, WINDOW, c_unit, 5e-15, 1000.0, [3, 4])
    for slice, plate in plates.items():
        current = 1j * OMEGA * (10e-15 * (plate - 0.2) + 5e-15 * plate)
        assert sources[slice] == pytest.approx(plate + 1000.0 * current, rel=1e-9)
    assert set(sources) == {3, 4}


def test_source_of_a_dead_plate_fails():
    measures = loaded_measures({3: 0j}, rf=0.2 + 0j)
    with pytest.raises(model.ModelError):
        model.source_phasors(measures, WINDOW, [10e-15] * model.M, 5e-15, 1000.0, [3])


def test_hold_admittance_known_answer():
    # A plate held by 1 kohm with 8 fF to ground: the unit capacitor's current from rf_out flows
    # into both, so V_b (G + jwC) = jwC_u (V_rf - V_b).
    c_unit, hold = 10e-15, 1e-3 + 1j * OMEGA * 8e-15
    rf = 0.3 + 0.1j
    plate = 1j * OMEGA * c_unit * rf / (hold + 1j * OMEGA * c_unit)
    measures = loaded_measures({slice: plate for slice in range(5)}, rf)
    found = model.hold_admittance(measures, WINDOW, [c_unit] * model.M, range(5))
    assert found == pytest.approx(hold, rel=1e-9)


def test_hold_admittance_of_a_driven_plate_fails():
    # A plate that moves against rf_out, as an enabled one does, reads a negative conductance.
    measures = loaded_measures({0: 1.0 + 0j}, rf=0.1 + 0j)
    with pytest.raises(model.ModelError):
        model.hold_admittance(measures, WINDOW, [10e-15] * model.M, [0])


def test_amplitudes_and_delays_of_the_sources():
    sources = {slice: (1 + 0.01 * slice) * cmath.exp(-1j * OMEGA * (20e-12 + 0.1e-12 * slice))
               for slice in range(model.M)}
    amplitudes, delays = model.amplitudes_delays(sources)
    assert amplitudes == pytest.approx([1 + 0.01 * slice for slice in range(model.M)], rel=1e-9)
    assert delays == pytest.approx([20e-12 + 0.1e-12 * slice for slice in range(model.M)], rel=1e-6)


def test_shift_points_known_answer():
    full = {slice: cmath.exp(-1j * 0.1 * slice) for slice in range(model.M)}
    late = cmath.exp(-1j * OMEGA * 5e-12)
    lower = {8: {slice: 0.9 * late * full[slice] for slice in range(8)}, 1: {15: 0.8 * full[15]}}
    points = model.shift_points(full, lower)
    assert [count for count, _, _ in points] == [1, 8, 31]
    assert points[0][1:] == pytest.approx((0.8, 0.0), abs=1e-15)
    assert points[1][1] == pytest.approx(0.9) and points[1][2] == pytest.approx(5e-12, rel=1e-9)
    assert points[2][1:] == (1.0, 0.0)


def test_shift_points_fail_without_a_source():
    with pytest.raises(model.ModelError):
        model.shift_points({15: 1.0}, {1: {}})


@pytest.mark.parametrize("lead", [10.0, -10.0])
def test_phase_difference_sign(lead):
    late = cmath.exp(1j * math.radians(170.0))
    assert model.phase_difference_deg(late * cmath.exp(1j * math.radians(lead)), late) == pytest.approx(lead)
