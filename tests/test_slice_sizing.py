import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "slice"))
import cut  # noqa: E402
import skew  # noqa: E402
import weakest  # noqa: E402

ARRAY = (ROOT / "tests" / "cases" / "slice_cut_array.spice").read_text()


def elements(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line[:1] in "XC"}


# CUT OF ONE SLICE
def test_cut_keeps_the_slice_devices_and_names_its_nets():
    devices = elements(cut.cut(ARRAY, 1))
    assert set(name for name in devices if name.startswith("X")) == {"X0", "X1", "X2", "X3", "X4", "X5"}
    assert devices["X1"][1:5] == ["nout", "lo", "nmid", "vss"]
    assert devices["X2"][1:5] == ["nmid", "en", "vss", "vss"]
    assert devices["X5"][1:3] == ["rf_out", "out"]


def test_cut_keeps_each_body_as_extracted():
    assert elements(cut.cut(ARRAY, 1))["X0"][4] == "vdd"


def test_cut_returns_couplings_to_the_slice_own_nets():
    capacitors = {tuple(sorted(words[1:3])): float(words[3])
                  for name, words in elements(cut.cut(ARRAY, 1)).items() if name.startswith("C")}
    # the same net of a neighbour carries no current, and another slice's enable is static
    assert ("nout", "nout") not in capacitors
    assert capacitors[("b", "nout")] == pytest.approx(2e-16)
    assert capacitors[("nout", "vdd")] == pytest.approx(4e-16)
    assert capacitors[("nout", "vss")] == pytest.approx(5e-16)
    assert capacitors[("lo", "nout")] == pytest.approx(6e-16)
    assert ("out", "out") not in capacitors
    # rf_out keeps a 31st of its wiring
    assert capacitors[("rf_out", "vss")] == pytest.approx(1e-15)
    assert capacitors[("out", "rf_out")] == pytest.approx(3e-17)


def test_cut_of_a_slice_that_is_not_drawn_fails():
    with pytest.raises(cut.CutError):
        cut.cut(ARRAY, 7)


def test_cut_of_a_garbled_netlist_fails():
    with pytest.raises(cut.CutError):
        cut.cut("X0 xslice1_nout lo vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15\n", 1)


# WEAKEST OF 31
def log(tmp_path, name, plate, duty=50.0, power=0.4):
    path = tmp_path / name
    path.write_text(f"pout_dbm = 0.5\nplate_v = {plate}\nduty_pct = {duty}\nslice_mw = {power}\n")
    return path


def test_weakest_against_the_nominal(tmp_path):
    samples = [weakest.figures(log(tmp_path, f"s{k}.log", 0.8 + 0.001 * k, 40 + k)) for k in range(40)]
    samples[5] = weakest.figures(log(tmp_path, "weak.log", 0.4, 44.0))
    samples[35] = weakest.figures(log(tmp_path, "late.log", 0.1))
    result = weakest.summary(weakest.figures(log(tmp_path, "nominal.log", 0.8)), samples)
    assert result["weakest_plate_v"] == pytest.approx(0.4)
    assert result["weakest_ratio"] == pytest.approx(0.5)
    assert result["duty_min_pct"] == pytest.approx(40.0)
    assert result["duty_max_pct"] == pytest.approx(70.0)
    assert result["slice_mw_mean"] == pytest.approx(0.4)


def test_weakest_needs_31_samples(tmp_path):
    samples = [weakest.figures(log(tmp_path, f"s{k}.log", 0.8)) for k in range(30)]
    with pytest.raises(weakest.SummaryError):
        weakest.summary(weakest.figures(log(tmp_path, "nominal.log", 0.8)), samples)


def test_weakest_refuses_a_log_without_its_plate(tmp_path):
    path = tmp_path / "broken.log"
    path.write_text("duty_pct = 50\nslice_mw = 0.4\n")
    with pytest.raises(weakest.SummaryError):
        weakest.figures(path)
    path.write_text("plate_v = nan(\nduty_pct = 50\nslice_mw = 0.4\n")
    with pytest.raises(weakest.SummaryError):
        weakest.figures(path)


# LINE-DUTY SKEW

PERIOD = 1 / 2.44e9


def trapezoid(duty=0.5, edge=50e-12, periods=4, step=1e-12):
    time = np.arange(0, periods * PERIOD, step)
    phase = np.mod(time, PERIOD)
    high = duty * PERIOD
    volts = np.clip(np.minimum(phase / edge, (high + edge - phase) / edge), 0, 1) * 1.4
    return np.column_stack((time, volts))


def duty_of(points):
    time, volts = points[:, 0], points[:, 1]
    window = (time >= PERIOD) & (time < 3 * PERIOD)
    high = np.trapezoid((volts[window] > 0.7).astype(float), time[window])
    return high / (2 * PERIOD)


def test_skew_moves_the_duty_by_the_shift_and_keeps_the_rails():
    line = trapezoid()
    longer = skew.skew_line(line, 41e-12)
    shorter = skew.skew_line(line, -41e-12)
    assert duty_of(line) == pytest.approx(0.5, abs=0.003)
    assert duty_of(longer) == pytest.approx(0.5 + 41e-12 / PERIOD, abs=0.003)
    assert duty_of(shorter) == pytest.approx(0.5 - 41e-12 / PERIOD, abs=0.003)
    for shifted in (longer, shorter):
        assert shifted[:, 1].max() == pytest.approx(1.4)
        assert shifted[:, 1].min() == pytest.approx(0.0)


def test_skew_reads_a_recorded_line_and_refuses_a_garbled_one(tmp_path):
    path = tmp_path / "line.txt"
    np.savetxt(path, trapezoid(periods=1), fmt="%.6e %.5f")
    assert skew.read_line(path).shape[1] == 2
    path.write_text("0 0\n1e-12 nan(\n")
    with pytest.raises(skew.SkewError):
        skew.read_line(path)
    path.write_text("0 0\n")
    with pytest.raises(skew.SkewError):
        skew.read_line(path)


def test_tolerance_walks_out_from_the_unshifted_line():
    results = {0: (50.0, 0.60), 1: (51.5, 0.55), 2: (53.0, 0.47), 3: (54.5, 0.58),
               -1: (48.5, 0.52), -2: (47.0, 0.49), -3: (45.5, 0.30)}
    result = skew.tolerance(results, limit=3)
    # the run at +3 holds again, but the plate already fell at +2
    assert result["line_duty_low_pct"] == pytest.approx(47.0)
    assert result["line_duty_high_pct"] == pytest.approx(51.5)
    assert result["line_duty_pct"] == pytest.approx(50.0)
    assert result["edge_reached"] == 0
    assert skew.tolerance({0: (50.0, 0.6), 1: (52.0, 0.6), -1: (48.0, 0.6)}, limit=1)["edge_reached"] == 1


def test_tolerance_refuses_swapped_or_missing_runs():
    with pytest.raises(skew.SkewError):
        skew.tolerance({0: (50.0, 0.6), 1: (48.0, 0.6), -1: (52.0, 0.6)}, limit=1)
    with pytest.raises(skew.SkewError):
        skew.tolerance({1: (52.0, 0.6), -1: (48.0, 0.6)})
    with pytest.raises(skew.SkewError):
        skew.tolerance({0: (50.0, 0.0), 1: (52.0, 0.0)})
