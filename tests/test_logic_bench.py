import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["rtl/scpa_decoder.sv", "model/scpa_model.sv", "benches/logic/run.sh",
           "benches/logic/scpa_logic_tb.sv", "benches/logic/scpa_reset_tb.sv"]


def project_copy(tmp_path, edit=None):
    tree = tmp_path / "tree"
    for name in SOURCES:
        (tree / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tree / name)
    if edit:
        rtl = tree / "rtl" / "scpa_decoder.sv"
        old, new = edit
        text = rtl.read_text()
        assert old in text
        rtl.write_text(text.replace(old, new))
    return tree


def run_bench(tree, tmp_path):
    folder = tmp_path / "run"
    folder.mkdir(exist_ok=True)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    done = subprocess.run(["bash", "benches/logic/run.sh"], cwd=tree, env=environment,
                          capture_output=True, text=True)
    figures = dict(re.findall(r"^(\w+) = (\d+)$", done.stdout, re.M))
    return done, {name: int(value) for name, value in figures.items()}


def test_design_passes(tmp_path):
    done, figures = run_bench(ROOT, tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures == {"failures": 0, "reset_unknowns": 0}
    log = (tmp_path / "run" / "scpa_logic_tb.log").read_text()
    assert int(re.search(r"^checks = (\d+)$", log, re.M).group(1)) > 10000


def test_planted_fault_fails(tmp_path):
    tree = project_copy(tmp_path)
    patch = ROOT / "tests" / "faults" / "falling_edge_register.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tree, check=True, capture_output=True)
    done, figures = run_bench(tree, tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["failures"] > 0


@pytest.mark.parametrize("edit", [
    ("t % 2 == 1", "t % 2 == 0"),
    ("(code > t)", "(code >= t)"),
    ("posedge clk", "negedge clk"),
    ("en <= '0;", "en <= '1;"),
    ("posedge clk or negedge rst_n", "posedge clk"),
], ids=["swapped_sides", "off_by_one", "falling_edge", "reset_to_ones", "synchronous_reset"])
def test_bench_catches_slip(tmp_path, edit):
    done, figures = run_bench(project_copy(tmp_path, edit), tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["failures"] > 0


def test_reset_test_catches_missing_reset(tmp_path):
    edit = ("if (!rst_n)\n            en <= '0;\n        else\n            ", "")
    done, figures = run_bench(project_copy(tmp_path, edit), tmp_path)
    assert done.returncode == 0, done.stderr
    assert figures["reset_unknowns"] > 0


def test_missing_model_fails(tmp_path):
    tree = project_copy(tmp_path)
    (tree / "model" / "scpa_model.sv").unlink()
    done, figures = run_bench(tree, tmp_path)
    assert done.returncode != 0
    assert figures == {}


def test_missing_figure_fails(tmp_path):
    tree = project_copy(tmp_path)
    bench = tree / "benches" / "logic" / "scpa_reset_tb.sv"
    bench.write_text(bench.read_text().replace('$display("reset_unknowns = %0d", unknowns);', ""))
    done, figures = run_bench(tree, tmp_path)
    assert done.returncode != 0
    assert "reset_unknowns" not in figures


def test_unfinished_bench_fails(tmp_path):
    tree = project_copy(tmp_path)
    bench = tree / "benches" / "logic" / "scpa_logic_tb.sv"
    bench.write_text(bench.read_text().replace("#(1ms);", "#(1us);"))
    done, figures = run_bench(tree, tmp_path)
    assert done.returncode != 0
    assert figures == {}
