# ============================================================================
# test_flow.py  Slack and routing figures of the flow script
# ============================================================================

import os
import re
import subprocess
from pathlib import Path

import pytest

from conftest import CASES

ROOT = Path(__file__).resolve().parent.parent
FLOW_CASES = CASES / "flow"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
VIEWS = {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}


# The passthrough case's nets: driver, loads and a star of 1 Ohm resistors
# through one node that holds the net's capacitance (pF)
NETS = [
    ("clk", 0.004, ("clk", "I"), [("first:CLK", "I"), ("second:CLK", "I")]),
    ("d", 0.002, ("d", "I"), [("first:D", "I")]),
    ("first_q", 0.002, ("first:Q", "O"), [("middle:A", "I")]),
    ("middle_x", 0.002, ("middle:X", "O"), [("second:D", "I")]),
    ("q", 0.002, ("second:Q", "O"), [("q", "O")]),
    ("pass_in", 0.002, ("pass_in", "I"), [("pass_out", "O")]),
]
PORTS = [("clk", "I"), ("d", "I"), ("pass_in", "I"), ("q", "O"), ("pass_out", "O")]


def spef_text(nets=NETS):
    """Parasitics of the passthrough case in SPEF."""
    lines = ['*SPEF "IEEE 1481-1998"', '*DESIGN "arosh_seq"', '*DATE "0"', '*VENDOR "AROSH"',
             '*PROGRAM "none"', '*VERSION "1"', '*DESIGN_FLOW "NETLIST_TYPE_VERILOG"',
             "*DIVIDER /", "*DELIMITER :", "*BUS_DELIMITER [ ]", "*T_UNIT 1 NS", "*C_UNIT 1 PF",
             "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY", "", "*PORTS"]
    lines += [f"{name} {direction}" for name, direction in PORTS]
    for name, cap, driver, loads in nets:
        node = f"{name}:1"
        lines += ["", f"*D_NET {name} {cap}", "*CONN"]
        for pin, direction in [driver] + loads:
            lines.append(f"*{'I' if ':' in pin else 'P'} {pin} {direction}")
        lines += ["*CAP", f"1 {node} {cap}", "*RES", f"1 {driver[0]} {node} 1"]
        lines += [f"{number} {node} {pin} 1" for number, (pin, _) in enumerate(loads, start=2)]
        lines.append("*END")
    return "\n".join(lines) + "\n"


@pytest.fixture
def parasitics(tmp_path):
    path = tmp_path / "passthrough.spef"
    path.write_text(spef_text())
    return path


def figures(output):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE)}


def slack(corner, spef, sdc=FLOW_CASES / "passthrough.sdc"):
    environment = dict(os.environ,
                       AROSH_CORNER=corner,
                       AROSH_LIB=str(KIT / VIEWS[corner]),
                       AROSH_NETLIST=str(FLOW_CASES / "passthrough.v"),
                       AROSH_SPEF=str(spef),
                       AROSH_SDC=str(sdc))
    return subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "flow/slack.tcl")],
                          env=environment, capture_output=True, text=True, timeout=120)


def route(report, log):
    return subprocess.run(["bash", str(ROOT / "flow/route_violations.sh"), str(report), str(log)],
                          capture_output=True, text=True, timeout=60)


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("corner", ["slow", "fast"])
def test_known_slack(corner, parasitics):
    result = slack(corner, parasitics)
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures(result.stdout) == pytest.approx(
        {f"setup_slack_{corner}_ns": 0.8, f"hold_slack_{corner}_ns": 0.05}, abs=0.002)


def test_missing_parasitics_fail(tmp_path):
    result = slack("slow", tmp_path / "absent.spef")
    assert result.returncode != 0
    assert figures(result.stdout) == {}


# A net whose resistor to one load is missing reaches only part of its loads
def test_partial_parasitics_fail(tmp_path, parasitics):
    text = parasitics.read_text()
    cut = tmp_path / "partial.spef"
    cut.write_text(text.replace("2 pass_in:1 pass_out 1\n", ""))
    assert cut.read_text() != text
    result = slack("slow", cut)
    assert result.returncode != 0
    assert figures(result.stdout) == {}


def test_unclocked_constraints_fail(tmp_path, parasitics):
    text = (FLOW_CASES / "passthrough.sdc").read_text()
    unclocked = tmp_path / "unclocked.sdc"
    unclocked.write_text("\n".join(line for line in text.splitlines() if "clk" not in line))
    result = slack("slow", parasitics, sdc=unclocked)
    assert result.returncode != 0
    assert figures(result.stdout) == {}


# ----------------------------------------------------------------------------
# Routing violations
# ----------------------------------------------------------------------------

def test_clean_route():
    result = route(FLOW_CASES / "route_clean.rpt", FLOW_CASES / "route_clean.log")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"route_violations": 0}


def test_three_violations():
    result = route(FLOW_CASES / "route_three.rpt", FLOW_CASES / "route_three.log")
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"route_violations": 3}


def test_report_and_log_disagree_fail():
    result = route(FLOW_CASES / "route_three.rpt", FLOW_CASES / "route_clean.log")
    assert result.returncode != 0
    assert figures(result.stdout) == {}


def test_missing_log_fails(tmp_path):
    result = route(FLOW_CASES / "route_clean.rpt", tmp_path / "absent.log")
    assert result.returncode != 0
    assert figures(result.stdout) == {}


def test_unfinished_route_fails(tmp_path):
    log = tmp_path / "unfinished.log"
    log.write_text((FLOW_CASES / "route_clean.log").read_text().replace("Complete detail routing", "Start"))
    result = route(FLOW_CASES / "route_clean.rpt", log)
    assert result.returncode != 0
    assert figures(result.stdout) == {}
