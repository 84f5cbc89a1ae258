#!/usr/bin/env python3

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONTROLLER = ROOT / "rtl" / "lpf_cal_ctrl.sv"
MODEL = ROOT / "model" / "lpf_top.sv"
TESTBENCHES = ROOT / "benches" / "logic"

# name, sources, figure, prefix of the lines that explain the figure
BENCHES = [
    ("search", [CONTROLLER, MODEL, TESTBENCHES / "tb_cal_search.sv"], "failures", "fail:"),
    ("reset", [CONTROLLER, TESTBENCHES / "tb_cal_reset.sv"], "unknown_outputs", "unknown:"),
]
SHOWN = 20  # explaining lines printed for each bench; the rest stay in its log


def figure(text, name):
    """The count printed once as 'name = N'; a missing, repeated or garbled line is an error."""
    lines = [line for line in text.splitlines() if re.match(rf"\s*{name}\s*=", line)]
    if not lines:
        raise RuntimeError(f"no '{name} = N' line")
    if len(lines) > 1:
        raise RuntimeError(f"{len(lines)} lines of {name}, expected one")
    match = re.fullmatch(rf"\s*{name}\s*=\s*(\d+)\s*", lines[0])
    if not match:
        raise RuntimeError(f"unreadable line '{lines[0].strip()}'")
    return int(match[1])


def run_bench(name, sources, folder):
    """Compile and simulate one testbench in folder, keeping both logs; returns the simulation's output."""
    program = folder / f"{name}.vvp"
    program.unlink(missing_ok=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(program), *map(str, sources)],
                              capture_output=True, text=True)
    (folder / f"{name}_compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or re.search(r"(?im)\b(error|sorry)\b", compiled.stdout + compiled.stderr):
        raise RuntimeError(f"iverilog failed on the {name} bench; see {name}_compile.log")

    simulated = subprocess.run(["vvp", "-n", program.name], cwd=folder, capture_output=True, text=True)
    output = simulated.stdout + simulated.stderr
    (folder / f"{name}.log").write_text(output)
    if simulated.returncode != 0 or re.search(r"(?im)^\s*(error|fatal)\b", output):
        raise RuntimeError(f"the {name} bench did not finish; see {name}.log")
    return output


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)

    figures = {}
    for name, sources, figure_name, prefix in BENCHES:
        output = run_bench(name, sources, folder)
        figures[figure_name] = figure(output, figure_name)
        explained = [line for line in output.splitlines() if line.startswith(prefix)]
        for line in explained[:SHOWN]:
            print(f"{name}: {line}")
        if len(explained) > SHOWN:
            print(f"{name}: {len(explained) - SHOWN} more lines in {name}.log")

    for figure_name, value in figures.items():
        print(f"{figure_name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, OSError) as error:
        sys.exit(f"logic.py: {error}")
