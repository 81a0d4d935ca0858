"""Flow bench: the correction logic through the kit's stock OpenROAD flow, then OpenSTA at each Liberty corner."""

import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
DESIGN = "ihp-sg13g2/correction/base"
NO_PATH_NS = 1e6  # OpenSTA gives 1e30 when nothing is timed
MARKER_LINE = re.compile(r"violation type: \S.*|\s+(srcs|bbox|comment|congestion information)\b.*")


class ReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"missing report {path}: {error.strerror}") from None


# ROUTING

def drc_markers(text):
    """Markers in a detailed-route DRC report; an empty report holds none."""
    markers = boxes = 0
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        if not MARKER_LINE.fullmatch(line):
            raise ReportError(f"DRC report line {number} is not a marker line: {line!r}")
        markers += line.startswith("violation type:")
        boxes += line.lstrip().startswith("bbox")
    if boxes != markers:
        raise ReportError(f"DRC report has {markers} markers and {boxes} boxes")
    return markers


def route_violations(report, metrics):
    """Markers after detailed routing, which must agree with the router's own count."""
    markers = drc_markers(report)
    try:
        counted = json.loads(metrics)["detailedroute__route__drc_errors"]
    except (ValueError, KeyError, TypeError):
        raise ReportError("the route metrics hold no final DRC count") from None
    if not isinstance(counted, int) or counted != markers:
        raise ReportError(f"the DRC report has {markers} markers and the router counted {counted!r}")
    return markers


def design_size(metrics):
    """Standard cells and their area in the finished design; the count leaves out fill."""
    try:
        figures = json.loads(metrics)
        cells = figures["finish__design__instance__count__stdcell"]
        area = figures["finish__design__instance__area__stdcell"]
    except (ValueError, KeyError, TypeError):
        raise ReportError("the final metrics hold no cell count or area") from None
    if not isinstance(cells, int) or not isinstance(area, (int, float)):
        raise ReportError("the final metrics give a cell count or area that is not a number")
    return cells, area


# TIMING

def read_slacks(text):
    """Setup and hold slack of one corner's report, ns."""
    slacks = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"(setup|hold)_slack_ns = (\S+)", line.strip())
        if not match or match[1] in slacks:
            raise ReportError(f"unreadable slack line: {line!r}")
        try:
            value = float(match[2])
        except ValueError:
            raise ReportError(f"unreadable slack line: {line!r}") from None
        if not math.isfinite(value) or abs(value) >= NO_PATH_NS:
            raise ReportError(f"no path was timed: {line!r}")
        slacks[match[1]] = value
    if set(slacks) != {"setup", "hold"}:
        raise ReportError(f"the slack report gives {sorted(slacks) or 'nothing'}, not setup and hold")
    return slacks


def worst_slack(slacks):
    return min(slacks["setup"], slacks["hold"])


def constraints_clean(text):
    """check_setup prints nothing when every clock, input and endpoint is constrained."""
    if text.strip():
        raise ReportError("check_setup found: " + " ".join(text.split())[:300])


def parasitics_complete(text, netlist):
    """Every driver has routed parasitics, except outputs that drive no net (the tree's dummy loads)."""
    counts = re.findall(r"(?m)^Found (\d+) (unannotated|partially unannotated) drivers\.$", text)
    if [kind for _, kind in counts] != ["unannotated", "partially unannotated"]:
        raise ReportError("the parasitics report gives no count of unannotated drivers")
    if int(counts[1][0]):
        raise ReportError(f"{counts[1][0]} drivers are partly without parasitics")
    listed = re.search(r"(?ms)^Found \d+ unannotated drivers\.$(.*?)^Found", text)[1].split()
    if len(listed) != int(counts[0][0]):
        raise ReportError("the parasitics report lists another number of drivers than it counts")
    for driver in listed:
        instance, _, pin = driver.rpartition("/")
        match = re.search(rf"(?m)^\s*\S+\s+{re.escape(instance)}\s*\((.*?)\);", netlist, re.S)
        if not match:
            raise ReportError(f"unannotated driver {driver} is not in the routed netlist")
        if re.search(rf"\.{re.escape(pin)}\s*\(", match[1]):
            raise ReportError(f"{driver} drives a net that has no parasitics")


# RUN

def run(command, log, cwd, env):
    with open(log, "w") as handle:
        status = subprocess.run(command, cwd=cwd, env=env, stdout=handle, stderr=subprocess.STDOUT).returncode
    if status:
        raise ReportError(f"{command[0]} failed with exit {status}, see {log}")


def flow_environment():
    env = dict(os.environ)
    # A make above this one (make test) passes its job flags down, which would run the
    # flow's steps in parallel; the stock flow runs them one after another.
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL"):
        env.pop(name, None)
    if not env.get("FLOW_HOME"):
        raise ReportError("FLOW_HOME is not set")
    return env


def stock_flow(work, cores, env):
    """The stock flow up to its finish step in WORK; gives the folder of its results."""
    # A run starts from nothing because the stock flow's make does not track config.mk,
    # the SDC or the Tcl hooks, so an old result would survive a change of them.
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder / DESIGN, ignore_errors=True)
    run(["make", "-f", f"{env['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}",
         f"WORK_HOME={work}", f"NUM_CORES={cores}", "finish"], work / "flow.log", work, env)
    return work / "results" / DESIGN


def corner_timing(work, corner, env):
    results = work / "results" / DESIGN
    report = work / f"sta_{corner}.txt"
    env = dict(env, LIBERTY=f"{env['FLOW_HOME']}/platforms/ihp-sg13g2/lib/{CORNERS[corner]}",
               NETLIST=str(results / "6_final.v"), SPEF=str(results / "6_final.spef"),
               SDC=str(ROOT / "flow/correction.sdc"), REPORT=str(report))
    for name in ("LIBERTY", "NETLIST", "SPEF", "SDC"):
        read_text(env[name])
    run(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "flow/sta.tcl")], work / f"sta_{corner}.log", work, env)
    constraints_clean(read_text(f"{report}.check"))
    parasitics_complete(read_text(f"{report}.parasitics"), read_text(results / "6_final.v"))
    return read_slacks(read_text(report))


def arguments(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--cores", type=int, default=2, help="NUM_CORES of the flow")
    options = parser.parse_args(argv)
    if not options.work:
        parser.error("give --work or set SIGNOFF_DIR")
    return options


def main(argv=None):
    options = arguments(argv)
    work = Path(options.work).resolve()
    try:
        work.mkdir(parents=True, exist_ok=True)
        env = flow_environment()
        stock_flow(work, options.cores, env)

        violations = route_violations(read_text(work / "reports" / DESIGN / "5_route_drc.rpt"),
                                      read_text(work / "logs" / DESIGN / "5_2_route.json"))
        cells, area = design_size(read_text(work / "logs" / DESIGN / "6_report.json"))
        timing = {corner: corner_timing(work, corner, env) for corner in CORNERS}
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    for corner, slacks in timing.items():
        print(f"slack_{corner}_ns = {worst_slack(slacks):.4f}")
    for corner, slacks in timing.items():
        print(f"setup_slack_{corner}_ns = {slacks['setup']:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks['hold']:.4f}")
    print(f"cells = {cells}")
    print(f"cell_area_um2 = {area:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
