#!/usr/bin/env python3
"""The controller through the kit's stock ORFS flow, with its routing and timing figures."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "ctrl" / "config.mk"
SDC = ROOT / "flow" / "ctrl" / "constraint.sdc"
PLATFORM = "ihp-sg13g2"
DESIGN = "ctrl"
THREADS = 2

# Each corner is timed in a session of its own, with its Liberty alone.
CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

STA_SCRIPT = """\
read_liberty {liberty}
read_verilog {netlist}
link_design {design}
read_sdc {sdc}
set_propagated_clock [all_clocks]
read_spef {spef}
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


class FlowError(Exception):
    pass


def read_report(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


# 5_route_drc.rpt: one entry for each violation left after the last
# iteration, each opening with "violation type:" (empty when clean)
def count_drc_report(text):
    return len(re.findall(r"^\s*violation type:", text, re.MULTILINE))


# 5_2_route.log: the router's count after its last iteration, and the
# check_antennas that runs after the router (its report file is empty when
# clean, so the count comes from the log)
def parse_route_log(text):
    if "Complete detail routing." not in text:
        raise FlowError("the route log does not show a completed detailed route")
    drc = re.findall(r"Number of violations = (\d+)\.", text)
    if not drc:
        raise FlowError("the route log has no violation count")
    tail = text[text.rindex("Complete detail routing."):]
    antenna = re.findall(r"Found (\d+) net violations\.", tail)
    if not antenna:
        raise FlowError("the route log has no antenna check after routing")
    return int(drc[-1]), int(antenna[-1])


def count_violations(reports, logs):
    drc, antenna = parse_route_log(read_report(logs / "5_2_route.log"))
    listed = count_drc_report(read_report(reports / "5_route_drc.rpt"))
    if listed != drc:
        raise FlowError(f"the route log counts {drc} DRC violations, its report lists {listed}")
    return drc + antenna


# report_worst_slack prints "worst slack max X" (setup, recovery, gating)
# and "worst slack min X" (hold, removal, gating), in ns
def parse_slack(text):
    found = dict(re.findall(r"^worst slack (max|min) (\S+)$", text, re.MULTILINE))
    if set(found) != {"max", "min"}:
        raise FlowError("the timing log lacks the setup or the hold worst slack")
    try:
        setup, hold = float(found["max"]), float(found["min"])
    except ValueError:
        raise FlowError(f"unparsed slack {found}") from None
    if not all(abs(value) < 1e6 for value in (setup, hold)):
        raise FlowError(f"slack {found} is not finite, so no path was timed")
    return setup, hold


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    log = work / "flow.log"
    command = ["make", "-f", str(Path(flow_home) / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={THREADS}", "finish"]
    env = dict(os.environ, TMPDIR="/tmp")
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=work, env=env, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        raise FlowError("the flow failed (see {}):\n{}".format(log, "\n".join(tail)))


def run_sta(work, corner):
    results = work / "results" / PLATFORM / DESIGN / "base"
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")
    liberty = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib" / CORNER_LIBS[corner]
    for path in (liberty, results / "6_final.v", results / "6_final.spef"):
        if not path.is_file():
            raise FlowError(f"missing {path}")
    script = work / f"sta_{corner}.tcl"
    script.write_text(STA_SCRIPT.format(liberty=liberty, netlist=results / "6_final.v", design=DESIGN,
                                        sdc=SDC, spef=results / "6_final.spef"))
    log = work / f"sta_{corner}.log"
    with open(log, "w") as stream:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                                cwd=work, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^Error", text, re.MULTILINE):
        raise FlowError(f"OpenSTA failed at the {corner} corner (see {log})")
    return text


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reports-only", action="store_true",
                        help="read the reports of an earlier run without running the flow")
    args = parser.parse_args()

    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    try:
        if not args.reports_only:
            run_flow(work)
        violations = count_violations(reports, logs)
        slack = {corner: min(parse_slack(run_sta(work, corner))) for corner in CORNER_LIBS}
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"violations = {violations}")
    print(f"slack_slow_ns = {slack['slow']:.4f}")
    print(f"slack_fast_ns = {slack['fast']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
