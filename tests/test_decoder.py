import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "scpa_decoder_tb.sv"
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"


def simulate(tmp_path, sources, defines=()):
    image = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", *defines, "-o", str(image), str(BENCH), *map(str, sources)],
                   check=True)
    done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True)
    figures = dict(re.findall(r"^(\w+) = (\d+)$", done.stdout, re.M))
    assert figures.get("checks") == "35", done.stdout
    return int(figures["failures"]), done.stdout


@pytest.fixture(scope="module")
def synthesised(tmp_path_factory):
    folder = tmp_path_factory.mktemp("synth")
    (folder / "rtl").symlink_to(ROOT / "rtl")
    environment = dict(os.environ, TMPDIR="/tmp")
    subprocess.run(["yosys", "-q", "-c", str(ROOT / "synth" / "scpa_decoder.tcl")],
                   cwd=folder, env=environment, check=True, capture_output=True)
    return folder / "build" / "synth" / "scpa_decoder.v"


def test_rtl(tmp_path):
    failures, log = simulate(tmp_path, [ROOT / "rtl" / "scpa_decoder.sv"])
    assert failures == 0, log


def test_bench_catches_swapped_sides(tmp_path):
    text = (ROOT / "rtl" / "scpa_decoder.sv").read_text()
    assert "t % 2 == 1" in text
    swapped = tmp_path / "swapped.sv"
    swapped.write_text(text.replace("t % 2 == 1", "t % 2 == 0"))
    failures, _ = simulate(tmp_path, [swapped])
    assert failures > 0


def test_gate_level(tmp_path, synthesised):
    failures, log = simulate(tmp_path, [synthesised, CELLS / "primitives.v", CELLS / "sky130_fd_sc_hd.v"],
                             ["-DFUNCTIONAL", "-DUNIT_DELAY=#1"])
    assert failures == 0, log


def test_gate_level_spice(tmp_path, synthesised):
    target = tmp_path / "scpa_decoder.spice"
    subprocess.run([sys.executable, str(ROOT / "synth" / "verilog_to_spice.py"), str(synthesised), str(target)],
                   check=True)
    text = target.read_text().replace("\n+", "")
    ports = ["clk", "rst_n"] + [f"code{i}" for i in range(5)] + [f"en{i}" for i in range(31)] + ["vdd", "vss"]
    assert ".subckt scpa_decoder " + " ".join(ports) + "\n" in text
    cells = re.findall(r"^X\S+ .* (\S+)$", text, re.M)
    assert cells.count("sky130_fd_sc_hd__dfrtp_1") == 31
    for i in range(31):
        assert re.search(rf"^X\S+ clk \S+ rst_n vss vss vdd vdd en{i} sky130_fd_sc_hd__dfrtp_1$", text, re.M)
