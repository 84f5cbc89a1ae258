#!/usr/bin/env python3

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import held_code  # noqa: E402
import model_bench  # noqa: E402

CONTROLLER = ROOT / "rtl" / "lpf_cal_ctrl.sv"
MODEL = ROOT / "model" / "lpf_top.sv"
TESTBENCHES = ROOT / "benches" / "logic"
LPF_TOP = ROOT / "spice" / "lpf_top.spice"
CELLS = ROOT / "build" / "cells"
STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

# lpf_top's own settings, which the search bench passes to the model and
# keeps no copy of. Each must be set exactly once on a .param line of the
# netlist, outside any subcircuit, as a plain number. The replica's share and
# fixed part come from replica_bank.
SETTINGS = ("ax_share", "ay_share", "bx_share", "by_share", "nominal_code", "replica_trim", "bank_lsb")

DUTIES = (50, 45, 55)   # percent of the clock period with CLK high, one search run each

SHOWN = 20  # explaining lines printed for each run; the rest stay in its log


# LPF_TOP'S SETTINGS

def netlist_settings(text, source="lpf_top.spice", names=SETTINGS):
    """The named settings as numbers; a missing, repeated or unreadable one is an error."""
    settings = model_bench.settings_of(text, source, names)
    if not 0 <= settings["nominal_code"] <= 31:
        raise RuntimeError(f"{source} sets nominal_code={settings['nominal_code']:g}, which is not a code from 0 to 31")
    return settings


def replica_bank(folder, cells=None, standard_cells=None):
    """The replica bank's share, step and untrimmed fixed part (F) as lpf_replica sizes them in lpf_top, from ngspice.

    The deck stubs every leaf and every kit driver from their port lists, so
    it needs the leaf netlists that make builds and the kit's standard cells.
    """
    paths = sorted((cells or CELLS).glob("*.spice"))
    if not paths:
        raise RuntimeError(f"no leaf netlist in {cells or CELLS}; run make netlists")
    paths.append(standard_cells or STANDARD_CELLS)
    try:
        netlists = "\n".join(path.read_text() for path in paths)
    except OSError as error:
        raise RuntimeError(f"cannot read a netlist for the replica's bank: {error}")
    text, _, _ = model_bench.simulate(model_bench.replica_bank_deck(netlists), folder)
    found = held_code.values(text)
    share, step, fixed = model_bench.require(found, ("replica_share_pf", "replica_step_pf", "untrimmed_fixed_pf"), "replica bank")
    return {"share": share * 1e-12, "step": step * 1e-12, "fixed": fixed * 1e-12}


def model_settings(settings, bank):
    """The model's parameters that are lpf_top's settings (F, or F per side).

    The replica's share and its untrimmed fixed part are lpf_replica's own, as
    ngspice evaluates them (replica_bank). C_REPLICA is the MIM at the nominal
    code untrimmed: the model adds the trim's quarter steps itself.
    """
    code = int(settings["nominal_code"])
    return {
        "SHARE_AX": settings["ax_share"],
        "SHARE_AY": settings["ay_share"],
        "SHARE_BX": settings["bx_share"],
        "SHARE_BY": settings["by_share"],
        "NOMINAL_CODE": code,
        "REPLICA_C0": bank["share"],
        "C_REPLICA": bank["fixed"] + code * bank["step"],
        "LSB": settings["bank_lsb"],
        "TRIM": settings["replica_trim"],
    }


def defines(params):
    """iverilog's -D options for the search bench's package, one LPF_<NAME> macro each."""
    return [f"-DLPF_{name}={value!r}" for name, value in params.items()]


def read_settings(path=None):
    """lpf_top's settings from its netlist, spice/lpf_top.spice unless another path is given."""
    path = path or LPF_TOP
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RuntimeError(f"cannot read {path}: {error}")
    return netlist_settings(text, Path(path).name)


# RUNS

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


def run_bench(name, sources, folder, options=()):
    """Compile and simulate one testbench in folder, with iverilog's extra options, keeping both logs; returns the simulation's output."""
    program = folder / f"{name}.vvp"
    program.unlink(missing_ok=True)
    compiled = subprocess.run(["iverilog", "-g2012", *options, "-o", str(program), *map(str, sources)],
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


def runs(settings, bank):
    """Each run as (log name, label, sources, iverilog options, figure, prefix of the lines that explain it)."""
    search = [CONTROLLER, MODEL, TESTBENCHES / "tb_cal_search.sv"]
    model = defines(model_settings(settings, bank))
    listed = [(f"search_duty{duty}", f"search, {duty}% duty", search,
               ["-s", "tb_cal_search", f"-Ptb_cal_search.DUTY={duty / 100}", *model], "failures", "fail:")
              for duty in DUTIES]
    listed.append(("reset", "reset", [CONTROLLER, TESTBENCHES / "tb_cal_reset.sv"], [], "unknown_outputs", "unknown:"))
    return listed


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    settings = read_settings()
    bank = replica_bank(folder)

    # The search runs' failures are summed into one figure.
    figures = {}
    for name, label, sources, options, figure_name, prefix in runs(settings, bank):
        output = run_bench(name, sources, folder, options)
        figures[figure_name] = figures.get(figure_name, 0) + figure(output, figure_name)
        explained = [line for line in output.splitlines() if line.startswith(prefix)]
        for line in explained[:SHOWN]:
            print(f"{label}: {line}")
        if len(explained) > SHOWN:
            print(f"{label}: {len(explained) - SHOWN} more lines in {name}.log")

    for figure_name, value in figures.items():
        print(f"{figure_name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, OSError) as error:
        sys.exit(f"logic.py: {error}")
