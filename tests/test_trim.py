import csv
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import trim  # noqa: E402

CORE_LOG = (CASES / "trim_core.log").read_text()


# FUNDAMENTAL AND EFFICIENCY
def test_fundamental_of_one_volt_is_ten_dbm():
    window = 8 / 2.44e9
    phase = math.radians(40)
    in_phase = 0.5 * window * math.cos(phase)
    quadrature = -0.5 * window * math.sin(phase)
    milliwatts = trim.fundamental_mw(in_phase, quadrature, window)
    assert milliwatts == pytest.approx(10.0, rel=1e-9)
    assert trim.dbm(milliwatts) == pytest.approx(10.0, abs=1e-9)


def test_core_log_known_answer():
    measures = trim.parse_measures(CORE_LOG, trim.CORE_MEASURES)
    figures = trim.macro_figures(measures, decoder_mw=0.05)
    assert figures["pout_mw"] == pytest.approx(4.9, rel=1e-4)
    assert figures["pout_dbm"] == pytest.approx(6.9020, abs=1e-3)
    assert figures["supply_mw"] == pytest.approx(16.055, rel=1e-6)
    assert figures["se_pct"] == pytest.approx(30.520, abs=1e-3)


def test_power_of_wrong_sign_fails():
    with pytest.raises(trim.TrimError):
        trim.efficiency_pct(4.9, -16.0)
    with pytest.raises(trim.TrimError):
        trim.dbm(0.0)


def test_decoder_power():
    measures = {"decoder_j": 1.2e-5 * 50e-9, "en0_v": 1.79, "en15_v": 1.8, "en30_v": 1.8}
    assert trim.decoder_mw(measures, 1.8) == pytest.approx(0.012)
    with pytest.raises(trim.TrimError):
        trim.decoder_mw(dict(measures, en15_v=0.02), 1.8)


# BEST CODE
def test_best_code_either_order():
    assert trim.best_code({3: 20.0, 7: 21.0}) == 7
    assert trim.best_code({3: 21.0, 7: 20.0}) == 3
    assert trim.best_code({7: 20.0, 3: 21.0}) == 3
    rising = {code: 10.0 + code for code in range(16)}
    assert trim.best_code(rising) == 15
    assert trim.best_code({code: 30.0 - code for code in reversed(range(16))}) == 0


def test_best_code_tie_goes_to_lower_code():
    assert trim.best_code({9: 21.0, 4: 21.0, 2: 20.0}) == 4
    assert trim.best_code({4: 21.0, 9: 21.0}) == 4


def test_best_code_of_nothing_fails():
    with pytest.raises(trim.TrimError):
        trim.best_code({})


# BROKEN LOGS
BROKEN = {
    "missing measure": ("bias_j              =  4.754130e-13 from=  1.844262e-08 to=  2.172131e-08\n", ""),
    "not a number": ("=  4.200000e-11", "=  failed"),
    "nan": ("=  4.200000e-11", "=  nan"),
    "twice": ("bias_j ", "slice_array_j       =  4.2e-11 from=  1.844262e-08 to=  2.172131e-08\nbias_j "),
    "window past the run": ("slice_array_j       =  4.200000e-11 from=  1.844262e-08 to=  2.172131e-08",
                            "slice_array_j       =  0.000000e+00 from=  1.844262e-08 to=  1.530000e-08"),
    "no window": ("=  5.737705e-10 from=  1.844262e-08 to=  2.172131e-08", "=  5.737705e-10"),
    "error line": ("No. of Data Rows", "Error: no such vector load_q\nNo. of Data Rows"),
    "aborted": ("No. of Data Rows", "doAnalyses: TRAN:  Timestep too small\nNo. of Data Rows"),
    "undefined parameter": ("No. of Data Rows", "Undefined parameter [lo_dbm]\nNo. of Data Rows"),
    "empty": (CORE_LOG, ""),
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_broken_log_fails(case):
    old, new = BROKEN[case]
    assert old in CORE_LOG
    with pytest.raises(trim.TrimError):
        trim.parse_measures(CORE_LOG.replace(old, new), trim.CORE_MEASURES)


# WHOLE BENCH WITH A STAND-IN SIMULATOR
def run_bench(tmp_path, **faults):
    tools = tmp_path / "bin"
    tools.mkdir()
    (tools / "ngspice").symlink_to(CASES / "fake_ngspice.py")
    work = tmp_path / "work"
    work.mkdir()
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text(".temp -40\n.param vdd=1.4\n")
    netlist.write_text("* cells\n")
    environment = dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}", SIGNOFF_DIR=str(work),
                       SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_VDD="1.4",
                       SIGNOFF_TEMP="-40", SIGNOFF_CORNER="slow", SIGNOFF_VREF="0.4", SIGNOFF_SEED="", **faults)
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "trim.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}
    return done, figures, work


def test_bench_known_answer(tmp_path):
    done, figures, work = run_bench(tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["trim_code"] == 11
    assert figures["pout_dbm"] == pytest.approx(6.902, abs=1e-3)
    assert figures["supply_mw"] == pytest.approx(16.015, abs=1e-3)
    assert figures["se_peak_pct"] == pytest.approx(30.596, abs=1e-3)
    assert figures["se_code0_pct"] == pytest.approx(26.901, abs=1e-3)
    assert figures["se_gain_pct"] == pytest.approx(3.695, abs=1e-3)
    assert figures["se_code16_pct"] == pytest.approx(7.649, abs=1e-3)
    assert figures["pout_code16_dbm"] == pytest.approx(0.881, abs=1e-3)
    assert figures["decoder_mw"] == pytest.approx(0.01, abs=1e-4)
    assert figures["slice_array_mw"] == pytest.approx(14.65, abs=1e-3)
    assert figures["lo_buffer_mw"] == pytest.approx(1.2, abs=1e-3)
    assert figures["se_fbb11_pct"] > figures["se_fbb10_pct"] > figures["se_fbb00_pct"]
    with open(work / "trim_sweep.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert [int(row["fbb_code"]) for row in rows] == list(range(16))
    assert [row["fbb_code"] for row in rows if row["trimmed"] == "1"] == ["11"]


@pytest.mark.parametrize("fault", [{"FAKE_FAIL": "sweep_fbb07"}, {"FAKE_FAIL": "trimmed_full"},
                                   {"FAKE_GARBLE": "trimmed_code16"}])
def test_bench_fails_on_a_failed_run(tmp_path, fault):
    done, figures, _ = run_bench(tmp_path, **fault)
    assert done.returncode != 0
    assert figures == {}


def test_bench_without_signoff_environment_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "trim.py")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert not re.search(r"^\w+ = ", done.stdout, re.M)


# CORE ON SPLIT SUPPLIES
CORE = (CASES / "core_wiring.spice").read_text()


def test_split_core():
    lines = trim.split_core(CORE).splitlines()
    assert lines == [
        ".subckt scpa_core_split vdd_lo vdd_array vdd_bias vss lo_in rf_out en0 en1 fbb0 fbb1 fbb2 fbb3 vref",
        "xlo lo_in lo vdd_lo vss lo_buffer",
        "xarr lo en0 en1 rf_out vdd_array vss vpw vnw slice_array_loaded",
        "Cwire lo vss 60f",
        "xbody vref fbb0 fbb1 fbb2 fbb3 vpw vpw vnw vnw vdd_bias vss body_bias spare=2p",
        ".ends scpa_core_split",
    ]


@pytest.mark.parametrize("old, new", [
    ("xbody vref fbb0 fbb1 fbb2 fbb3 vpw vpw vnw vnw vdd vss body_bias", "xbody vref fbb0 vdac fbb_on vdd vss well_bias"),
    ("Cwire lo vss 60f", "Cwire lo vdd 60f"),
    (".subckt scpa_core vdd vss", ".subckt scpa_core vcc vss"),
    (".ends scpa_core", ""),
    (CORE, ""),
])
def test_split_core_refuses_what_it_cannot_place(old, new):
    assert old in CORE
    with pytest.raises(trim.TrimError):
        trim.split_core(CORE.replace(old, new))


# ENABLES OF A CODE
def test_thermometer_matches_the_decoder(tmp_path):
    image = tmp_path / "map.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(CASES / "decoder_map_tb.sv"),
                    str(ROOT / "rtl" / "scpa_decoder.sv")], check=True)
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)
    rows = re.findall(r"^code (\d+) en ([01]{31})$", done.stdout, re.M)
    assert len(rows) == 32
    for code, bits in rows:
        enabled = {30 - index for index, bit in enumerate(bits) if bit == "1"}
        assert trim.thermometer(int(code)) == enabled


def test_enable_nodes_of_code_two():
    nodes = trim.enable_nodes(2).split()
    assert len(nodes) == 31
    assert [slice for slice, node in enumerate(nodes) if node == "en"] == [15, 16]
    with pytest.raises(trim.TrimError):
        trim.enable_nodes(32)
