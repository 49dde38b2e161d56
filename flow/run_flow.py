#!/usr/bin/env python3
"""Take sevrow_ctrl through the stock OpenROAD flow on sky130hd, time it at each Liberty corner and
print routing violations and worst slacks."""

import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
DESIGN = "sevrow_ctrl"
STAGE = Path("sky130hd") / DESIGN / "base"
TARGETS = ["6_report.log", "6_final.v", "6_final.sdc"]
FLOW_TIMEOUT_S = 1800
STA_TIMEOUT_S = 300
# our one-corner sessions must give the worst slacks of the flow's own two-corner report
AGREEMENT_NS = 0.01
# the deck's supply picks the Liberty corner of the co-simulation delays
SUPPLY_CORNERS = [(1.71, "slow"), (1.89, "typical"), (None, "fast")]


class FlowError(Exception):
    pass


def make_variables(text, names):
    """Values from the flow's print-NAME lines ('NAME: value')."""
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+): (.*)", line.strip())
        if match and match.group(1) in names:
            values[match.group(1)] = match.group(2).split()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"the flow gives no value for {' '.join(missing)}")
    return values


def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise FlowError(f"{path}: no such report") from None
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON ({error})") from None


def number(table, key, where):
    if key not in table:
        raise FlowError(f"{where}: no {key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{where}: {key} is {value!r}, not a number")
    return value


def route_violations(metrics, where="route metrics"):
    """Detailed-route DRC errors and antenna nets left after the router's repair."""
    drc = number(metrics, "detailedroute__route__drc_errors", where)
    antenna = number(metrics, "detailedroute__antenna__violating__nets", where)
    return int(drc) + int(antenna)


def checks(report, where):
    if not isinstance(report, dict) or not isinstance(report.get("checks"), list):
        raise FlowError(f"{where}: no list of checks")
    if not report["checks"]:
        raise FlowError(f"{where}: no timing path")
    return report["checks"]


def worst_slacks(report, where="checks"):
    """Worst late (setup, recovery) and early (hold, removal) slack in ns."""
    worst = {}
    for check in checks(report, where):
        side = check.get("path_type")
        if side not in ("max", "min"):
            raise FlowError(f"{where}: path type {side!r}")
        slack = number(check, "slack", where) * 1e9
        worst[side] = min(slack, worst.get(side, slack))
    for side in ("max", "min"):
        if side not in worst:
            raise FlowError(f"{where}: no {side} path")
    return worst["max"], worst["min"]


def arrival(point, where):
    return number(point, "arrival", where) * 1e9


def output_times(report, where="outputs"):
    """Clock tree and register-to-driver delay in ns, on the output path whose driver input is latest.

    The tree runs from the clock port to the launching register's clock pin, and the rest from
    there to the input of the cell that drives the port."""
    latest = None
    for check in checks(report, where):
        clock = check.get("source_clock_path")
        data = check.get("source_path")
        if not clock or not data or len(data) < 3:
            raise FlowError(f"{where}: path to {check.get('endpoint')} lacks its clock or data points")
        driver = data[-2].get("instance")
        inputs = [point for point in data[:-2] if point.get("instance") == driver]
        if not driver or not inputs:
            raise FlowError(f"{where}: no driver input on the path to {check.get('endpoint')}")
        edge = arrival(clock[0], where)
        register = arrival(clock[-1], where)
        times = (register - edge, arrival(inputs[-1], where) - register)
        if latest is None or sum(times) > sum(latest):
            latest = times
    return latest


def derates(sdc):
    """Early and late timing derates of the routed design's SDC, which must cover 5% each way."""
    found = {}
    for side in ("early", "late"):
        values = re.findall(rf"^set_timing_derate\s+-{side}\s+([0-9.]+)\s*$", sdc, re.MULTILINE)
        if len(values) != 1:
            raise FlowError(f"the routed SDC sets {len(values)} plain -{side} derates, not one")
        found[side] = float(values[0])
    if found["early"] > 0.95 or found["late"] < 1.05:
        raise FlowError(f"derates {found['early']} and {found['late']} are under 5%")
    return found["early"], found["late"]


def timer_warnings(text):
    """Timer warnings and errors, such as an SDC line naming a clock or port that does not exist."""
    return re.findall(r"^(?:\[(?:WARNING|ERROR) STA-\d+\]|(?:Warning|Error) \d+:).*$", text, re.MULTILINE)


def delay_include(times):
    """ngspice .param lines for the co-simulation bridge and d_cosim delays, chosen by {vdd}."""
    lines = ["* written by flow/run_flow.py from the routed controller's timing; do not edit",
             "* ctrl_tree: clock port to the register that launches the latest output",
             "* ctrl_output: that register's clock pin to the input of the cell driving the port"]
    for corner, (tree, output) in times.items():
        lines.append(f".param ctrl_tree_{corner}={tree * 1000:.0f}p ctrl_output_{corner}={output * 1000:.0f}p")
    for name in ("tree", "output"):
        choice = f"ctrl_{name}_{SUPPLY_CORNERS[-1][1]}"
        for limit, corner in reversed(SUPPLY_CORNERS[:-1]):
            choice = f"(vdd < {limit} ? ctrl_{name}_{corner} : {choice})"
        lines.append(f".param ctrl_{name}_delay={{{choice}}}")
    return "\n".join(lines) + "\n"


def run(command, log, timeout, **options):
    try:
        with open(log, "w") as output:
            result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT,
                                    timeout=timeout, **options)
    except subprocess.TimeoutExpired:
        raise FlowError(f"{command[0]} timed out after {timeout} s; see {log}") from None
    if result.returncode != 0:
        tail = "".join(Path(log).read_text().splitlines(keepends=True)[-20:])
        raise FlowError(f"{' '.join(map(str, command[:3]))} ... exited with {result.returncode}; "
                        f"see {log}\n{tail}")
    return Path(log).read_text()


def environment():
    for tool in ("make", "openroad", "yosys", "sta"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} not found")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    home = Path(os.environ["FLOW_HOME"])
    if not (home / "Makefile").is_file() or not (home / "platforms" / "sky130hd").is_dir():
        raise FlowError(f"{home}: no ORFS flow with the sky130hd platform")
    return home


def flow(home, work):
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    make = ["make", "-C", str(home), f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}", "NUM_CORES=2"]
    targets = [str(work / ("logs" if name.endswith(".log") else "results") / STAGE / name) for name in TARGETS]
    text = run(make + targets, work / "flow.log", FLOW_TIMEOUT_S)
    # OpenSTA only warns about a constraint that matches nothing, so the flow would go on without it
    warnings = timer_warnings(text)
    if warnings:
        raise FlowError("timer warnings in the flow:\n" + "\n".join(warnings))

    # Liberty files of each corner, as the flow read them
    text = run(make + ["-s", "print-CORNERS"], work / "corners.log", 60)
    corners = make_variables(text, ["CORNERS"])["CORNERS"]
    if sorted(corners) != ["fast", "slow"]:
        raise FlowError(f"the flow's corners are {' '.join(corners)}, not slow and fast")
    names = {"slow": "SLOW_LIB_FILES", "fast": "FAST_LIB_FILES", "typical": "LIB_FILES"}
    text = run(make + ["-s"] + [f"print-{name}" for name in names.values()], work / "libraries.log", 60)
    values = make_variables(text, list(names.values()))
    libraries = {corner: [path for path in values[name] if path.endswith(".lib")] for corner, name in names.items()}
    return libraries


def timing(work, corner, libraries):
    folder = work / "timing" / corner
    folder.mkdir(parents=True, exist_ok=True)
    if len(libraries) != 1:
        raise FlowError(f"corner {corner}: expected one Liberty file, got {len(libraries)}")
    env = dict(os.environ, TIMING_LIB=libraries[0], TIMING_RESULTS=str(work / "results" / STAGE),
               TIMING_OUT=str(folder))
    text = run(["sta", "-no_init", "-no_splash", "-exit", str(FLOW / "timing.tcl")], folder / "sta.log",
               STA_TIMEOUT_S, env=env)
    warnings = timer_warnings(text)
    if warnings:
        raise FlowError(f"timer warnings at corner {corner}:\n" + "\n".join(warnings))
    slacks = worst_slacks(read_json(folder / "checks.json"), f"{corner} checks")
    times = output_times(read_json(folder / "outputs.json"), f"{corner} outputs")
    return slacks, times


def main():
    if len(sys.argv) != 2:
        print("usage: run_flow.py FOLDER", file=sys.stderr)
        sys.exit(2)
    work = Path(sys.argv[1]).resolve()
    work.mkdir(parents=True, exist_ok=True)

    try:
        home = environment()
        libraries = flow(home, work)
        results = {corner: timing(work, corner, files) for corner, files in libraries.items()}
        violations = route_violations(read_json(work / "logs" / STAGE / "5_2_route.json"))
        derates((work / "results" / STAGE / "6_final.sdc").read_text())

        final = read_json(work / "logs" / STAGE / "6_report.json")
        for side, index in (("setup", 0), ("hold", 1)):
            flow_slack = number(final, f"finish__timing__{side}__ws", "final report")
            ours = min(results[corner][0][index] for corner in ("slow", "fast"))
            if abs(flow_slack - ours) > AGREEMENT_NS:
                raise FlowError(f"worst {side} slack {ours:.4f} ns against the flow's {flow_slack:.4f} ns")

        for name in ("6_final.v", "6_final_cells.v"):
            source = work / "results" / STAGE / name
            if not source.is_file():
                raise FlowError(f"{source}: the flow wrote no netlist")
        shutil.copy(work / "results" / STAGE / "6_final.v", work / f"{DESIGN}.v")
        shutil.copy(work / "results" / STAGE / "6_final_cells.v", work / f"{DESIGN}_cells.v")
        (work / "ctrl_delays.inc").write_text(delay_include({c: results[c][1] for c in ("slow", "typical", "fast")}))
    except (FlowError, OSError) as error:
        print(f"run_flow: {error}", file=sys.stderr)
        sys.exit(1)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    for corner, ((setup, hold), (tree, output)) in results.items():
        print(f"setup_{corner}_ns = {setup:.4f}")
        print(f"hold_{corner}_ns = {hold:.4f}")
        print(f"clock_tree_{corner}_ns = {tree:.2f}")
        print(f"register_to_driver_{corner}_ns = {output:.2f}")
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")
    print(f"violations = {violations}")
    print(f"slack_slow_ns = {min(results['slow'][0]):.4f}")
    print(f"slack_fast_ns = {min(results['fast'][0]):.4f}")


if __name__ == "__main__":
    main()
