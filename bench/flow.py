#!/usr/bin/env python3
import json
import math
import os
import re
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "kasbb_control"
SDC = ROOT / "flow" / "constraint.sdc"

# liberty and extraction rules, slow with max RC and fast with min RC
CORNERS = {
    "slow": ("sky130_fd_sc_hd__ss_100C_1v60.lib", "max"),
    "fast": ("sky130_fd_sc_hd__ff_n40C_1v95.lib", "min"),
}
LATE_DERATE = 1.05
EARLY_DERATE = 0.95

FLOW_MINUTES = 25
STA_MINUTES = 5

STA_SCRIPT = """\
read_db {odb}
read_liberty {liberty}
read_sdc {sdc}
set_propagated_clock [all_clocks]
set_timing_derate -early {early}
set_timing_derate -late {late}

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file {rules}
write_spef {spef}
read_spef {spef}

puts "check_setup begin"
check_setup -verbose
puts "check_setup end"
report_units
report_checks -path_delay max -group_path_count 5 -digits 3 > {paths}.setup.rpt
report_checks -path_delay min -group_path_count 5 -digits 3 > {paths}.hold.rpt
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


class FlowError(Exception):
    pass


def parse_slacks(text):
    """Worst setup and hold slack (ns) from an OpenSTA log."""
    units = re.findall(r"^\s*time\s+(\S+)\s*$", text, re.MULTILINE)
    if units != ["1ns"]:
        raise FlowError(f"time unit of the timing report is {units or 'missing'}, not 1ns")
    found = {}
    for side, word in (("setup", "max"), ("hold", "min")):
        lines = re.findall(rf"^worst slack {word}\s+(\S+)\s*$", text, re.MULTILINE)
        if len(lines) != 1:
            raise FlowError(f"{len(lines)} lines of worst {side} slack in the timing report, not one")
        try:
            value = float(lines[0])
        except ValueError:
            raise FlowError(f"worst {side} slack '{lines[0]}' is not a number") from None
        if not math.isfinite(value) or abs(value) > 1e6:
            raise FlowError(f"worst {side} slack is {lines[0]}, so no path was timed")
        found[side] = value
    return found


def parse_constraint_check(text):
    """Fail on anything that check_setup reports, such as an unconstrained endpoint."""
    block = re.search(r"^check_setup begin\n(.*?)^check_setup end$", text, re.MULTILINE | re.DOTALL)
    if not block:
        raise FlowError("the timing log has no complete check_setup section")
    found = [line.strip() for line in block[1].splitlines() if line.strip()]
    if found:
        raise FlowError(f"check_setup reports: {found[0]}")


def worst(corners):
    """Least setup and hold slack over the corners: {corner: {setup, hold}}."""
    if not corners:
        raise FlowError("no corner was timed")
    return {side: min(slacks[side] for slacks in corners.values()) for side in ("setup", "hold")}


def parse_route_metrics(text):
    """Violations left after detailed routing, from the flow's 5_2_route.json."""
    key = "detailedroute__route__drc_errors"
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict) or key not in metrics:
        raise FlowError(f"route metrics have no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"route metrics give {key} as {value!r}")
    return value


def parse_size(text):
    """Standard cells (taps and fill aside) and their area in um2, from the flow's 6_report.json."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"final metrics are not JSON: {error}") from None
    keys = ["finish__design__instance__count__stdcell", "finish__design__instance__area__stdcell",
            "finish__design__instance__count__class:tap_cell", "finish__design__instance__area__class:tap_cell"]
    values = []
    for key in keys:
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0:
            raise FlowError(f"final metrics give {key} as {value!r}")
        values.append(value)
    count, area, taps, tap_area = values
    return int(count - taps), area - tap_area


def read(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"{what} cannot be read: {error}") from None


def run(argv, log, minutes, what):
    with open(log, "w") as stream:
        try:
            process = subprocess.Popen(argv, cwd=ROOT, stdin=subprocess.DEVNULL, stdout=stream,
                                       stderr=subprocess.STDOUT, start_new_session=True)
        except OSError as error:
            raise FlowError(f"{what} did not start: {error}") from None
        try:
            code = process.wait(minutes * 60)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{what} had not finished after {minutes} minutes; see {log}") from None
    if code != 0:
        raise FlowError(f"{what} exited with {code}; see {log}")


def time_corner(work, results, corner):
    liberty_name, rc = CORNERS[corner]
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise FlowError("PDK_ROOT is not set")
    liberty = Path(pdk, "sky130A/libs.ref/sky130_fd_sc_hd/lib", liberty_name)
    rules = Path(pdk, f"sky130A/libs.tech/openlane/rules.openrcx.sky130A.{rc}.calibre")
    for path in (liberty, rules):
        if not path.is_file():
            raise FlowError(f"{path} is missing")

    script = work / f"sta_{corner}.tcl"
    log = work / f"sta_{corner}.log"
    script.write_text(STA_SCRIPT.format(
        odb=results / "6_final.odb", liberty=liberty, sdc=SDC, early=EARLY_DERATE, late=LATE_DERATE,
        rules=rules, spef=work / f"6_final_{corner}.spef", paths=work / f"sta_{corner}"))
    run(["openroad", "-no_init", "-exit", "-threads", "2", str(script)], log, STA_MINUTES,
        f"OpenSTA at the {corner} corner")
    text = read(log, f"timing log of the {corner} corner")
    parse_constraint_check(text)
    return parse_slacks(text)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    results = work / "results" / "sky130hd" / DESIGN / "base"
    logs = work / "logs" / "sky130hd" / DESIGN / "base"

    run(["bash", str(ROOT / "flow" / "run.sh"), str(work)], work / "flow.log", FLOW_MINUTES, "the OpenROAD flow")
    for name in ("6_final.odb", "6_final.gds"):
        path = results / name
        if not path.is_file() or path.stat().st_size == 0:
            raise FlowError(f"the flow left no {path}")

    corners = {corner: time_corner(work, results, corner) for corner in CORNERS}
    violations = parse_route_metrics(read(logs / "5_2_route.json", "route metrics"))
    cells, area = parse_size(read(logs / "6_report.json", "final metrics"))

    for corner, slacks in corners.items():
        print(f"{corner} corner: setup slack {slacks['setup']:.3f} ns, hold slack {slacks['hold']:.3f} ns")
    print(f"layout: {cells} cells, {area:.1f} um2 of cells, taps and fill aside")
    least = worst(corners)
    print(f"setup_slack_ns = {least['setup']:.4f}")
    print(f"hold_slack_ns = {least['hold']:.4f}")
    print(f"route_violations = {violations}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)
