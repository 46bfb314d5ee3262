import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "spec_table"
sys.path.insert(0, str(ROOT / "doc"))
import spec_table  # noqa: E402


def rows_of(text):
    """Each table row as its list of cells."""
    rows, current = [], None
    for line in text.splitlines():
        if line.startswith("   * - "):
            current = [line[7:]]
            rows.append(current)
        elif line.startswith("     - ") and current is not None:
            current.append(line[7:])
        elif line == "     -" and current is not None:
            current.append("")
    return rows


def test_table_of_a_known_run():
    text = spec_table.table(spec_table.load_rows(CASES / "config.toml"), spec_table.read_values(CASES / "values.csv"),
                            "values.csv")
    rows = {row[0]: row[1:] for row in rows_of(text)[1:]}
    assert list(rows) == ["pout_peak (dBm)", "lo_duty (%)", "se_peak_stretch (%)", "vnw_ripple (mV)"]
    assert rows["pout_peak (dBm)"] == [">= -1", "4.250", "-1.200 (missed)", "3.830"]
    assert rows["lo_duty (%)"] == ["47 to 53", "50.00", "47.56", "53.40 (missed)"]
    assert rows["se_peak_stretch (%)"][1] == "16.35 (not met)"
    assert rows["vnw_ripple (mV)"][1:4] == ["", "3.260", "2.100"]


def test_several_values_give_their_range_in_either_order():
    row = {"name": "pm", "min": 55.0}
    assert spec_table.cell(row, [82.7, 81.1]) == "81.10 to 82.70"
    assert spec_table.cell(row, [81.1, 82.7]) == "81.10 to 82.70"
    assert spec_table.cell(row, [54.0, 82.7]) == "54.00 to 82.70 (missed)"


def test_a_row_without_a_value_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text((CASES / "values.csv").read_text().replace("vnw_ripple", "other_row"))
    with pytest.raises(spec_table.TableError):
        spec_table.table(spec_table.load_rows(CASES / "config.toml"), spec_table.read_values(values), "values.csv")


def test_a_garbled_value_fails(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text((CASES / "values.csv").read_text().replace("4.25", "n/a"))
    with pytest.raises(spec_table.TableError):
        spec_table.read_values(values)
