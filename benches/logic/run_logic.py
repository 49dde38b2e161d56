#!/usr/bin/env python3

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl" / "sevrow_ctrl.sv"
NETLIST = ROOT / "build" / "flow" / "sevrow_ctrl.v"
KIT_MODELS = Path("sky130A/libs.ref/sky130_fd_sc_hd/verilog")
BENCHES = [
    ("tb_sevrow_ctrl", "failures"),
    ("tb_reset", "reset_unknowns"),
]
# The benches sample 1 ns after a clock edge, so the netlist's registers switch 0.5 ns after theirs.
NETLIST_DEFINES = ["-DFUNCTIONAL", "-DUNIT_DELAY=#0.5"]
TIMEOUT_S = 120


def fail(message):
    print(f"run_logic: {message}", file=sys.stderr)
    sys.exit(1)


def output_folder():
    if len(sys.argv) > 2:
        fail("usage: run_logic.py [folder]")
    folder = sys.argv[1] if len(sys.argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        fail("give an output folder as argument or in SIGNOFF_DIR")
    path = Path(folder).resolve()
    path.mkdir(parents=True, exist_ok=True)
    return path


def run(command, log):
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                                timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        fail(f"{command[0]} timed out after {TIMEOUT_S} s")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        fail(f"{' '.join(map(str, command))} exited with {result.returncode}")
    return result.stdout


def figure(text, name, bench):
    # the figure must be the bench's last line, so a bench that stopped early cannot pass
    lines = [line.strip() for line in text.splitlines()
             if line.strip() and "$finish called at" not in line]
    match = re.fullmatch(rf"{name} = (\d+)", lines[-1]) if lines else None
    if not match:
        fail(f"{bench} printed no '{name} = N' line last")
    return int(match.group(1))


def netlist_sources():
    # the routed netlist from make flow, with the kit's hd cell models
    if not NETLIST.is_file():
        fail(f"{NETLIST} not found; run make flow")
    if not os.environ.get("PDK_ROOT"):
        fail("PDK_ROOT is not set")
    models = Path(os.environ["PDK_ROOT"]) / KIT_MODELS
    sources = [NETLIST, models / "primitives.v", models / "sky130_fd_sc_hd.v"]
    for source in sources[1:]:
        if not source.is_file():
            fail(f"{source} not found")
    return NETLIST_DEFINES + [str(source) for source in sources]


def main():
    folder = output_folder()
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} not found")

    designs = [("", [str(RTL)]), ("_netlist", netlist_sources())]
    results = []
    for suffix, design in designs:
        for bench, name in BENCHES:
            source = ROOT / "benches" / "logic" / f"{bench}.sv"
            image = folder / f"{bench}{suffix}.vvp"
            run(["iverilog", "-g2012", "-o", str(image), str(source)] + design,
                folder / f"{bench}{suffix}.compile.log")
            text = run(["vvp", "-n", str(image)], folder / f"{bench}{suffix}.log")
            for line in text.splitlines():
                if line.startswith("FAIL") or "did not" in line:
                    print(f"{bench}{suffix}: {line}", file=sys.stderr)
            results.append((name + suffix, figure(text, name, bench + suffix)))

    for name, value in results:
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
