#!/usr/bin/env python3
# Sequencer flow bench

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
STAGES = Path("sky130hd") / "romsi_sequencer" / "base"

# Liberty of config.mk with the RC extreme of each corner
CORNERS = {
    "slow": ("sky130_fd_sc_hd__ss_100C_1v60.lib", "rules.openrcx.sky130A.max.calibre"),
    "fast": ("sky130_fd_sc_hd__ff_n40C_1v95.lib", "rules.openrcx.sky130A.min.calibre"),
}

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
PATH_TYPE = re.compile(r"^Path Type: (max|min)\s*$")
UNANNOTATED = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.\s*$")
TIME_UNIT = re.compile(r"^\s*time (\S+)\s*$")
SOURCES = re.compile(r"^\s+srcs:")
BOX = re.compile(r"^\s+bbox = \(.+\) - \(.+\) on Layer \S+\s*$")
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


class ReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def drc_violations(report, log):
    text = read(report)

    # count markers, three lines each
    count = 0
    expected = "type"
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if expected == "type" and line.startswith("violation type: "):
            count += 1
            expected = "sources"
        elif expected == "sources" and SOURCES.match(line):
            expected = "box"
        elif expected == "box" and BOX.match(line):
            expected = "type"
        else:
            raise ReportError(f"{report}, line {number}: not a violation entry: {line.strip()}")
    if expected != "type":
        raise ReportError(f"{report}: the last violation entry is cut short")

    # An empty report also comes from a router that stopped early, so the router's own
    # last count must agree with it.
    logged = ROUTER_COUNT.findall(read(log))
    if not logged:
        raise ReportError(f"{log}: no violation count from the detailed router")
    if int(logged[-1]) != count:
        raise ReportError(f"{report} lists {count} violations, the router counted {logged[-1]}")
    return count


def corner_slack(report):
    text = read(report)

    # check units and annotation
    units = [match.group(1) for match in map(TIME_UNIT.match, text.splitlines()) if match]
    if units != ["1ns"]:
        raise ReportError(f"{report}: time unit {units or 'missing'}, not 1ns")
    annotation = {}
    for line in text.splitlines():
        match = UNANNOTATED.match(line)
        if match:
            annotation[match.group(2)] = int(match.group(1))
    if len(annotation) != 2:
        raise ReportError(f"{report}: no parasitic annotation summary")
    if any(annotation.values()):
        raise ReportError(f"{report}: drivers without parasitics: {annotation}")

    # collect slack by path type
    slack = {"max": [], "min": []}
    path_type = None
    for number, line in enumerate(text.splitlines(), 1):
        match = PATH_TYPE.match(line)
        if match:
            path_type = match.group(1)
            continue
        if "slack (" not in line:
            continue
        match = SLACK.match(line)
        if not match or path_type is None:
            raise ReportError(f"{report}, line {number}: unread slack: {line.strip()}")
        value = float(match.group(1))
        if value != 0 and (value < 0) != (match.group(2) == "VIOLATED"):
            raise ReportError(f"{report}, line {number}: slack and status disagree")
        slack[path_type].append(value)
        path_type = None

    for path_type, name in (("max", "setup"), ("min", "hold")):
        if not slack[path_type]:
            raise ReportError(f"{report}: no {name} path")
    return min(slack["max"]), min(slack["min"])


def worst(slacks):
    if not slacks:
        raise ReportError("no corner timed")
    setup = min(pair[0] for pair in slacks.values())
    hold = min(pair[1] for pair in slacks.values())
    return setup, hold


def environment_path(name):
    value = os.environ.get(name)
    if not value:
        raise ReportError(f"{name} is not set")
    return Path(value)


def run(command, log, folder, environment):
    with open(log, "w") as output:
        try:
            result = subprocess.run(command, cwd=folder, env=environment, stdout=output,
                                    stderr=subprocess.STDOUT)
        except OSError as error:
            raise ReportError(f"cannot start {command[0]}: {error.strerror}") from None
    if result.returncode != 0:
        raise ReportError(f"{command[0]} exited with {result.returncode}, see {log}")


def main(out):
    flow_home = environment_path("FLOW_HOME")
    pdk = environment_path("PDK_ROOT")
    out = Path(out).resolve()
    work = out / "orfs"

    # start from an empty work folder
    out.mkdir(parents=True, exist_ok=True)
    if work.exists():
        shutil.rmtree(work)

    # Run make without the calling make's flags, which would reach the flow's own make.
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    environment["TMPDIR"] = "/tmp"

    # synthesise, place and route
    print(f"flow: romsi_sequencer on sky130hd, RTL to GDS in {work}", flush=True)
    run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
         f"WORK_HOME={work}"], out / "flow.log", out, environment)
    routed = work / "results" / STAGES / "6_final.odb"

    # time each corner alone
    slacks = {}
    for corner, (liberty, rules) in CORNERS.items():
        environment.update(
            CORNER_LIBERTY=str(pdk / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / liberty),
            CORNER_RC_RULES=str(pdk / "sky130A/libs.tech/openlane" / rules),
            CORNER_SPEF=str(out / f"{corner}.spef"),
            ROUTED_DB=str(routed),
            SEQUENCER_SDC=str(FLOW / "constraint.sdc"),
        )
        report = out / f"timing_{corner}.rpt"
        print(f"flow: timing the {corner} corner into {report}", flush=True)
        run(["openroad", "-no_init", "-exit", "-threads", "1", str(FLOW / "corner_timing.tcl")],
            report, out, environment)
        slacks[corner] = corner_slack(report)
        print(f"flow: {corner} corner, setup slack {slacks[corner][0]:.4f} ns, "
              f"hold slack {slacks[corner][1]:.4f} ns", flush=True)

    # read the detailed router's count
    violations = drc_violations(work / "reports" / STAGES / "5_route_drc.rpt",
                                work / "logs" / STAGES / "5_2_route.log")
    setup, hold = worst(slacks)
    print(f"drc_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    destination = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not destination:
        sys.exit("flow: give a run folder or set SIGNOFF_DIR")
    try:
        main(destination)
    except ReportError as error:
        sys.exit(f"flow: FAILED: {error}")
