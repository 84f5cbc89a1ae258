#!/usr/bin/env python3
"""Characterise the blocks at the corner, calibrate the real-number model with what they give, and compare its cutoff with the transistors'.

Run by signoff as a command bench: `model_bench.py`. With --speed it also
times the two calibrations side by side, and with --model-only it leaves the
transistors out (bench model_cal). Either way it writes the model's parameters
to params.json and each block run's wall and CPU seconds to block_times.txt.
"""

import cmath
import json
import math
import os
import re
import subprocess
import sys
import time
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import held_code as transistors

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent

LPF_TOP = ROOT / "spice" / "lpf_top.spice"
MODEL_SOURCES = [ROOT / "model" / "lpf_top.sv", ROOT / "model" / "tb_model.sv", ROOT / "rtl" / "lpf_cal_ctrl.sv"]

# Longest first, so that the trip run starts at once and the short runs fill
# the other slots.
BLOCKS = {
    "comparator": ROOT / "review" / "comparator_trip.sp",
    "replica": BENCHES / "model" / "replica.sp",
    "replica_high": BENCHES / "model" / "replica.sp",
    "gm": BENCHES / "model" / "gm.sp",
    "nodes": ROOT / "review" / "node_cap.sp",
    "bank": ROOT / "review" / "bank_cap.sp",
}
JOBS = 3                # ngspice runs at once

T_CLK = 50e-9
F_NODE = 10e6           # frequency of the node and excess-phase runs
REPLICA_SPAN = 8        # second replica run, codes above the nominal code
INPUT_STEP = 10e-3      # the model testbench's differential input step
EXCESS_CORNER = "tt"    # where lpf_top's replica_excess was fitted

# The replica's share and fixed part are not rebuilt here. The replica bank
# deck evaluates them from lpf_replica as lpf_top instantiates it.
REPLICA_SETTINGS = ("replica_c0", "replica_excess", "replica_par", "replica_chop", "replica_trim")
BANK_SETTINGS = ("bank_fixed", "bank_lsb")
NODE_SETTINGS = ("ax_share", "ay_share", "bx_share", "by_share", "nominal_code")
SETTINGS = REPLICA_SETTINGS + BANK_SETTINGS + NODE_SETTINGS


# DECKS

def block_deck(path, header, netlist, params="", drop=()):
    """A block deck with its own models, cells and supply value replaced by the corner's, less the instances in drop."""
    lines = path.read_text().splitlines()
    body = []
    for line in lines[1:]:
        if re.match(r"\s*\.(lib|include)\b", line, re.I):
            continue
        if line.split()[:1] and line.split()[0].lower() in drop:
            continue
        if re.match(r"\s*\.param\b", line, re.I):
            line = re.sub(r"\s+vdd\s*=\s*\S+", "", line, flags=re.I)
            if re.fullmatch(r"\s*\.param\s*", line, re.I):
                continue
        body.append(line)
    return "\n".join([lines[0], transistors.common(header, netlist), params, *body, ""])


SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE number with an optional scale suffix (4p, 0.156p, 10meg, -22); letters after the suffix are ignored, as SPICE does."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*", text, re.I)
    if not match:
        raise ValueError(text)
    return float(match[1]) * SUFFIXES.get((match[2] or "").lower(), 1.0)


def logical_lines(text):
    """The netlist's lines without comments, each joined with its continuation lines."""
    lines = []
    for line in text.splitlines():
        line = re.split(r";|\s\$", line)[0].rstrip()
        if line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def top_params(text):
    """Every name = value of the .param lines outside any .subckt, in order, values as written."""
    found, depth = [], 0
    for line in logical_lines(text):
        words = line.split(None, 1) or [""]
        keyword = words[0].lower()
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth = max(depth - 1, 0)
        elif keyword == ".param" and depth == 0 and len(words) > 1:
            found += re.findall(r"([A-Za-z_]\w*)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s=]+)", words[1])
    return found


def subckt_ports(text):
    """{name: ports} of every .subckt of a netlist, lower case."""
    found = {}
    for line in logical_lines(text):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            ports = []
            for word in words[2:]:
                if "=" in word or word.lower() == "params:":
                    break
                ports.append(word)
            found[words[1].lower()] = ports
    return found


def lpf_top_settings(path=LPF_TOP, names=REPLICA_SETTINGS):
    """The named settings that lpf_top's .param lines give, as numbers; each must be set exactly once."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise RuntimeError(f"cannot read {path}: {error}")
    return settings_of(text, Path(path).name, names)


def settings_of(text, source, names):
    """The named settings of a netlist's top-level .param lines, as numbers; a missing, repeated or garbled one is an error."""
    assigned = top_params(text)
    counts = Counter(name.lower() for name, _ in assigned)
    values = {name.lower(): value for name, value in assigned}
    settings = {}
    for name in names:
        if counts[name] == 0:
            raise RuntimeError(f"{source} sets no {name} on a .param line")
        if counts[name] > 1:
            raise RuntimeError(f"{source} sets {name} {counts[name]} times")
        try:
            settings[name] = spice_number(values[name])
        except ValueError:
            raise RuntimeError(f"{source} sets {name}={values[name]}, which is not a number")
    if "nominal_code" in settings and not float(settings["nominal_code"]).is_integer():
        raise RuntimeError(f"{source} sets nominal_code={values['nominal_code']}, which is not a code")
    return settings


def replica_codes(settings):
    """Codes of the two replica block runs."""
    nominal = int(settings["nominal_code"])
    return nominal, nominal + REPLICA_SPAN


def replica_bank_deck(cells):
    """lpf_top on bare leaf cells, printing the replica's bank as lpf_replica sizes it, trimmed and untrimmed."""
    ports = subckt_ports(cells)
    if "lpf_capbank" not in ports:
        raise RuntimeError("the netlist has no lpf_capbank")
    top_ports = subckt_ports(LPF_TOP.read_text()).get("lpf_top")
    if not top_ports:
        raise RuntimeError(f"{LPF_TOP.name} has no lpf_top")

    # Every leaf is empty except the bank, whose capacitors carry the share,
    # fixed part and LSB that it is given.
    stubs = []
    for name, pins in ports.items():
        if name == "lpf_capbank":
            stubs += [f".subckt {name} {' '.join(pins)} cnode=1 cfix=1 lsb_share=1",
                      "cnode share 0 {cnode}", "cfix fixed 0 {cfix}", "cstep step 0 {lsb_share*cnode}"]
        else:
            stubs.append(f".subckt {name} {' '.join(pins)}")
        stubs.append(f".ends {name}")

    bank = "c.xtop.xreplica.xbp"
    levels = [f'.include "{ROOT / "spice" / name}"' for name in ("lpf_biquad.spice", "lpf_replica.spice", "lpf_top.spice")]
    return ("replica_bank.sp", "\n".join([
        "* replica bank as lpf_top builds it",
        *stubs, *levels,
        f"xtop {' '.join(f'n{index}' for index in range(len(top_ports)))} lpf_top",
        ".options rshunt=1e12",
        ".control",
        "set num_threads=1",
        "set numdgt=12",

        # batch mode wants an analysis; the operating point of the bare
        # capacitors is only that
        "op",
        f"let replica_share_pf = @{bank}.cnode[capacitance] * 1e12",
        f"let replica_step_pf = @{bank}.cstep[capacitance] * 1e12",
        f"let trimmed_fixed_pf = @{bank}.cfix[capacitance] * 1e12",
        "print replica_share_pf", "print replica_step_pf", "print trimmed_fixed_pf",
        "alterparam replica_trim=0",
        "reset",
        "op",
        f"let untrimmed_fixed_pf = @{bank}.cfix[capacitance] * 1e12",
        "print untrimmed_fixed_pf",
        ".endc",
        ".end", ""]))


def require(found, names, block):
    missing = [name for name in names if name not in found]
    if missing:
        raise RuntimeError(f"the {block} run printed no {', '.join(missing)}")
    return [found[name] for name in names]


# PARAMETERS

def parameters(figures, settings):
    """Model parameters from the block runs' figures and lpf_top's settings (SI units, delays in ns)."""
    gm, excess_delay, gm_imag, a0, v_step, v_ref = require(
        figures["gm"], ("gm", "excess_delay", "gm_imag", "a0", "v_step", "v_ref"), "gm")
    ax, ay, bx, by = require(figures["nodes"], ("ax_pf", "ay_pf", "bx_pf", "by_pf"), "nodes")
    c0, c31, c0_want, cnode = require(figures["bank"], ("c0_pf", "c31_pf", "c0_want_pf", "cnode_pf"), "bank")
    share, design_step, trimmed, untrimmed = (value * 1e-12 for value in require(
        figures["replica_bank"], ("replica_share_pf", "replica_step_pf", "trimmed_fixed_pf", "untrimmed_fixed_pf"),
        "replica bank"))
    ramp, ramp_step = require(figures["replica"], ("ramp", "v_step"), "replica")
    (ramp_high,) = require(figures["replica_high"], ("ramp",), "replica_high")
    vos_mv, delay_ns = require(figures["comparator"], ("vos_mv", "delay_ns"), "comparator")
    trim, nominal = settings["replica_trim"], int(settings["nominal_code"])
    codes = replica_codes(settings)

    # The node run drives each x node with its damping cell in place, and reads
    # that cell's lagging transconductance as a negative capacitance. The model
    # gives the cell its lag, so the capacitance is taken without it.
    damping_pf = 2 * abs(gm_imag) / (2 * math.pi * F_NODE) * 1e12

    # REPLICA BANK
    # MIM alone, untrimmed, at the nominal code. The fixed part is lpf_replica's
    # own, scaled as the bank run's fixed part came out at the corner. The
    # model adds the trim in quarter steps of its LSB, so lpf_replica must trim
    # the same way.
    if not math.isclose(trimmed - untrimmed, 0.25 * trim * design_step, rel_tol=1e-6, abs_tol=1e-9 * share):
        raise RuntimeError(f"replica_trim={trim:g} moves lpf_replica's fixed part by "
                           f"{(trimmed - untrimmed) / design_step:.4g} LSB, not {0.25 * trim:g}")
    lsb = (c31 - c0) / 31 / cnode
    fixed = untrimmed * c0 / c0_want
    c_replica = fixed + nominal * lsb * share

    # The held ramp at two codes gives what stands beside the MIM (C_LOSS)
    # and the gain left after it (RAMP_GAIN).
    c_low, c_high = (c_replica + (0.25 * trim + code - nominal) * lsb * share for code in codes)
    ratio = ramp / ramp_high
    if not ratio > 1:
        raise RuntimeError(f"the held ramp does not fall from code {codes[0]} to {codes[1]}")
    c_loss = (c_high - ratio * c_low) / (ratio - 1)
    if not c_loss > 0:
        raise RuntimeError(f"the fitted capacitance beside the replica's bank is {c_loss * 1e12:.4g} pF; "
                           "the held ramps do not fit the bank that lpf_top's settings build")
    ramp_gain = ramp * ((c_low + c_loss) / 2) / (gm * T_CLK * ramp_step)
    return {
        "GM": gm,
        "A0": a0,
        "T_EXCESS": excess_delay * 1e9,
        "C_AX": (ax + damping_pf) * 1e-12,
        "C_AY": ay * 1e-12,
        "C_BX": (bx + damping_pf) * 1e-12,
        "C_BY": by * 1e-12,
        "SHARE_AX": settings["ax_share"],
        "SHARE_AY": settings["ay_share"],
        "SHARE_BX": settings["bx_share"],
        "SHARE_BY": settings["by_share"],
        "NOMINAL_CODE": nominal,
        "REPLICA_C0": share,
        "C_REPLICA": c_replica,
        "LSB": lsb,
        "TRIM": trim,
        "V_STEP": v_step,
        "V_REF": v_ref,
        "RAMP_GAIN": ramp_gain,
        "C_LOSS": c_loss,
        "TRIP": vos_mv * 1e-3,
        "T_DECIDE": delay_ns,
    }


# BIQUAD EQUATIONS
# The filter's cutoff from the model's equations, as review/fidelity.py also
# takes it.

def section_gain(s, gm, a0, tau, cx, cy):
    """v_y / v_in of one section: input, feedback and damping cells on x, forward cell on y, each Gm e^(-s tau) with Gm/A0 at its output."""
    g = gm * cmath.exp(-s * tau)
    g_out = gm / a0 if a0 else 0.0
    return g * g / ((cx * s / 2 + g + 3 * g_out) * (cy * s / 2 + g_out) + g * g)


def filter_gain(frequency, gm, a0, tau, caps):
    s = 2j * math.pi * frequency
    ax, ay, bx, by = caps
    return abs(section_gain(s, gm, a0, tau, ax, ay) * section_gain(s, gm, a0, tau, bx, by))


def cutoff(gm, a0, tau, caps):
    """The -3 dB frequency against DC of the two sections (caps per side: ax, ay, bx, by)."""
    if gm <= 0 or min(caps) <= 0 or (a0 and a0 <= 1):
        raise RuntimeError(f"no cutoff for Gm {gm}, A0 {a0}, caps {caps}")
    target = filter_gain(0, gm, a0, tau, caps) / math.sqrt(2)
    grid = np.geomspace(1e5, 1e10, 500)
    below = next((f for f in grid if filter_gain(f, gm, a0, tau, caps) < target), None)
    if below is None or below == grid[0]:
        raise RuntimeError("the sections have no -3 dB point between 100 kHz and 10 GHz")
    low, high = grid[list(grid).index(below) - 1], below
    for _ in range(60):
        middle = math.sqrt(low * high)
        if filter_gain(middle, gm, a0, tau, caps) > target:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def cutoff_terms(gm, a0, tau, caps):
    """The ideal cells' cutoff and the fractions by which finite A0, the excess delay and both together move it."""
    ideal = cutoff(gm, 0, 0, caps)
    with_a0 = cutoff(gm, a0, 0, caps)
    with_tau = cutoff(gm, 0, tau, caps)
    both = cutoff(gm, a0, tau, caps)
    a0_term = with_a0 / ideal - 1
    tau_term = with_tau / ideal - 1
    return ideal, a0_term, tau_term, both / ideal / ((1 + a0_term) * (1 + tau_term)) - 1


# EXCESS CUTOFF

def excess_cutoff(params):
    """The fraction by which T_EXCESS raises the model's cutoff."""
    try:
        gm, a0, delay = params["GM"], params["A0"], params["T_EXCESS"] * 1e-9
        caps = [params[name] for name in ("C_AX", "C_AY", "C_BX", "C_BY")]
    except (KeyError, TypeError) as error:
        raise RuntimeError(f"no excess cutoff without the model's Gm, A0, T_EXCESS and node capacitances: {error}")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in (gm, a0, delay, *caps)):
        raise RuntimeError(f"no excess cutoff from Gm {gm}, A0 {a0}, T_EXCESS {delay}, nodes {caps}")
    _, _, excess, _ = cutoff_terms(gm, a0, delay, caps)
    return excess


def excess_error(excess, settings):
    """The cutoff error that replica_excess leaves, and a quarter LSB of a node at the nominal code, as fractions."""
    left = (1 + excess) / (1 + settings["replica_excess"]) - 1
    node = settings["bank_fixed"] + settings["nominal_code"] * settings["bank_lsb"]
    return left, 0.25 * settings["bank_lsb"] / node


def check_excess(excess, settings):
    left, quarter = excess_error(excess, settings)
    if not abs(left) <= quarter:
        raise RuntimeError(f"the filter's excess cutoff from the gm run is {excess * 100:.3f}% and lpf_top's "
                           f"replica_excess is {settings['replica_excess'] * 100:.3f}%; they leave {left * 100:+.3f}% "
                           f"of the cutoff, more than a quarter LSB ({quarter * 100:.3f}%)")


# MODEL

def compile_model(folder, params, name="model.vvp"):
    settings = [f"-Ptb_model.{key}={value:.10g}" if isinstance(value, float) else f"-Ptb_model.{key}={value}"
                for key, value in params.items()]
    done = subprocess.run(["iverilog", "-g2012", "-s", "tb_model", *settings, "-o", name, *map(str, MODEL_SOURCES)],
                          cwd=folder, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not (folder / name).exists():
        raise RuntimeError("iverilog failed on the model; see iverilog.log")
    return name


def run_model(folder, compiled, *plusargs):
    done = subprocess.run(["vvp", "-n", compiled, *plusargs], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    with open(folder / "vvp.log", "a") as file:
        file.write(log)
    if done.returncode != 0 or re.search(r"(?im)^\s*error\b", log):
        raise RuntimeError("the model's simulation failed; see vvp.log")
    return transistors.values(log)


def read_step(path):
    """Times (s) and the two differential outputs from the model's step file."""
    try:
        data = np.loadtxt(path, comments="#", ndmin=2)
    except (OSError, ValueError) as error:
        raise RuntimeError(f"cannot read the step response {path}: {error}")
    if data.shape[0] < 100 or data.shape[1] != 3:
        raise RuntimeError(f"the step response {path} has {data.shape} values, not three columns of samples")
    return data[:, 0] * 1e-9, data[:, 1], data[:, 2]


def gain(times, response, frequency):
    """|H| at a frequency from a step response: the transform of its increments."""
    return abs(np.sum(np.diff(response) * np.exp(-2j * np.pi * frequency * times[1:])))


def cutoff_from_step(times, response, step):
    """The -3 dB frequency (Hz) relative to DC of a low-pass, from its response to an input step."""
    final = response[-1]
    tail = response[int(0.9 * len(response)):]
    if not np.all(np.isfinite(response)) or abs(final) < 1e-3 * abs(step):
        raise RuntimeError("the step response is not finite or never moved")
    if np.ptp(tail) > 1e-4 * abs(final):
        raise RuntimeError("the step response has not settled by its end")
    target = abs(final) / math.sqrt(2)

    # first grid point below -3 dB, then bisection in log frequency
    grid = np.geomspace(1e4, 0.25 / np.median(np.diff(times)), 400)
    below = [f for f in grid if gain(times, response, f) < target]
    if not below or below[0] == grid[0]:
        raise RuntimeError("the step response has no -3 dB point within its band")
    high = below[0]
    low = grid[list(grid).index(high) - 1]
    for _ in range(40):
        middle = math.sqrt(low * high)
        if gain(times, response, middle) > target:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


# BENCH

def simulate(deck, folder):
    """Run one deck in folder; its output and its wall and CPU seconds."""
    path = folder / deck[0]
    path.write_text(deck[1])
    log = folder / (path.stem + ".log")
    started = time.perf_counter()
    with open(log, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    wall = time.perf_counter() - started
    text = log.read_text()
    if process.returncode != 0 or transistors.ERRORS.search(text):
        raise RuntimeError(f"ngspice failed on {path.name}; see {log.name}")
    return text, wall, usage.ru_utime + usage.ru_stime


def block_run(block, folder, header, netlist, codes):
    """The figures of one block run, with its wall and CPU seconds."""
    params = {
        "replica": f".param code={codes[0]}",
        "replica_high": f".param code={codes[1]}",
        "nodes": ".options rshunt=1e12",
    }.get(block, "")

    # The comparator's operating point in the node run did not converge at
    # sf_cold in 7 minutes, so the run leaves it out. The replica's held
    # ramps see it, and the fit takes its input capacitance into C_LOSS.
    drop = ("xcmp", "iicmp", "xcmph", "iicmph") if block == "nodes" else ()
    text, wall, cpu = simulate((f"block_{block}.sp", block_deck(BLOCKS[block], header, netlist, params, drop)), folder)
    return transistors.values(text), wall, cpu


def simulate_blocks(pool, folder, header, netlist, codes):
    """Every block run, side by side in the pool; their figures, and their times in block_times.txt."""
    runs = {block: pool.submit(block_run, block, folder, header, netlist, codes) for block in BLOCKS}
    try:
        results = {block: run.result() for block, run in runs.items()}
    except BaseException:
        for run in runs.values():
            run.cancel()
        raise
    lines = [f"{block} {wall:.1f} {cpu:.1f}" for block, (_, wall, cpu) in results.items()]
    (folder / "block_times.txt").write_text("# block wall_s cpu_s\n" + "\n".join(lines) + "\n")
    return {block: figures for block, (figures, _, _) in results.items()}


def calibrate_transistors(folder, header, netlist, vdd):
    controller = folder / "ctrl.vvp"
    controller.unlink(missing_ok=True)
    controller.symlink_to(ROOT / "build" / "rtl" / "lpf_cal_ctrl.vvp")
    started = time.perf_counter()
    calibrated = transistors.values(transistors.simulate(
        transistors.calibration_deck(header, netlist, "./ctrl.vvp"), folder))
    seconds = time.perf_counter() - started
    if "tdone" not in calibrated:
        raise RuntimeError("the transistors' calibration did not finish")
    code = transistors.code_of(calibrated, vdd)
    measured = transistors.values(transistors.simulate(transistors.held_deck(header, netlist, code, "ac"), folder))
    (fc_mhz,) = require(measured, ("fc_mhz",), "ac")
    return code, fc_mhz, seconds


def main(args):
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist, vdd = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"])
    settings = lpf_top_settings(names=SETTINGS)
    transistors_too = "--model-only" not in args
    checks_excess = os.environ.get("SIGNOFF_CORNER") == EXCESS_CORNER
    try:
        cells = Path(netlist).read_text()
    except OSError as error:
        raise RuntimeError(f"cannot read the netlist {netlist}: {error}")
    replica_bank = transistors.values(simulate(replica_bank_deck(cells), folder)[0])

    # One ngspice process per slot. With the transistors, their calibration
    # takes one slot from the start and the block runs share the others.
    jobs = int(os.environ.get("MODEL_BENCH_JOBS", JOBS))
    with ThreadPoolExecutor(jobs) as pool:
        if transistors_too:
            calibration = pool.submit(calibrate_transistors, folder, header, netlist, vdd)
        figures = simulate_blocks(pool, folder, header, netlist, replica_codes(settings))

        # the model with the blocks' parameters
        params = parameters({**figures, "replica_bank": replica_bank}, settings)

        # the allowance for the excess cutoff, fitted at tt
        excess = excess_cutoff(params)
        left, quarter = excess_error(excess, settings)
        excess_figures = {"excess_cutoff_pct": excess * 100}
        if checks_excess:
            excess_figures.update(excess_diff_pct=left * 100, excess_diff_lsb=0.25 * left / quarter)
            try:
                check_excess(excess, settings)
            except RuntimeError:
                for name, value in excess_figures.items():
                    print(f"{name} = {value:.6g}", flush=True)
                raise

        params["VSUPPLY"] = vdd
        (folder / "params.json").write_text(json.dumps(params, indent=1) + "\n")
        compiled = compile_model(folder, params)
        result = run_model(folder, compiled, "+step_file=step.txt")
        code, settled = require(result, ("code", "settled_us"), "model")
        times, calibrated, untrimmed = read_step(folder / "step.txt")
        fc = cutoff_from_step(times, calibrated, INPUT_STEP) / 1e6
        fc_untrimmed = cutoff_from_step(times, untrimmed, INPUT_STEP) / 1e6
        if transistors_too:
            tr_code, tr_fc, tr_seconds = calibration.result()

    printed = {
        "gm_us": params["GM"] * 1e6,
        "a0": params["A0"],
        "t_excess_ns": params["T_EXCESS"],
        "c_ax_pf": params["C_AX"] * 1e12,
        "c_ay_pf": params["C_AY"] * 1e12,
        "c_bx_pf": params["C_BX"] * 1e12,
        "c_by_pf": params["C_BY"] * 1e12,
        "c_replica_pf": params["C_REPLICA"] * 1e12,
        "replica_trim": params["TRIM"],
        "lsb_pct": params["LSB"] * 100,
        "v_step_mv": params["V_STEP"] * 1e3,
        "v_ref_mv": params["V_REF"] * 1e3,
        "ramp_gain": params["RAMP_GAIN"],
        "c_loss_pf": params["C_LOSS"] * 1e12,
        "trip_mv": params["TRIP"] * 1e3,
        **excess_figures,
        "code": code,
        "settled_us": settled,
        "fc_mhz": fc,
        "fc_untrimmed_mhz": fc_untrimmed,
    }

    # transistors, whole filter from reset
    if transistors_too:
        printed.update(tr_code=tr_code, tr_fc_mhz=tr_fc, fc_diff_pct=(fc / tr_fc - 1) * 100)

        # the model's calibration alone, one copy, timed as the transistors' was
        if "--speed" in args:
            alone = compile_model(folder, {**params, "UNTRIMMED": 0}, name="model_alone.vvp")
            started = time.perf_counter()
            run_model(folder, alone, "+calibrate_only")
            model_seconds = time.perf_counter() - started
            printed.update(model_cal_s=model_seconds, transistor_cal_s=tr_seconds,
                           speed_ratio=tr_seconds / model_seconds)

    for name, value in printed.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (RuntimeError, KeyError) as error:
        sys.exit(f"model_bench.py: {error}")
