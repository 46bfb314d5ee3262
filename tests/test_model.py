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
               "p_bias_off": 0, "p_bias_on": 0, "p_decoder": 0, "i_leak_0": 0, "c_par": 0,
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
