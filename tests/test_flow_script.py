import os
import stat
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FIGURES = {
    "route": "route_violations = 0",
    "slow": "setup_slack_slow_ns = 20.881\nhold_slack_slow_ns = 0.359",
    "fast": "setup_slack_fast_ns = 23.807\nhold_slack_fast_ns = 0.135",
}

# Stand-ins for the flow's make and openroad. The make answers the Liberty queries and the
# flow's target; the openroad writes the figure file that its script would write.
FAKE_MAKE = """#!/usr/bin/env bash
for word in "$@"; do
  case $word in
    print-*) name=${word#print-}; echo "$name: $FAKE_LIBERTY"; exit 0 ;;
    finish) exit ${FAKE_FLOW_STATUS:-0} ;;
  esac
done
exit 2
"""
FAKE_OPENROAD = """#!/usr/bin/env bash
script=${@: -1}
if [[ $script == */check.tcl ]]; then name=route; else name=$CORNER; fi
figures=FAKE_FIGURES_${name^^}
[[ -n ${!figures+set} ]] && printf '%s\\n' "${!figures}" > "$RUN/figures_$name.txt"
exit 0
"""


def run_flow(tmp_path, figures=FIGURES, flow_status=0):
    tools = tmp_path / "tools"
    tools.mkdir()
    for name, text in (("make", FAKE_MAKE), ("openroad", FAKE_OPENROAD)):
        path = tools / name
        path.write_text(text)
        path.chmod(path.stat().st_mode | stat.S_IEXEC)
    liberty = tmp_path / "corner.lib"
    liberty.write_text("library (corner) { }\n")
    run = tmp_path / "run"
    run.mkdir()
    environment = dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}", SIGNOFF_DIR=str(run),
                       FLOW_HOME=str(tmp_path), FAKE_LIBERTY=str(liberty), FAKE_FLOW_STATUS=str(flow_status))
    environment |= {f"FAKE_FIGURES_{name.upper()}": text for name, text in figures.items()}
    return subprocess.run(["bash", str(ROOT / "flow" / "run.sh")], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_figures_are_printed_as_the_tools_wrote_them(tmp_path):
    done = run_flow(tmp_path)
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["route_violations = 0", "setup_slack_slow_ns = 20.881",
                                        "hold_slack_slow_ns = 0.359", "setup_slack_fast_ns = 23.807",
                                        "hold_slack_fast_ns = 0.135"]


def test_negative_slack_keeps_its_sign(tmp_path):
    figures = dict(FIGURES, fast="setup_slack_fast_ns = 23.807\nhold_slack_fast_ns = -0.042")
    done = run_flow(tmp_path, figures)
    assert done.returncode == 0, done.stderr
    assert "hold_slack_fast_ns = -0.042" in done.stdout.splitlines()


@pytest.mark.parametrize("corner, text", [("slow", "setup_slack_slow_ns = fast\nhold_slack_slow_ns = 0.359"),
                                          ("fast", "setup_slack_fast_ns = 23.807"),
                                          ("route", "route_violations = ")])
def test_garbled_or_missing_figure_fails(tmp_path, corner, text):
    done = run_flow(tmp_path, dict(FIGURES, **{corner: text}))
    assert done.returncode != 0
    assert done.stdout == ""


def test_missing_report_fails(tmp_path):
    figures = {name: text for name, text in FIGURES.items() if name != "slow"}
    done = run_flow(tmp_path, figures)
    assert done.returncode != 0 and done.stdout == ""


def test_failed_flow_fails(tmp_path):
    done = run_flow(tmp_path, flow_status=1)
    assert done.returncode != 0 and done.stdout == ""
    assert "ORFS stopped" in done.stderr
