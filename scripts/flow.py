#!/usr/bin/env python3
"""Stock OpenROAD flow for wurx_ctrl on sky130hd, then slack, violations, derate and area."""
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow/config.mk"
SDC = ROOT / "flow/constraint.sdc"
CORNERS = ("slow", "fast")
THREADS = 2

# port delays follow the built tree, so timing repair waits until after it
POST_CTS = """\
set ::clock_tree_built 1
source $::env(WURX_SDC)
repair_timing_helper
detailed_placement
check_placement -verbose
"""

# conb_1 beside some cells breaks npc.2 in the kit's deck, so it keeps a site
# free on each side at every legalisation
TIE_PADDING = """\
set_placement_padding -masters sky130_fd_sc_hd__conb_1 -left 1 -right 1
"""

TIE_STEPS = ("PRE_DETAIL_PLACE_TCL", "PRE_CTS_TCL", "PRE_REPAIR_TIMING_POST_PLACE_TCL",
             "PRE_GLOBAL_ROUTE_TCL")

# the spef goes in before the sdc, so the mean clock arrival sees the wires,
# and again after it, because a load set later is timed wrongly until then
CORNER_TIMING = """\
read_liberty $::env(WURX_LIBERTY)
read_db $::env(WURX_RESULTS)/6_final.odb
read_spef $::env(WURX_RESULTS)/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(WURX_SDC)
read_spef $::env(WURX_RESULTS)/6_final.spef
report_checks -path_delay min_max -format full_clock_expanded
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
write_sdc -no_timestamp $::env(WURX_SDC_OUT)
"""

LAYOUT_CHECKS = """\
read_db $::env(WURX_RESULTS)/6_final.odb
check_antennas
puts "design routed: [design_is_routed -verbose]"
report_design_area
"""


class FlowError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: {text}")
    return value


def only_match(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{what}: {len(found)} matches, expected one")
    return found[0]


def parse_worst_slack(log):
    setup = only_match(r"^worst slack max (\S+)\s*$", log, "setup slack")
    hold = only_match(r"^worst slack min (\S+)\s*$", log, "hold slack")
    return number(setup, "setup slack"), number(hold, "hold slack")


def parse_derate_pct(sdc):
    """Smallest derate, early or late, on cell and net delays, from written SDC."""
    lines = [line for line in sdc.splitlines() if line.startswith("set_timing_derate")]
    if not lines:
        raise FlowError("no set_timing_derate in the written sdc")
    # a derate without -cell_delay or -net_delay covers both
    margins = {(kind, side): 0.0 for kind in ("cell_delay", "net_delay") for side in ("early", "late")}
    seen = {key: [] for key in margins}
    for line in lines:
        words = line.split()
        sides = [side for side in ("early", "late") if f"-{side}" in words]
        kinds = [kind for kind in ("cell_delay", "net_delay") if f"-{kind}" in words]
        if "-cell_check" in words and not kinds:
            continue
        if len(sides) != 1:
            raise FlowError(f"derate line without one side: {line}")
        at = words.index(f"-{sides[0]}") + 1
        if at >= len(words):
            raise FlowError(f"derate line without a value: {line}")
        value = number(words[at].strip("{}"), "derate")
        margin = 1.0 - value if sides[0] == "early" else value - 1.0
        for kind in kinds or ["cell_delay", "net_delay"]:
            seen[(kind, sides[0])].append(margin)
    for key, values in seen.items():
        if values:
            margins[key] = min(values)
    return 100.0 * min(margins.values())


def parse_route_drc(report, log):
    """Violations left by the detailed router; its report and its last count must agree."""
    lines = [line.strip() for line in report.splitlines() if line.strip()]
    if len(lines) % 3:
        raise FlowError("drc report: truncated entry")
    for start in range(0, len(lines), 3):
        kind, sources, box = lines[start:start + 3]
        if not (kind.startswith("violation type:") and sources.startswith("srcs:")
                and re.match(r"bbox = .* on Layer \S+$", box)):
            raise FlowError(f"drc report: unreadable entry at line {start + 1}")
    entries = len(lines) // 3

    if "Complete detail routing" not in log:
        raise FlowError("route log: detailed routing did not complete")
    counts = re.findall(r"Number of violations = (\d+)\.", log)
    if not counts:
        raise FlowError("route log: no violation count")
    if int(counts[-1]) != entries:
        raise FlowError(f"drc report holds {entries} violations, the route log {counts[-1]}")
    return entries


def parse_layout_checks(log):
    """Antenna violations, unrouted nets and standard-cell area from the checks session."""
    antennas = int(only_match(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log, "antenna check"))
    routed = only_match(r"^design routed: (\d)\s*$", log, "routing check")
    unrouted = len(re.findall(r"\[WARNING ODB-0232\] Net \S+ is not routed\.", log))
    if (routed == "1") != (unrouted == 0):
        raise FlowError(f"routing check says {routed} with {unrouted} unrouted nets")
    area = only_match(r"^Design area (\S+) um\^2 ", log, "design area")
    return antennas, unrouted, number(area, "design area")


def work_folder():
    base = os.environ.get("SIGNOFF_DIR")
    return (Path(base) if base else ROOT / "build/flow") / "orfs"


def make_command(work, *targets):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={THREADS}"]
    return command + list(targets)


def flow_variables(work, names):
    result = subprocess.run(make_command(work, *[f"print-{name}" for name in names]) + ["-s"],
                            cwd=work, capture_output=True, text=True)
    if result.returncode:
        raise FlowError(f"make print failed: {result.stderr.strip()}")
    values = dict(re.findall(r"^(\w+): (.*)$", result.stdout, re.MULTILINE))
    for name in names:
        if not values.get(name, "").strip():
            raise FlowError(f"flow variable {name} is empty")
    return {name: values[name].strip() for name in names}


def run_logged(command, log, cwd, env=None):
    with open(log, "w") as stream:
        code = subprocess.run(command, cwd=cwd, env=env, stdout=stream, stderr=subprocess.STDOUT).returncode
    if code:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        raise FlowError(f"{command[0]} exited with {code}, see {log}:\n" + "\n".join(tail))


def openroad(script, log, work, **variables):
    path = work / f"{log}.tcl"
    path.write_text(script)
    env = dict(os.environ, **variables)
    command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(path)]
    run_logged(command, work / f"{log}.log", work, env)
    return (work / f"{log}.log").read_text()


def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def main():
    work = work_folder()
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # flow
    (work / "post_cts.tcl").write_text(POST_CTS)
    (work / "ties.tcl").write_text(TIE_PADDING)
    hooks = [f"POST_CTS_TCL={work / 'post_cts.tcl'}"] + [f"{step}={work / 'ties.tcl'}" for step in TIE_STEPS]
    run_logged(make_command(work, *hooks), work / "flow.log", work)

    folders = flow_variables(work, ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR",
                                    "SLOW_LIB_FILES", "FAST_LIB_FILES"])
    results = Path(folders["RESULTS_DIR"])
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"missing {results / name}")

    # each corner alone
    figures = {}
    derates = []
    for corner in CORNERS:
        liberty = folders[f"{corner.upper()}_LIB_FILES"].split()
        if len(liberty) != 1:
            raise FlowError(f"{corner}: expected one Liberty file, got {liberty}")
        written = work / f"timing_{corner}.sdc"
        log = openroad(CORNER_TIMING, f"timing_{corner}", work, WURX_LIBERTY=liberty[0],
                       WURX_RESULTS=str(results), WURX_SDC=str(SDC), WURX_SDC_OUT=str(written))
        setup, hold = parse_worst_slack(log)
        figures[f"setup_slack_{corner}_ns"] = setup
        figures[f"hold_slack_{corner}_ns"] = hold
        derates.append(parse_derate_pct(read(written)))

    # routing
    drc = parse_route_drc(read(Path(folders["REPORTS_DIR"]) / "5_route_drc.rpt"),
                          read(Path(folders["LOG_DIR"]) / "5_2_route.log"))
    antennas, unrouted, area = parse_layout_checks(
        openroad(LAYOUT_CHECKS, "layout_checks", work, WURX_RESULTS=str(results)))
    figures["route_violations"] = drc + antennas + unrouted
    figures["derate_pct"] = min(derates)
    # report_design_area on the final database: every standard cell the flow
    # placed (logic, buffers, clock tree, taps), fillers excluded
    figures["area_um2"] = area

    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
