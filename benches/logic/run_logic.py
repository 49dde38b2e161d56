#!/usr/bin/env python3

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl" / "sevrow_ctrl.sv"
BENCHES = [
    ("tb_sevrow_ctrl", "failures"),
    ("tb_reset", "reset_unknowns"),
]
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


def main():
    folder = output_folder()
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} not found")

    results = []
    for bench, name in BENCHES:
        source = ROOT / "benches" / "logic" / f"{bench}.sv"
        image = folder / f"{bench}.vvp"
        run(["iverilog", "-g2012", "-o", str(image), str(source), str(RTL)],
            folder / f"{bench}.compile.log")
        text = run(["vvp", "-n", str(image)], folder / f"{bench}.log")
        for line in text.splitlines():
            if line.startswith("FAIL") or "did not" in line:
                print(f"{bench}: {line}", file=sys.stderr)
        results.append((name, figure(text, name, bench)))

    for name, value in results:
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
