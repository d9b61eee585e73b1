#!/usr/bin/env python3
# =============================================================================
# flow.py
# Decimator through the stock OpenROAD flow, then its figures
# =============================================================================

import argparse
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT     = pathlib.Path(__file__).resolve().parent.parent
WORK     = ROOT / "build" / "flow"
CONFIG   = ROOT / "flow" / "config.mk"
SDC      = ROOT / "flow" / "constraint.sdc"
TIMING   = ROOT / "flow" / "timing.tcl"
BENCH    = ROOT / "flow" / "netlist_bench.sv"
RTL      = sorted((ROOT / "rtl").glob("*.sv"))
DESIGN   = "jasrez_decimator"
PLATFORM = "sky130hd"
CORNERS  = ("slow", "fast")
TOOLS    = ("make", "yosys", "openroad", "klayout", "iverilog", "vvp")

FLOW_TIMEOUT_S   = 2100
TIMING_TIMEOUT_S = 300
SIM_TIMEOUT_S    = 300
LEAST_WORDS      = 100


class FlowError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Report parsing
# -----------------------------------------------------------------------------

DRC_ENTRY  = re.compile(r"^violation type: \S.*$")
DRC_DETAIL = re.compile(r"^\s+(srcs: .*|bbox = \(.*\) - \(.*\) on Layer \S+)$")
ROUTE_DRC  = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$")
LIBERTY    = re.compile(r"^read_liberty -corner (\w+) (\S+\.lib)$")

NUMBER = r"([-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
TIMING_LINES = {
    "setup_slack_ns":   re.compile(rf"^worst slack max {NUMBER}$"),
    "hold_slack_ns":    re.compile(rf"^worst slack min {NUMBER}$"),
    "unannotated":      re.compile(r"^Found \d+ unannotated drivers, (\d+) of them with loads\.$"),
    "partial":          re.compile(r"^Found (\d+) partially unannotated drivers\.$"),
    "area_um2":         re.compile(rf"^Design area {NUMBER} um\^2 {NUMBER}% utilization\.$"),
    "cells_total":      re.compile(rf"^\s+Total\s+(\d+)\s+{NUMBER}$"),
    "cells_fill":       re.compile(rf"^\s+Fill cell\s+(\d+)\s+{NUMBER}$"),
    "cells_tap":        re.compile(rf"^\s+Tap cell\s+(\d+)\s+{NUMBER}$"),
    "die_um":           re.compile(rf"^Die size {NUMBER} x {NUMBER} um$"),
    "slew":             re.compile(r"^max slew violation count (\d+)$"),
    "capacitance":      re.compile(r"^max cap violation count (\d+)$"),
    "fanout":           re.compile(r"^max fanout violation count (\d+)$"),
    "antenna_nets":     re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$"),
    "antenna_pins":     re.compile(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.$"),
}


def drc_count(report):
    """Entries in detailed_route's DRC report; any other line is an error."""
    count = 0
    for number, line in enumerate(report.splitlines(), 1):
        if not line.strip():
            continue
        if DRC_ENTRY.match(line):
            count += 1
        elif not DRC_DETAIL.match(line):
            raise FlowError(f"DRC report line {number} not understood: {line!r}")
    return count


def route_log_count(log):
    """Violations after detailed routing's last iteration, from its log."""
    counts = [int(match.group(1)) for match in map(ROUTE_DRC.match, log.splitlines()) if match]
    if not counts:
        raise FlowError("route log has no violation count (DRT-0199)")
    return counts[-1]


def route_violations(report, log):
    count = drc_count(report)
    logged = route_log_count(log)
    if count != logged:
        raise FlowError(f"DRC report holds {count} violations, the route log {logged}")
    return count


def libraries(log):
    """Liberty file of each corner, as the flow read it."""
    found = {}
    for match in map(LIBERTY.match, log.splitlines()):
        if match:
            found.setdefault(match.group(1), []).append(match.group(2))
    if sorted(found) != sorted(CORNERS):
        raise FlowError(f"flow read the corners {sorted(found)}, not {list(CORNERS)}")
    for corner, files in found.items():
        if len(files) != 1:
            raise FlowError(f"corner {corner} has {len(files)} Liberty files, not one")
    return {corner: files[0] for corner, files in found.items()}


def timing_figures(report):
    """Slack, limits, area, cells and antennas from one run of timing.tcl."""
    lines = report.splitlines()
    values = {}
    for name, pattern in TIMING_LINES.items():
        matches = [match for match in map(pattern.match, lines) if match]
        if len(matches) != 1:
            raise FlowError(f"timing report has {len(matches)} lines for {name}, not one")
        values[name] = [float(group) for group in matches[0].groups()]

    try:
        begin = lines.index("check_setup begin")
        end = lines.index("check_setup end")
    except ValueError:
        raise FlowError("timing report has no check_setup section")
    complaints = [line for line in lines[begin + 1:end] if line.strip()]
    if complaints:
        raise FlowError("check_setup: " + "; ".join(complaints))
    if values["unannotated"][0] or values["partial"][0]:
        raise FlowError("loaded drivers without parasitics, or only partly with them")

    width, height = values["die_um"]
    return {
        "setup_slack_ns":   values["setup_slack_ns"][0],
        "hold_slack_ns":    values["hold_slack_ns"][0],
        "area_um2":         values["area_um2"][0],
        "utilisation_pct":  values["area_um2"][1],
        "cell_count":       int(values["cells_total"][0] - values["cells_fill"][0]
                                - values["cells_tap"][0]),
        "die_area_um2":     width * height,
        "limit_violations": int(values["slew"][0] + values["capacitance"][0]
                                + values["fanout"][0]),
        "antenna_nets":     int(values["antenna_nets"][0]),
        "antenna_pins":     int(values["antenna_pins"][0]),
    }


def worst(*slacks):
    if not slacks:
        raise FlowError("no slack to pick from")
    return min(slacks)


def mismatches(reference, netlist):
    """Printed lines of the netlist's run that differ from the RTL's."""
    expected = reference.splitlines()
    found = netlist.splitlines()
    if len(expected) != len(found):
        raise FlowError(f"netlist run printed {len(found)} lines, the RTL run {len(expected)}")
    words = sum(1 for line in expected if line.startswith("1 "))
    if words < LEAST_WORDS or any("x" in line or "z" in line for line in expected):
        raise FlowError(f"RTL run gave {words} valid words, or unknown bits")
    return sum(1 for mine, theirs in zip(found, expected) if mine != theirs)


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------

def environment():
    unset = [name for name in ("FLOW_HOME", "PDK_ROOT") if not os.environ.get(name)]
    if unset:
        raise FlowError("not set: " + ", ".join(unset))
    flow_home = pathlib.Path(os.environ["FLOW_HOME"])
    pdk_root = pathlib.Path(os.environ["PDK_ROOT"])
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    missing += [str(path) for path in (flow_home / "Makefile", pdk_root / "sky130A",
                                       CONFIG, SDC, TIMING, BENCH) if not path.exists()]
    if not RTL:
        missing.append("rtl/*.sv")
    if missing:
        raise FlowError("missing: " + ", ".join(missing))
    return flow_home, pdk_root


def run(command, log, timeout, cwd=WORK, env=None):
    with open(log, "w") as output:
        try:
            result = subprocess.run(command, cwd=cwd, env=env, stdout=output,
                                    stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} timed out after {timeout} s, see {log}")
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")


def present(path):
    if not path.exists():
        raise FlowError(f"missing {path}")
    return path


def read(path):
    return present(path).read_text()


def orfs(flow_home, pdk_root):
    """Whole stock flow on one thread: wall and CPU seconds."""
    variables = [f"FLOW_HOME={flow_home}", f"WORK_HOME={WORK}", f"DESIGN_CONFIG={CONFIG}",
                 "NUM_CORES=1"]
    env = dict(os.environ, PDK_ROOT=str(pdk_root))
    start = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run(["make", "-f", str(flow_home / "Makefile"), *variables], WORK / "make.log",
        FLOW_TIMEOUT_S, env=env)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return time.monotonic() - start, cpu


def timing(results, library, corner):
    env = dict(os.environ, TIMING_LIBRARY=library, TIMING_SDC=str(SDC),
               TIMING_ODB=str(results / "6_final.odb"), TIMING_SPEF=str(results / "6_final.spef"))
    for name in ("TIMING_ODB", "TIMING_SPEF"):
        present(pathlib.Path(env[name]))
    report = WORK / "timing" / f"{corner}.rpt"
    run(["openroad", "-no_init", "-threads", "1", "-exit", str(TIMING)], report,
        TIMING_TIMEOUT_S, env=env)
    return timing_figures(read(report))


def simulate(results, pdk_root):
    """Final netlist against the RTL on the same bitstream."""
    models = pdk_root / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    folder = WORK / "netlist"
    folder.mkdir()
    sources = {
        "rtl":     ["-I", str(ROOT / "rtl"), *map(str, RTL)],
        "netlist": ["-DFUNCTIONAL", "-DUNIT_DELAY=#1", str(models / "primitives.v"),
                    str(models / "sky130_fd_sc_hd.v"), str(present(results / "6_final.v"))],
    }
    printed = {}
    for name, files in sources.items():
        program = folder / f"{name}.vvp"
        run(["iverilog", "-g2012", "-o", str(program), str(BENCH), *files],
            folder / f"{name}_compile.log", SIM_TIMEOUT_S)
        run(["vvp", "-n", str(program)], folder / f"{name}.txt", SIM_TIMEOUT_S)
        printed[name] = read(folder / f"{name}.txt")
    return mismatches(printed["rtl"], printed["netlist"])


def main():
    parser = argparse.ArgumentParser(description="Decimator through the stock OpenROAD flow")
    parser.add_argument("--figures-only", action="store_true",
                        help="read the last flow's results in build/flow again")
    arguments = parser.parse_args()

    # Flow
    flow_home, pdk_root = environment()
    if arguments.figures_only:
        for folder in ("timing", "netlist"):
            shutil.rmtree(WORK / folder, ignore_errors=True)
    else:
        shutil.rmtree(WORK, ignore_errors=True)
        WORK.mkdir(parents=True)
        wall, cpu = orfs(flow_home, pdk_root)
    (WORK / "timing").mkdir(parents=True)
    logs = WORK / "logs" / PLATFORM / DESIGN / "base"
    reports = WORK / "reports" / PLATFORM / DESIGN / "base"
    results = WORK / "results" / PLATFORM / DESIGN / "base"

    # Routing, timing at each library alone, netlist
    drc = route_violations(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.log"))
    files = libraries(read(logs / "6_report.log"))
    figures = {corner: timing(results, files[corner], corner) for corner in CORNERS}
    slow = figures["slow"]
    differing = simulate(results, pdk_root)

    # Figures
    printed = {
        "violations":          drc + slow["antenna_nets"],
        "drc_violations":      drc,
        "antenna_violations":  slow["antenna_nets"],
        "slack_slow_ns":       worst(slow["setup_slack_ns"], slow["hold_slack_ns"]),
        "slack_fast_ns":       worst(figures["fast"]["setup_slack_ns"],
                                     figures["fast"]["hold_slack_ns"]),
        "setup_slack_slow_ns": slow["setup_slack_ns"],
        "hold_slack_slow_ns":  slow["hold_slack_ns"],
        "setup_slack_fast_ns": figures["fast"]["setup_slack_ns"],
        "hold_slack_fast_ns":  figures["fast"]["hold_slack_ns"],
        "limit_violations":    sum(figures[corner]["limit_violations"] for corner in CORNERS),
        "cell_count":          slow["cell_count"],
        "area_um2":            slow["area_um2"],
        "die_area_um2":        slow["die_area_um2"],
        "utilisation_pct":     slow["utilisation_pct"],
        "netlist_mismatches":  differing,
    }
    if not arguments.figures_only:
        printed.update(flow_wall_s=wall, flow_cpu_s=cpu)
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    if differing:
        raise FlowError(f"the final netlist differs from the RTL on {differing} printed lines")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow.py: {error}", file=sys.stderr)
        sys.exit(1)
