import cmath
import math
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
M = 31
F_LO = 2.44e9
OMEGA = 2 * math.pi * F_LO
C_UNIT = 10e-15
R_OPT = 100.0


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "harness.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(path), str(ROOT / "tests" / "cases" / "model_harness.sv"),
                    str(ROOT / "model" / "scpa_model.sv")], check=True)
    return path


def ideal_params(path, vdd=1.8, delay=0.0, amplitude=None):
    """A lossless SCPA: ideal square-wave plates, no switch resistance, Ls tuned out, 50 ohms matched to R_OPT."""
    amplitude = (2 / math.pi) * vdd if amplitude is None else amplitude
    q = math.sqrt(R_OPT / 50 - 1)
    scalars = {"f_lo": F_LO, "vdd_ref": vdd, "vbb_ref": 0.4, "k_p": 1e6, "vt_p": 0.5, "gamma_p": 0.3,
               "k_n": 1e6, "vt_n": 0.5, "gamma_n": 0.3, "e_slice_0": 0, "e_slice_ref": 0, "e_lo": 0,
               "p_bias_off": 0, "p_bias_on": 0, "p_decoder": 0, "i_leak_0": 0, "c_par": 0, "c_plate": 0,
               "hold_ratio": 1,
               "l_series": 1 / (OMEGA ** 2 * M * C_UNIT), "c_match": q / (OMEGA * R_OPT),
               "l_match": q * 50 / OMEGA, "q_network": 1e9, "r_load": 50}
    lines = [f"{name} {value!r}" for name, value in scalars.items()]
    for slice in range(M):
        lines += [f"amp_0 {slice} {amplitude!r}", f"amp_ref {slice} {amplitude!r}", f"delay_0 {slice} {delay!r}",
                  f"delay_ref {slice} {delay!r}", f"c_unit {slice} {C_UNIT!r}"]
    path.write_text("\n".join(lines) + "\n")
    return path


def evaluate(image, params, enabled, vdd=1.8, vbb=0.0):
    done = subprocess.run(["vvp", "-n", str(image), f"+scpa_params={params}", f"+enabled={enabled}", f"+vdd={vdd}",
                           f"+vbb={vbb}"], capture_output=True, text=True)
    if done.returncode != 0 or "FATAL" in done.stdout:
        raise RuntimeError(done.stdout + done.stderr)
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}


def ideal_pout_dbm(m, vdd):
    """The SCPA's ideal output power, (2 / pi^2) (m / M)^2 Vdd^2 / R_L."""
    return 10 * math.log10(1e3 * 2 / math.pi ** 2 * (m / M) ** 2 * vdd ** 2 / R_OPT)


@pytest.mark.parametrize("m", [31, 16, 1])
def test_ideal_output_power(image, tmp_path, m):
    out = evaluate(image, ideal_params(tmp_path / "p.txt"), m)
    assert out["pout_dbm"] == pytest.approx(ideal_pout_dbm(m, 1.8), abs=0.01)


def test_ideal_drain_efficiency_at_back_off(image, tmp_path):
    m = 16
    out = evaluate(image, ideal_params(tmp_path / "p.txt"), m)
    q_loaded = 1 / (OMEGA * M * C_UNIT * R_OPT)
    efficiency = 4 * m ** 2 / (4 * m ** 2 + math.pi * m * (M - m) / q_loaded)
    assert 10 ** (out["pout_dbm"] / 10) / out["supply_mw"] == pytest.approx(efficiency, rel=1e-3)


def test_doubled_amplitude_is_caught(image, tmp_path):
    out = evaluate(image, ideal_params(tmp_path / "p.txt", amplitude=4 / math.pi * 1.8), 31)
    assert out["pout_dbm"] - ideal_pout_dbm(31, 1.8) == pytest.approx(6.02, abs=0.01)


def test_plate_delay_lags_the_load(image, tmp_path):
    early = evaluate(image, ideal_params(tmp_path / "a.txt"), 31)
    late = evaluate(image, ideal_params(tmp_path / "b.txt", delay=10e-12), 31)
    shift = (late["load_phase"] - early["load_phase"] + 180) % 360 - 180
    assert shift == pytest.approx(-math.degrees(OMEGA * 10e-12), abs=0.01)


def test_supply_scales_the_plates(image, tmp_path):
    out = evaluate(image, ideal_params(tmp_path / "p.txt"), 31, vdd=1.4)
    assert out["pout_dbm"] == pytest.approx(ideal_pout_dbm(31, 1.4), abs=0.01)


def test_body_bias_lowers_the_switch_loss(image, tmp_path):
    params = ideal_params(tmp_path / "p.txt")
    text = params.read_text().replace("k_p 1000000.0", "k_p 0.0005").replace("k_n 1000000.0", "k_n 0.0005")
    params.write_text(text)
    unbiased = evaluate(image, params, 31, vbb=0.0)
    biased = evaluate(image, params, 31, vbb=0.4)
    assert unbiased["pout_dbm"] < biased["pout_dbm"] < ideal_pout_dbm(31, 1.8)


def test_unknown_enables_give_nan(image, tmp_path):
    out = evaluate(image, ideal_params(tmp_path / "p.txt"), -1)
    assert math.isnan(out["pout_dbm"]) and math.isnan(out["supply_mw"])


@pytest.mark.parametrize("line", ["k_p 3e-4x", "k_q 3", "c_unit 31 1e-14", "c_unit 3", "k_p"])
def test_garbled_params_fail(image, tmp_path, line):
    params = ideal_params(tmp_path / "p.txt")
    params.write_text(params.read_text() + line + "\n")
    with pytest.raises(RuntimeError):
        evaluate(image, params, 31)


def test_missing_params_fail(image, tmp_path):
    with pytest.raises(RuntimeError):
        evaluate(image, tmp_path / "absent.txt", 31)


# CODE-DEPENDENT SWITCHING
def with_lines(params, lines):
    params.write_text(params.read_text() + "\n".join(lines) + "\n")
    return params


SHIFT = ["shift_count 0 1", "shift_gain 0 0.5", "shift_delay 0 10e-12",
         "shift_count 1 31", "shift_gain 1 1", "shift_delay 1 0"]


@pytest.mark.parametrize("m, gain, delay", [(31, 1.0, 0.0), (16, 0.75, 5e-12), (1, 0.5, 10e-12)])
def test_shift_points_interpolate_in_the_count(image, tmp_path, m, gain, delay):
    plain = evaluate(image, ideal_params(tmp_path / "a.txt"), m)
    shifted = evaluate(image, with_lines(ideal_params(tmp_path / "b.txt"), SHIFT), m)
    assert shifted["pout_dbm"] - plain["pout_dbm"] == pytest.approx(20 * math.log10(gain), abs=1e-6)
    lag = (plain["load_phase"] - shifted["load_phase"] + 180) % 360 - 180
    assert lag == pytest.approx(math.degrees(OMEGA * delay), abs=1e-6)


def test_file_without_shift_points_leaves_none(image, tmp_path):
    # The defaults carry shift points; a file without them must not inherit them.
    params = ideal_params(tmp_path / "p.txt")
    full, low = evaluate(image, params, 31), evaluate(image, params, 1)
    assert (full["load_phase"] - low["load_phase"] + 180) % 360 - 180 == pytest.approx(0, abs=0.01)
    assert low["pout_dbm"] == pytest.approx(ideal_pout_dbm(1, 1.8), abs=0.01)


def test_shift_points_out_of_order_fail(image, tmp_path):
    params = with_lines(ideal_params(tmp_path / "p.txt"), ["shift_count 0 31", "shift_count 1 1"])
    with pytest.raises(RuntimeError):
        evaluate(image, params, 16)


@pytest.mark.parametrize("line", ["shift_count 4 8", "shift_gain -1 1"])
def test_shift_point_out_of_range_fails(image, tmp_path, line):
    with pytest.raises(RuntimeError):
        evaluate(image, with_lines(ideal_params(tmp_path / "p.txt"), [line]), 16)


# PLATE CAPACITANCE AND HOLD RESISTANCE
def resistive_params(path, r_switch, c_plate, hold_ratio=1.0):
    """The ideal SCPA with a switch resistance of r_switch at vdd_ref and no body bias."""
    params = ideal_params(path)
    k = 1 / (r_switch * (1.8 - 0.5))
    text = params.read_text()
    for name, value in (("k_p", k), ("k_n", k), ("c_plate", c_plate), ("hold_ratio", hold_ratio)):
        text = "\n".join(f"{name} {value!r}" if line.split()[0] == name else line for line in text.splitlines())
    path.write_text(text + "\n")
    return path


def full_code_load(r_switch, c_plate):
    """The load's phasor at full code, with each source behind r_switch, the plate's capacitance and
    the unit capacitor, worked out here as one Thevenin branch per slice."""
    source = (2 / math.pi) * 1.8
    q = math.sqrt(R_OPT / 50 - 1)
    l_series = 1 / (OMEGA ** 2 * M * C_UNIT)
    z_cm, z_lm = 1 / (1j * OMEGA * q / (OMEGA * R_OPT)), 50 + 1j * OMEGA * q * 50 / OMEGA
    z_match = z_cm * z_lm / (z_cm + z_lm)
    z_net = 1j * OMEGA * l_series + z_match
    divider = 1 + 1j * OMEGA * c_plate * r_switch
    branch = 1 / (r_switch / divider + 1 / (1j * OMEGA * C_UNIT))
    rf = M * branch * source / divider / (M * branch + 1 / z_net)
    return rf / z_net * z_match * 50 / z_lm


@pytest.mark.parametrize("r_switch, c_plate", [(1000.0, 8e-15), (500.0, 16e-15)])
def test_plate_capacitance_known_answer(image, tmp_path, r_switch, c_plate):
    out = evaluate(image, resistive_params(tmp_path / "p.txt", r_switch, c_plate), 31)
    load = full_code_load(r_switch, c_plate)
    assert out["pout_dbm"] == pytest.approx(10 * math.log10(1e3 * abs(load) ** 2 / 100), abs=1e-4)
    assert out["load_phase"] == pytest.approx(math.degrees(cmath.phase(load)), abs=1e-4)


def test_hold_ratio_acts_on_disabled_slices_alone(image, tmp_path):
    for m, moves in ((31, False), (16, True)):
        one = evaluate(image, resistive_params(tmp_path / "a.txt", 1000.0, 8e-15, 1.0), m)
        other = evaluate(image, resistive_params(tmp_path / "b.txt", 1000.0, 8e-15, 0.5), m)
        assert (abs(one["load_phase"] - other["load_phase"]) > 0.1) == moves
        if not moves:
            assert one["pout_dbm"] == pytest.approx(other["pout_dbm"], abs=1e-9)
