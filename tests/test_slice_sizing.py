import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "slice"))
import cut  # noqa: E402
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


def test_cut_moves_pmos_bodies_onto_vnw_unless_kept():
    assert elements(cut.cut(ARRAY, 1))["X0"][4] == "vnw"
    assert elements(cut.cut(ARRAY, 1, bodies_on_vnw=False))["X0"][4] == "vdd"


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
