#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# run_flow.py  Runs the OpenROAD flow and times both corners
# ----------------------------------------------------------------------------
import json
import os
import re
import shutil
import signal
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
WORK = ROOT / "build" / "flow"

PLATFORM = "ihp-sg13g2"
DESIGN = "dsm_test"
FLOW_MINUTES = 25
STA_MINUTES = 5

CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

STA_SCRIPT = """\
read_liberty {liberty}
read_db {odb}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}

# Reports
# The 5 % derate is set in the SDC, which the flow reads too, so every path
# below is derated; the slack without it is printed last, for comparison.
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_parasitic_annotation -report_unannotated
check_setup -verbose
puts "slack setup [format %.4f [worst_slack -max]]"
puts "slack hold [format %.4f [worst_slack -min]]"

# Slack without the derate
unset_timing_derate
puts "slack underated setup [format %.4f [worst_slack -max]]"
puts "slack underated hold [format %.4f [worst_slack -min]]"
"""


class FlowError(Exception):
    pass


def fail(message):
    print(f"error: {message}".replace(" = ", " : "), file=sys.stderr)
    sys.exit(1)


def tail(path, lines=30):
    text = path.read_text(errors="replace").splitlines()
    return "\n".join(line.replace(" = ", " : ") for line in text[-lines:])


def run_logged(command, log, env, minutes):
    # The tool runs in a session of its own, so that a time-out also stops
    # the openroad and yosys processes that make starts.
    with open(log, "w") as handle:
        process = subprocess.Popen(command, cwd=WORK, env=env, stdout=handle,
                                   stderr=subprocess.STDOUT,
                                   start_new_session=True)
        try:
            returncode = process.wait(timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGTERM)
            process.wait()
            raise FlowError(f"{command[0]} ran past {minutes} minutes, see {log}")
    if returncode != 0:
        print(tail(log), file=sys.stderr)
        raise FlowError(f"{command[0]} exited with {returncode}, see {log}")


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------
def flow_environment():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at OpenROAD-flow-scripts")

    env = dict(os.environ)
    # yosys-abc hangs on a long TMPDIR when TERM is unset.
    env["TMPDIR"] = "/tmp"
    env.setdefault("TERM", "dumb")
    return Path(flow_home), env


def run_flow(flow_home, env):
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(WORK / folder, ignore_errors=True)
    WORK.mkdir(parents=True, exist_ok=True)

    command = ["make", "-f", str(flow_home / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}", "finish"]
    run_logged(command, WORK / "flow.log", env, FLOW_MINUTES)


def stage_dir(kind):
    return WORK / kind / PLATFORM / DESIGN / "base"


# ----------------------------------------------------------------------------
# Routing violations
# ----------------------------------------------------------------------------
def drc_violations():
    report = stage_dir("reports") / "5_route_drc.rpt"
    metrics = stage_dir("logs") / "5_2_route.json"
    if not report.is_file():
        raise FlowError(f"no detailed-route report {report}")
    if not metrics.is_file():
        raise FlowError(f"no detailed-route metrics {metrics}")

    listed = len(re.findall(r"^\s*violation type:", report.read_text(),
                            flags=re.MULTILINE))
    values = json.loads(metrics.read_text())
    keys = ("detailedroute__route__drc_errors",
            "detailedroute__antenna__violating__nets")
    missing = [key for key in keys if key not in values]
    if missing:
        raise FlowError(f"{metrics} has no {', '.join(missing)}")

    routed, antenna = (int(values[key]) for key in keys)
    return max(listed, routed) + antenna


# ----------------------------------------------------------------------------
# Timing
# ----------------------------------------------------------------------------
def corner_slack(flow_home, env, corner):
    results = stage_dir("results")
    odb = results / "6_final.odb"
    spef = results / "6_final.spef"
    for path in (odb, spef):
        if not path.is_file():
            raise FlowError(f"no final view {path}")

    liberty = flow_home / "platforms" / PLATFORM / "lib" / CORNER_LIBS[corner]
    script = WORK / f"sta_{corner}.tcl"
    script.write_text(STA_SCRIPT.format(liberty=liberty, odb=odb, sdc=SDC,
                                        spef=spef))
    log = WORK / f"sta_{corner}.log"
    openroad = shutil.which("openroad") or "openroad"
    run_logged([openroad, "-no_init", "-exit", str(script)], log, env,
               STA_MINUTES)

    text = log.read_text()
    check_annotation(text, log)

    return slacks(text, log)


def slacks(text, log):
    """Setup and hold slack with the derate, then without it."""
    found = {}
    for kind in ("setup", "hold"):
        for prefix in ("", "underated "):
            values = re.findall(rf"^slack {prefix}{kind} (\S+)$", text, flags=re.MULTILINE)
            if len(values) != 1:
                raise FlowError(f"no single {prefix}{kind} slack in {log}")
            try:
                found[prefix + kind] = float(values[0])
            except ValueError:
                raise FlowError(f"{prefix}{kind} slack is not a number in {log}")
    setup, hold = found["setup"], found["hold"]
    if max(abs(setup), abs(hold)) > 1e6:
        raise FlowError(f"no constrained path in {log}")

    # The derate lengthens late paths and shortens early ones, so both
    # slacks must be lower with it; equal slacks mean that the SDC lost it.
    if not (setup < found["underated setup"] and hold < found["underated hold"]):
        raise FlowError(f"the 5 % derate did not lower both slacks in {log}")
    return setup, hold, found["underated setup"], found["underated hold"]


def check_annotation(text, log):
    # The tree's dummy loads (clkload*) drive nothing, so they are the only
    # drivers allowed to go without parasitics.
    match = re.search(r"^Found (\d+) unannotated drivers\.\n((?:\s+\S+\n)*)",
                      text, flags=re.MULTILINE)
    partial = re.search(r"^Found (\d+) partially unannotated drivers", text,
                        flags=re.MULTILINE)
    if not match or not partial:
        raise FlowError(f"no parasitic annotation report in {log}")
    drivers = [pin for pin in match.group(2).split()
               if not pin.startswith("clkload")]
    if drivers or int(partial.group(1)):
        raise FlowError(f"nets without parasitics in {log}")


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------
def main():
    try:
        flow_home, env = flow_environment()
        run_flow(flow_home, env)
        figures = {"drc_violations": drc_violations()}
        for corner in CORNER_LIBS:
            setup, hold, setup_underated, hold_underated = corner_slack(flow_home, env, corner)
            figures[f"setup_slack_{corner}_ns"] = setup
            figures[f"hold_slack_{corner}_ns"] = hold
            figures[f"setup_slack_{corner}_underated_ns"] = setup_underated
            figures[f"hold_slack_{corner}_underated_ns"] = hold_underated
    except FlowError as error:
        fail(str(error))

    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
