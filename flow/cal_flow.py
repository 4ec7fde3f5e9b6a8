#!/usr/bin/env python3
"""The calibration logic through the stock ORFS flow on sky130hd, with its slack and route violations."""

import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
RTL = ROOT / "rtl" / "wacringadc_cal.sv"
TOOLS = ("make", "yosys", "openroad", "klayout")
CORNERS = ("slow", "fast")

# One corner per session, with the derate from the project's SDC
TIMING_TCL = """\
read_liberty {liberty}
read_db {results}/6_final.odb
read_sdc {sdc}
read_spef {results}/6_final.spef
set_propagated_clock [all_clocks]

puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

sta::redirect_file_begin {paths}
report_checks -path_delay max -group_path_count 5 -digits 3 -fields {{slew cap fanout}}
report_checks -path_delay min -group_path_count 5 -digits 3 -fields {{slew cap fanout}}
sta::redirect_file_end

puts "endpoints = [llength [sta::endpoints]]"
puts "setup_slack = [sta::worst_slack -max]"
puts "hold_slack = [sta::worst_slack -min]"
puts "die = [ord::get_die_area]"
"""


class FlowError(Exception):
    pass


def fail(message):
    print(f"cal_flow: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log, cwd, env):
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}:\n" + "\n".join(tail))


def make_command(flow_home, work, *targets):
    return ["make", "--no-print-directory", f"--file={flow_home}/Makefile",
            f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", *targets]


def flow_variables(flow_home, work, env, names):
    command = make_command(flow_home, work, *[f"print-{name}" for name in names])
    result = subprocess.run(command, cwd=work, env=env, capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError(f"cannot read the flow's settings:\n{result.stderr.strip()}")
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(":")
        if name in names:
            values[name] = value.strip()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"the flow gives no value for {', '.join(missing)}")
    return values


def need(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing: {path}")
    return path


def number(text, pattern, source):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise FlowError(f"no match for '{pattern}' in {source}")
    try:
        return float(found[-1])
    except ValueError:
        raise FlowError(f"cannot read '{found[-1]}' in {source}")


def route_violations(reports, logs):
    metrics = json.loads(need(logs / "5_2_route.json").read_text())
    try:
        drc = int(metrics["detailedroute__route__drc_errors"])
        antenna_nets = int(metrics["detailedroute__antenna__violating__nets"])
        antenna_pins = int(metrics["detailedroute__antenna__violating__pins"])
    except (KeyError, ValueError) as error:
        raise FlowError(f"5_2_route.json lacks a routing figure: {error}")

    # The report lists each violation that the metric counts
    drc_listed = len(re.findall(r"^\s*violation type:", need(reports / "5_route_drc.rpt").read_text(), re.MULTILINE))
    if drc_listed != drc:
        raise FlowError(f"5_route_drc.rpt lists {drc_listed} violations but the metric says {drc}")

    # The final antenna check after routing is the last one in the log
    route_log = need(logs / "5_2_route.log").read_text(errors="replace")
    antenna_logged = number(route_log, r"ANT-0002\] Found (\d+) net violations", "5_2_route.log")
    if antenna_logged != antenna_nets:
        raise FlowError(f"5_2_route.log has {antenna_logged:.0f} antenna nets but the metric says {antenna_nets}")
    need(reports / "drt_antennas.log")

    print(f"# drc_errors = {drc}")
    print(f"# antenna_nets = {antenna_nets}")
    print(f"# antenna_pins = {antenna_pins}")
    return drc + antenna_nets


def corner_timing(corner, liberty, results, work, env):
    script = work / f"timing_{corner}.tcl"
    log = work / f"timing_{corner}.log"
    paths = work / f"timing_{corner}_paths.rpt"
    script.write_text(TIMING_TCL.format(liberty=liberty, results=results, sdc=SDC, paths=paths))
    run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)], log, work, env)
    text = log.read_text(errors="replace")

    checks = re.search(r"^check_setup begin\n(.*?)^check_setup end", text, re.MULTILINE | re.DOTALL)
    if checks is None:
        raise FlowError(f"no check_setup section in {log}")
    if checks.group(1).strip():
        raise FlowError(f"the constraints leave paths untimed at {corner}:\n{checks.group(1).strip()}")
    if re.search(r"^\[?(ERROR|Error)", text, re.MULTILINE):
        raise FlowError(f"openroad reported an error, see {log}")

    endpoints = number(text, r"^endpoints = (\d+)", log)
    setup = number(text, r"^setup_slack = (\S+)", log)
    hold = number(text, r"^hold_slack = (\S+)", log)
    if endpoints == 0 or abs(setup) > 1e6 or abs(hold) > 1e6:
        raise FlowError(f"no timed path at {corner}, see {log}")

    die = re.search(r"^die = (\S+) (\S+) (\S+) (\S+)", text, re.MULTILINE)
    if die is None:
        raise FlowError(f"no die area in {log}")
    x0, y0, x1, y1 = map(float, die.groups())
    return setup, hold, (x1 - x0, y1 - y0)


def cpu_minutes():
    """CPU time of this script and every tool it ran."""
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(usage.ru_utime + usage.ru_stime for usage in used) / 60


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path,
                        help="folder for every output of the flow (default $SIGNOFF_DIR, else build/flow)")
    args = parser.parse_args()

    work = args.work or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    work = work.resolve()

    # Tools and inputs
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        fail(f"missing tool: {', '.join(missing)}")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        fail("FLOW_HOME does not point at an ORFS flow folder")
    if not os.environ.get("PDK_ROOT"):
        fail("PDK_ROOT is not set")
    for path in (CONFIG, SDC, RTL):
        if not path.is_file():
            fail(f"missing: {path}")

    work.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, TMPDIR="/tmp")

    try:
        folders = flow_variables(flow_home, work, env,
                                 ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "OBJECTS_DIR",
                                  "SLOW_LIB_FILES", "FAST_LIB_FILES"])
        results, reports, logs = (Path(folders[name]) for name in ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"))
        for name in ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "OBJECTS_DIR"):
            folder = Path(folders[name]).resolve()
            if work not in folder.parents:
                raise FlowError(f"{name} {folder} lies outside {work}")

        # Each run starts clean, so no stale stage can stand in for a failed one
        for name in ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "OBJECTS_DIR"):
            shutil.rmtree(folders[name], ignore_errors=True)

        # The flow's own lvs target fails as installed on sky130hd, so we stop at finish.
        print(f"# flow: {work}")
        run(make_command(flow_home, work, "finish"), work / "flow.log", work, env)

        final = json.loads(need(logs / "6_report.json").read_text())
        print(f"# cells = {final['finish__design__instance__count']} (taps included, fillers not)")
        print(f"# flow_setup_slack_ns = {final['finish__timing__setup__ws']}")
        print(f"# flow_hold_slack_ns = {final['finish__timing__hold__ws']}")

        violations = route_violations(reports, logs)

        figures = {}
        for corner in CORNERS:
            liberty = need(folders[f"{corner.upper()}_LIB_FILES"])
            setup, hold, die = corner_timing(corner, liberty, results, work, env)
            figures[f"setup_slack_{corner}_ns"] = setup
            figures[f"hold_slack_{corner}_ns"] = hold
        print(f"# die_um = {die[0]:.2f} x {die[1]:.2f}")
    except (FlowError, OSError, KeyError, ValueError) as error:
        fail(str(error))

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    print(f"route_violations = {violations}")
    print(f"# {cpu_minutes():.1f} CPU minutes")


if __name__ == "__main__":
    main()
