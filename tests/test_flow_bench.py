import importlib.util
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "bench" / "flow.py"

spec = importlib.util.spec_from_file_location("flow_bench", SCRIPT)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)

UNITS = """\
 time 1ns
 capacitance 1pF
 resistance 1kohm
 voltage 1v
 current 1mA
 power 1nW
 distance 1um
"""


def sta_log(setup="27.8330", hold="0.1570", units=UNITS):
    return (f"[INFO RCX-0443] 99 nets finished\n{units}"
            f"worst slack max {setup}\nworst slack min {hold}\n")


def route_json(**values):
    metrics = {"detailedroute__route__drc_errors__iter:0": 33, "detailedroute__route__drc_errors__iter:1": 0,
               "detailedroute__antenna__violating__nets": 0}
    metrics.update(values)
    return json.dumps(metrics)


# design and constraints

def test_flow_runs_the_control_top():
    config = (ROOT / "flow" / "config.mk").read_text()
    assert re.search(rf"^export DESIGN_NAME = {flow.DESIGN}$", config, re.MULTILINE)
    files = re.search(r"^export VERILOG_FILES = .*$", config, re.MULTILINE)[0]
    for module in (flow.DESIGN, "kasbb_testctl", "kasbb_rctune"):
        assert f"{module}.sv" in files
    top = (ROOT / "rtl" / f"{flow.DESIGN}.sv").read_text()
    assert f"module {flow.DESIGN} (" in top
    assert "kasbb_testctl controller" in top and "kasbb_rctune tuner" in top


def test_constraints_time_both_clocks_apart():
    sdc = flow.SDC.read_text()
    assert re.search(r"^create_clock -name sclk -period 100\.0 \[get_ports sclk\]$", sdc, re.MULTILINE)
    assert re.search(r"^create_clock -name clk -period 62\.5 \[get_ports clk\]$", sdc, re.MULTILINE)
    assert re.search(r"^set_clock_groups -asynchronous -group sclk -group clk$", sdc, re.MULTILINE)
    config = (ROOT / "flow" / "config.mk").read_text()
    assert re.search(r"^export ABC_CLOCK_PERIOD_IN_PS = 62500$", config, re.MULTILINE)


# timing report

def test_slacks_known_answer():
    assert flow.parse_slacks(sta_log()) == {"setup": 27.833, "hold": 0.157}


def test_slacks_keep_setup_and_hold_apart():
    found = flow.parse_slacks(sta_log(setup="0.25", hold="4.5"))
    assert found["setup"] == 0.25
    assert found["hold"] == 4.5


def test_slacks_negative():
    assert flow.parse_slacks(sta_log(setup="-1.2000", hold="-0.0300")) == {"setup": -1.2, "hold": -0.03}


@pytest.mark.parametrize("text", [
    "",
    sta_log(units=""),
    sta_log(units=" time 1ps\n"),
    sta_log(units=UNITS + UNITS),
    sta_log(setup="abc"),
    sta_log(hold="0.15.7"),
    sta_log(setup="INF"),
    sta_log(hold="1e+30"),
    sta_log(hold="nan"),
    sta_log().replace("worst slack min 0.1570\n", ""),
    sta_log().replace("worst slack max 27.8330\n", ""),
    sta_log() + "worst slack min 0.3000\n",
    sta_log().replace("worst slack max", "worst slack"),
])
def test_slacks_missing_or_garbled_fail(text):
    with pytest.raises(flow.FlowError):
        flow.parse_slacks(text)


# constraint check

def test_constraint_check_clean():
    flow.parse_constraint_check("read_spef\ncheck_setup begin\ncheck_setup end\n" + UNITS)


@pytest.mark.parametrize("text", [
    "",
    "check_setup begin\n",
    "check_setup end\ncheck_setup begin\n",
    "check_setup begin\nWarning: There are 7 unconstrained endpoints.\n  sdo\ncheck_setup end\n",
    "check_setup begin\nWarning: There is 1 input port missing set_input_delay.\ncheck_setup end\n",
])
def test_constraint_check_fails(text):
    with pytest.raises(flow.FlowError):
        flow.parse_constraint_check(text)


# worst over corners

def test_worst_unequal_one_order():
    corners = {"slow": {"setup": 3.0, "hold": 0.5}, "fast": {"setup": 4.0, "hold": 0.2}}
    assert flow.worst(corners) == {"setup": 3.0, "hold": 0.2}


def test_worst_unequal_other_order():
    corners = {"slow": {"setup": 4.0, "hold": 0.2}, "fast": {"setup": 3.0, "hold": 0.5}}
    assert flow.worst(corners) == {"setup": 3.0, "hold": 0.2}
    corners = {"fast": {"setup": 3.0, "hold": 0.5}, "slow": {"setup": 4.0, "hold": 0.2}}
    assert flow.worst(corners) == {"setup": 3.0, "hold": 0.2}


def test_worst_negative_wins():
    corners = {"slow": {"setup": -0.4, "hold": 0.1}, "fast": {"setup": 0.4, "hold": -0.1}}
    assert flow.worst(corners) == {"setup": -0.4, "hold": -0.1}


def test_worst_of_nothing_fails():
    with pytest.raises(flow.FlowError):
        flow.worst({})


# route metrics

def test_route_known_answer():
    assert flow.parse_route_metrics(route_json(detailedroute__route__drc_errors=0)) == 0
    assert flow.parse_route_metrics(route_json(detailedroute__route__drc_errors=7)) == 7


@pytest.mark.parametrize("text", [
    "",
    "{",
    "[1, 2]",
    route_json(),
    route_json(detailedroute__route__drc_errors="0"),
    route_json(detailedroute__route__drc_errors=-1),
    route_json(detailedroute__route__drc_errors=1.5),
    route_json(detailedroute__route__drc_errors=None),
    route_json(detailedroute__route__drc_errors=False),
])
def test_route_missing_or_garbled_fail(text):
    with pytest.raises(flow.FlowError):
        flow.parse_route_metrics(text)


# layout size

def size_json(**values):
    metrics = {"finish__design__instance__count__stdcell": 144, "finish__design__instance__area__stdcell": 1455.15,
               "finish__design__instance__count__class:tap_cell": 46,
               "finish__design__instance__area__class:tap_cell": 57.5552,
               "finish__design__instance__count__class:fill_cell": 311}
    metrics.update(values)
    return json.dumps(metrics)


def test_size_known_answer():
    cells, area = flow.parse_size(size_json())
    assert cells == 98
    assert area == pytest.approx(1397.5948)


@pytest.mark.parametrize("text", [
    "",
    "not json",
    size_json(finish__design__instance__area__stdcell="big"),
    json.dumps({"finish__design__instance__count__stdcell": 144}),
])
def test_size_missing_or_garbled_fail(text):
    with pytest.raises(flow.FlowError):
        flow.parse_size(text)


# tool runs

def test_run_times_out(tmp_path):
    with pytest.raises(flow.FlowError, match="had not finished"):
        flow.run(["sleep", "30"], tmp_path / "sleep.log", 0.01, "sleep")


def test_run_exit_code_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="exited with 1"):
        flow.run(["false"], tmp_path / "false.log", 1, "false")


def test_run_missing_tool_fails(tmp_path):
    with pytest.raises(flow.FlowError, match="did not start"):
        flow.run([str(tmp_path / "nokit-openroad")], tmp_path / "missing.log", 1, "missing tool")


def test_bench_fails_without_the_flow(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "FLOW_HOME"}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert "OpenROAD flow exited" in done.stderr
    assert " = " not in done.stdout
    assert "FLOW_HOME" in (tmp_path / "flow.log").read_text()
