import math
import shutil
import struct
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "tests" / "cases" / "plot_tables"
sys.path.insert(0, str(ROOT / "doc"))
import plots  # noqa: E402

PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


def draw(tmp_path, *names):
    runs = tmp_path / "runs"
    if not runs.exists():
        shutil.copytree(TABLES, runs)
    out = tmp_path / "doc"
    status = plots.main(["--runs", str(runs), "--settle", str(runs / "settle"), "--out", str(out), *names])
    return status, out


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == PNG_SIGNATURE
    return struct.unpack(">II", data[16:24])


# KNOWN TABLES
@pytest.mark.parametrize("name", list(plots.OUTPUTS))
def test_known_tables_plot(tmp_path, name):
    status, out = draw(tmp_path, name)
    assert status == 0
    picture = out / plots.OUTPUTS[name]
    assert png_size(picture) == (640, 400)
    assert picture.stat().st_size < 80_000
    assert [path.name for path in out.iterdir()] == [picture.name]


def test_all_plots_by_default(tmp_path):
    status, out = draw(tmp_path)
    assert status == 0
    assert sorted(path.name for path in out.iterdir()) == sorted(plots.OUTPUTS.values())


def test_trimmed_code_is_the_marked_one_in_either_order(tmp_path):
    assert plots.trimmed_code(plots.read_trim(TABLES / "trim/tt.csv")) == 9
    assert plots.trimmed_code(plots.read_trim(TABLES / "trim/fast.csv")) == 0
    lines = (TABLES / "trim/tt.csv").read_text().splitlines()
    reversed_table = tmp_path / "tt.csv"
    reversed_table.write_text("\n".join([lines[0]] + lines[:0:-1]) + "\n")
    rows = plots.read_trim(reversed_table)
    assert plots.trimmed_code(rows) == 9
    assert [row["fbb_code"] for row in rows] == list(range(16))


def test_well_forward_bias_known_answer():
    rows = plots.read_wells(TABLES / "settle/wells.txt")
    pwell, nwell = plots.forward_bias(rows)
    assert pwell[0] == pytest.approx(0.0, abs=1e-12)
    assert nwell[0] == pytest.approx(0.0, abs=1e-12)
    assert pwell[-1] == pytest.approx(0.3, abs=1e-12)
    assert nwell[-1] == pytest.approx(0.4, abs=1e-12)


def test_model_reads_minus_inf_at_code_zero_only():
    rows = plots.read_model(TABLES / "model/tt.csv")
    assert rows[0]["pout_dbm"] == -math.inf
    assert rows[31]["pout_dbm"] == pytest.approx(4.0)


# MISSING AND GARBLED TABLES
def replace(old, new, count=1):
    def edit(text):
        assert old in text
        return text.replace(old, new, count)
    return edit


def drop_line(number):
    def edit(text):
        lines = text.splitlines()
        return "\n".join(lines[:number] + lines[number + 1:]) + "\n"
    return edit


GARBLED = {
    "empty trim": ("trim", "trim/slow.csv", lambda text: ""),
    "header only": ("trim", "trim/tt.csv", lambda text: text.splitlines()[0] + "\n"),
    "columns swapped": ("trim", "trim/tt.csv", replace("pout_dbm,supply_mw", "supply_mw,pout_dbm")),
    "not a number": ("trim", "trim/fast.csv", replace("\n3,", "\nthree,")),
    "nan": ("trim", "trim/tt.csv", replace(",12.380,", ",nan,")),
    "short row": ("trim", "trim/tt.csv", replace(",12.380,0", ",12.380")),
    "code missing": ("trim", "trim/tt.csv", drop_line(5)),
    "two trimmed codes": ("trim", "trim/tt.csv", replace(",0\n", ",1\n")),
    "no trimmed code": ("trim", "trim/tt.csv", replace(",1\n", ",0\n")),
    "trimmed flag not 0 or 1": ("trim", "trim/slow.csv", replace(",1\n", ",2\n")),
    "model code twice": ("model", "model/fast.csv", replace("\n7,", "\n8,")),
    "model code fraction": ("model", "model/fast.csv", replace("\n7,", "\n7.5,")),
    "minus inf above code 0": ("model", "model/tt.csv", replace("\n1,-25.827,", "\n1,-inf,")),
    "plus inf at code 0": ("model", "model/tt.csv", replace("\n0,-inf,", "\n0,inf,")),
    "efficiency out of range": ("model", "model/slow.csv", replace(",0.000,0.000", ",-3.000,0.000")),
    "ampm five samples short": ("ampm", "ampm/tt.csv", replace(",phase_s5", "")),
    "ampm reference not zero": ("ampm", "ampm/slow.csv", replace("\n31,0.000", "\n31,0.500")),
    "ampm code 0 added": ("ampm", "ampm/tt.csv", lambda text: text + "0,0,0,0,0,0\n"),
    "wells time repeats": ("settle", "settle/wells.txt", lambda text: text + text.splitlines()[-1] + "\n"),
    "wells too short": ("settle", "settle/wells.txt", lambda text: "\n".join(text.splitlines()[:10]) + "\n"),
    "wells columns": ("settle", "settle/wells.txt", replace(" vpw ", " vpw_v ")),
}


@pytest.mark.parametrize("case", list(GARBLED))
def test_garbled_table_fails_and_draws_nothing(tmp_path, case, capsys):
    name, table, edit = GARBLED[case]
    shutil.copytree(TABLES, tmp_path / "runs")
    path = tmp_path / "runs" / table
    path.write_text(edit(path.read_text()))
    status, out = draw(tmp_path, name)
    assert status == 1
    assert str(path) in capsys.readouterr().err
    assert not out.exists()


def test_missing_table_fails_on_the_command_line(tmp_path):
    shutil.copytree(TABLES, tmp_path / "runs")
    (tmp_path / "runs/model/slow.csv").unlink()
    done = subprocess.run([sys.executable, str(ROOT / "doc/plots.py"), "--runs", str(tmp_path / "runs"),
                           "--out", str(tmp_path / "doc"), "trim", "model"], capture_output=True, text=True)
    assert done.returncode != 0
    assert "model/slow.csv: missing" in done.stderr
    assert not (tmp_path / "doc").exists()


def test_missing_settle_run_fails(tmp_path, capsys):
    status = plots.main(["--settle", str(tmp_path / "settle"), "--out", str(tmp_path / "doc"), "settle"])
    assert status == 1
    assert "wells.txt: missing" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()
