#!/usr/bin/env python3
"""Each systematic difference between the replica and a filter node at one corner, beside the tracking that trim.py finds.

Run by signoff as a command bench (review/review.toml, bench fidelity).
"""

import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "review"))

import held_code as transistors  # noqa: E402
import model_bench  # noqa: E402
import trim  # noqa: E402

NODE = ROOT / "review" / "node_cap.sp"
CELL = ROOT / "review" / "cell_cap.sp"
GM = ROOT / "benches" / "model" / "gm.sp"
REPLICA = trim.REPLICA
LPF_TOP = ROOT / "spice" / "lpf_top.spice"

JOBS = 2                # ngspice runs at once
F_NODE = 10e6           # frequency of the node and cell runs
SHIFT = 0.4e-9          # the window's edges moved against CHOP
FIT_SKIP = 3e-9         # ramp samples left out after the window opens
FIT_END = 1e-9          # and before it closes
SUM_TOLERANCE = 0.002   # parts against the node run, of the node

NODES = ("ax", "ay", "bx", "by")
SECTIONS = ("xsecta", "xsectb")

# Cells on each node of the node run: outputs, inputs, and whether the
# damping cell (both) is one of them
NODE_CELLS = {
    "ax": (3, 2, True),
    "ay": (1, 2, False),
    "bx": (3, 2, True),
    "by": (1, 1, False),
    "replica": (1, 0, False),
}
COMPARATOR = ("xcmp", "iicmp", "xcmph", "iicmph")
CODE_SOURCES = tuple(f"vb{bit}" for bit in range(5))
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
REPLICA_NODE_NETS = {"gop", "gon", "outp", "outn"}


# NETLIST VARIANTS

def _logical_lines(text):
    """The netlist's lines, each with the continuation lines that follow it."""
    groups = []
    for line in text.splitlines():
        if line.startswith("+") and groups:
            groups[-1].append(line)
        else:
            groups.append([line])
    return groups


def edit_subckt(text, name, drop, add=()):
    """The netlist with the element lines of subcircuit name for which drop(words) holds taken out and add put in; the count taken out."""
    groups = _logical_lines(text)
    out, inside, found, dropped = [], False, False, 0
    for group in groups:
        words = " ".join(line.lstrip("+") for line in group).split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside, found = True, True
            out += group
            continue
        if inside and keyword == ".ends":
            out += list(add)
            inside = False
        elif inside and words and not keyword.startswith(("*", ".")) and drop([word.lower() for word in words]):
            dropped += 1
            continue
        out += group
    if not found:
        raise RuntimeError(f"the netlist has no subcircuit {name}")
    return "\n".join(out) + "\n", dropped


def strip_extracted_wiring(text):
    """lpf_gm without its extracted wiring capacitors."""
    edited, count = edit_subckt(text, "lpf_gm", lambda words: words[0].startswith("c"))
    if count == 0:
        raise RuntimeError("lpf_gm has no extracted capacitors; the bench runs on the extracted layout")
    return edited


def strip_wire_loads(text):
    """Every schematic cell without its cparasitic wire loads."""
    names = re.findall(r"(?im)^\.subckt\s+(\S+)", text)
    total = 0
    for name in names:
        text, count = edit_subckt(text, name.lower(), lambda words: len(words) > 3 and words[3] == "cparasitic")
        total += count
    if total == 0:
        raise RuntimeError("the netlist has no cparasitic wire loads")
    return text


def off_bits(code):
    if not 0 <= code <= 31 or int(code) != code:
        raise RuntimeError(f"code {code} is not a 5-bit code")
    return [bit for bit in range(5) if not (int(code) >> bit) & 1]


def strip_off_bits(text, code):
    """lpf_capbank without the MIM, switch and wire load of each bit that is off at code."""
    for bit in off_bits(code):
        plate = f"plate{bit}"
        text, count = edit_subckt(text, "lpf_capbank", lambda words, plate=plate: plate in words[1:])
        if count == 0:
            raise RuntimeError(f"lpf_capbank has no element on {plate}")
    return text


def strip_load_gates(text):
    """lpf_intsw without the gate loads on its bank nodes."""
    for name in ("xmlp", "xmln"):
        text, count = edit_subckt(text, "lpf_intsw", lambda words, name=name: words[0] == name)
        if count != 1:
            raise RuntimeError(f"lpf_intsw has {count} instances {name.upper()}")
    return text


def strip_node_switches(text, short):
    """lpf_intsw without the switches on the cell side and the bank nodes, each side shorted straight through when short is set."""
    def on_node(words):
        return (len(words) > 5 and words[5] in MOS_MODELS
                and (words[1] in REPLICA_NODE_NETS or words[3] in REPLICA_NODE_NETS))
    shorts = ("Rfidelityp GOP OUTP 1m", "Rfidelityn GON OUTN 1m") if short else ()
    text, count = edit_subckt(text, "lpf_intsw", on_node, shorts)
    if count == 0:
        raise RuntimeError("lpf_intsw has no switch on its cell side or bank nodes")
    return text


def empty_cells(text):
    """lpf_gm replaced by DC paths alone: 1 MOhm from each signal port to VCM and 10 kOhm from IB to VSS.

    A resistor adds only a real part to a node's admittance, so it leaves the
    capacitance reading alone. With 1 GOhm the load gates' leakage held the
    replica's bank at 0.57 V.
    """
    paths = ("Rfidelity1 INP VCM 1meg", "Rfidelity2 INN VCM 1meg", "Rfidelity3 OUTP VCM 1meg",
             "Rfidelity4 OUTN VCM 1meg", "Rfidelity5 IB VSS 10k")
    edited, count = edit_subckt(text, "lpf_gm", lambda words: True, paths)
    if count == 0:
        raise RuntimeError("lpf_gm has no elements")
    return edited


# BIQUAD EQUATIONS
# section_gain, filter_gain, cutoff and cutoff_terms are the model bench's.

def cutoff_weights(gm, a0, tau, caps, step=0.005):
    """-d ln fc / d ln C of each node, by central differences."""
    weights = []
    for index in range(4):
        up = list(caps)
        down = list(caps)
        up[index] *= 1 + step
        down[index] *= 1 - step
        weights.append(-math.log(model_bench.cutoff(gm, a0, tau, up) / model_bench.cutoff(gm, a0, tau, down))
                       / math.log((1 + step) / (1 - step)))
    return weights


def design_code(gm, shares, fixed, lsb, target=trim.TARGET_HZ):
    """The code, continuous, at which the design's node shares give the target cutoff with ideal cells."""
    def at(code):
        scale = fixed + code * lsb
        return model_bench.cutoff(gm, 0, 0, [share * scale for share in shares])
    low, high = -20.0, 80.0
    if not (at(low) > target > at(high)):
        raise RuntimeError(f"the design's nodes do not reach {target / 1e6:g} MHz between codes {low} and {high}")
    for _ in range(60):
        middle = (low + high) / 2
        if at(middle) > target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# RAMP ARITHMETIC

def read_ramp(path):
    """Times and the differential ramp from wrdata's columns of v(rampp) and v(rampn)."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise RuntimeError(f"cannot read the ramp {path}: {error}")
    if data.shape[0] < 20 or data.shape[1] != 4 or not np.allclose(data[:, 0], data[:, 2]):
        raise RuntimeError(f"the ramp {path} has {data.shape} values, not two columns of v(rampp) and v(rampn)")
    return data[:, 0], data[:, 1] - data[:, 3]


def droop(times, ramp, opened, length, skip=FIT_SKIP, end=FIT_END):
    """The ramp's fall from its straight line at the end of a window of length, as a fraction of the ramp, from a parabola through its samples."""
    inside = (times >= opened + skip) & (times <= opened + length - end)
    if inside.sum() < 10:
        raise RuntimeError(f"only {inside.sum()} ramp samples inside the window")
    curve, slope, _ = np.polyfit(times[inside] - opened, ramp[inside], 2)
    if not slope > 0:
        raise RuntimeError("the ramp does not rise in its window")
    return -curve * length / slope


def nodes_per_code(points, code):
    """The node size in codes, C(code) / dC, of a quantity falling as 1/(code + offset), from its values at two codes."""
    (low, at_low), (high, at_high) = sorted(points)
    if low == high or at_low <= 0 or at_high <= 0:
        raise RuntimeError(f"cannot take a slope from {points}")
    slope = (1 / at_high - 1 / at_low) / (high - low)
    if slope <= 0:
        raise RuntimeError(f"{points} do not fall with the code")
    return (1 / at_low + slope * (code - low)) / slope


def neighbours(points, code):
    """Two codes of points, code and the next one above or below it."""
    for other in (code + 1, code - 1):
        if code in points and other in points:
            return [(code, points[code]), (other, points[other])]
    raise RuntimeError(f"no run at code {code} and beside it among {sorted(points)}")


# CLOSURE

def ramp_terms(ramp, straight, ideal, droop_fraction, sag):
    """The chop's loss against the straight window, and what is left of the ramp against Gm V_STEP T / (C/2) after the chop, the droop and the ladder's sag."""
    if min(ramp, straight, ideal) <= 0:
        raise RuntimeError(f"ramps of {ramp}, {straight} and {ideal} V cannot be compared")
    chop_loss = 1 - ramp / straight
    rest = ramp / (ideal * (1 - chop_loss) * (1 - droop_fraction) * (1 + sag)) - 1
    return chop_loss, rest


def tracking_terms(*, code_r, code_f, n_r, n_f, replica_ideal, replica_factors, filter_ideal, filter_factors,
                   decision_design, ideal_design, trim_lsb, allowance_lsb=0.0):
    """Each term's share of the tracking (decision less ideal code) in LSB, and the decision and ideal code that they make.

    The decision is code_r - 0.5 + N_r (ramp / V_REF - 1) and the ideal code
    code_f + N_f (fc / 10 MHz - 1), with N the node's size in codes at each
    crossing, as trim.py interpolates. Each starts from the ideal cells on the
    measured nodes (replica_ideal, filter_ideal: ramp over V_REF and cutoff over
    10 MHz), and each factor in turn moves it by the difference it makes. The
    design's ideal cells on the design's nodes give decision_design and
    ideal_design, so the nodes' own terms are the measured nodes against them.
    """
    terms = {"trim_lsb": trim_lsb, "excess_allowance_lsb": allowance_lsb,
             "ladder_lsb": decision_design - ideal_design - trim_lsb - allowance_lsb}

    ratio = replica_ideal
    decision = code_r - 0.5 + n_r * (ratio - 1)
    terms["replica_node_lsb"] = decision - decision_design
    for name, factor in replica_factors.items():
        ratio *= factor
        moved = code_r - 0.5 + n_r * (ratio - 1)
        terms[f"{name}_lsb"] = moved - decision
        decision = moved

    ratio = filter_ideal
    ideal = code_f + n_f * (ratio - 1)
    terms["filter_nodes_lsb"] = -(ideal - ideal_design)
    for name, factor in filter_factors.items():
        ratio *= factor
        moved = code_f + n_f * (ratio - 1)
        terms[f"{name}_lsb"] = -(moved - ideal)
        ideal = moved
    return terms, decision, ideal


# SPICE SETTINGS

def drop_elements(text, names):
    """The deck without the top-level elements named in names, each with its continuation lines."""
    names = {name.lower() for name in names}
    kept, found, depth = [], set(), 0
    for group in _logical_lines(text):
        words = group[0].split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth = max(depth - 1, 0)
        elif depth == 0 and keyword in names:
            found.add(keyword)
            continue
        kept += group
    missing = names - found
    if missing:
        raise RuntimeError(f"the deck has no element {', '.join(sorted(missing))}")
    return "\n".join(kept) + "\n"


def trimmed_replicas(text):
    """The node deck with its replicas at lpf_top's trim, as the ramp runs have them, instead of untrimmed."""
    edited, count = re.subn(r"(?im)^(xreph?\s.*\blpf_replica\b.*\s)trim=\{untrimmed\}\s*$", r"\1trim={replica_trim}", text)
    if count != 2:
        raise RuntimeError(f"the node deck has {count} untrimmed replicas, not 2")
    return edited


def deck_params(path, names):
    """The numeric values of the named top-level .param settings of a deck."""
    values = {name.lower(): value for name, value in model_bench.top_params(Path(path).read_text())}
    try:
        return [model_bench.spice_number(values[name]) for name in names]
    except (KeyError, ValueError):
        raise RuntimeError(f"{Path(path).name} sets no numeric {', '.join(names)}")


def node_settings(path=LPF_TOP):
    """Node shares per side (ax, ay, bx, by, in farads) and the nominal code, from lpf_top's .param lines."""
    settings = model_bench.lpf_top_settings(path, names=model_bench.NODE_SETTINGS)
    return [settings[name] for name in ("ax_share", "ay_share", "bx_share", "by_share")], int(settings["nominal_code"])


# DECKS AND RUNS

def code_lines(code):
    return [f"vb{bit} b{bit} 0 {{vdd}}" if (code >> bit) & 1 else f"vb{bit} b{bit} 0 0" for bit in range(5)]


class Bench:
    def __init__(self, folder, header, netlist, nominal_code):
        self.folder, self.header, self.netlist = folder, header, Path(netlist)
        self.cells = self.netlist.read_text()
        self.nominal_code = nominal_code

    def variant(self, name, text):
        path = self.folder / f"cells_{name}.spice"
        path.write_text(text)
        return str(path)

    def run(self, name, deck, netlist=None, params="", drop=(), edit=None):
        # the deck's own elements are dropped before the replacements go in
        marker = "* FIDELITY SETTINGS"
        text = drop_elements(model_bench.block_deck(deck, self.header, netlist or str(self.netlist), marker), drop)
        text = text.replace(marker, params, 1)
        if edit:
            text = edit(text)
        return transistors.values(transistors.simulate((f"{name}.sp", text), self.folder))

    def nodes(self, name, code=None, netlist=None, comparator=False, extra="", drop=()):
        code = self.nominal_code if code is None else code
        params = "\n".join([".options rshunt=1e12", *code_lines(code), extra])
        found = self.run(f"nodes_{name}", NODE, netlist, params, CODE_SOURCES + (() if comparator else COMPARATOR) + tuple(drop),
                         edit=trimmed_replicas)
        return dict(zip(("ax", "ay", "bx", "by", "replica", "replica_shut"), model_bench.require(
            found, ("ax_pf", "ay_pf", "bx_pf", "by_pf", "replica_pf", "replica_bank_pf"), f"node run {name}")))


REPLICA_MEASURES = """
.meas tran stepp_straight avg v(vstepp) from={topen} to={topen+tclk/2}
.meas tran stepn_straight avg v(vstepn) from={topen} to={topen+tclk/2}
.meas tran stepp_crossed avg v(vstepp) from={topen+3*tclk/2} to={topen+2*tclk}
.meas tran stepn_crossed avg v(vstepn) from={topen+3*tclk/2} to={topen+2*tclk}
.meas tran v_step_window param='(stepp_straight-stepn_straight+stepp_crossed-stepn_crossed)/2'
"""

STRAIGHT = """
vinteg integ 0 pwl(0 0 {topen} 0 {topen+100p} {vdd} {topen+tclk} {vdd} {topen+tclk+100p} 0)
vchop chop 0 0
.meas tran stepp_window avg v(vstepp) from={topen} to={topen+tclk}
.meas tran stepn_window avg v(vstepn) from={topen} to={topen+tclk}
.meas tran v_step_window param='stepp_window-stepn_window'
.meas tran heldp find v(rampp) at={topen+2*tclk-2n}
.meas tran heldn find v(rampn) at={topen+2*tclk-2n}
.meas tran held param='heldp-heldn'
.control
set num_threads=1
run
wrdata straight_ramp.txt v(rampp) v(rampn)
quit
.endc
"""

SHIFTED = """
.param shift={shift}
vrsti rsti 0 pwl(0 {{vdd}} {{topen+shift}} {{vdd}} {{topen+shift+100p}} 0)
vinteg integ 0 pwl(0 0 {{topen+shift}} 0 {{topen+shift+100p}} {{vdd}} {{topen+shift+tclk/2}} {{vdd}} {{topen+shift+tclk/2+100p}} 0
+ {{topen+shift+3*tclk/2}} 0 {{topen+shift+3*tclk/2+100p}} {{vdd}} {{topen+shift+2*tclk}} {{vdd}} {{topen+shift+2*tclk+100p}} 0)
"""


def replica_search(bench):
    """trim.py's search of the held ramp, each run with the ladder's step averaged over the two charging halves."""
    runs = {}

    def ramp(code):
        runs[code] = bench.run(f"trim_replica_{code}", REPLICA, params=f".param code={code}\n{REPLICA_MEASURES}")
        model_bench.require(runs[code], ("ramp", "v_ref", "v_step", "v_step_window"), f"replica at code {code}")
        return runs[code]["ramp"]

    crossed, _ = trim.search(ramp, lambda points: runs[min(runs)]["v_ref"], trim.FIRST_CODES)
    return crossed, runs


def filter_search(bench):
    return trim.search(lambda code: trim.filter_run(bench.folder, bench.header, str(bench.netlist), code),
                       lambda points: trim.TARGET_HZ, trim.FIRST_CODES)


# MEASUREMENT

def node_parts(bench, pool):
    """Each non-MIM part of every node per side at the nominal code (pF), from node runs with pieces taken away and from one cell alone."""
    cells = bench.cells
    bare = bench.variant("bare", strip_extracted_wiring(cells))
    no_loads = strip_wire_loads(cells)
    mim_only = strip_node_switches(strip_load_gates(strip_off_bits(no_loads, bench.nominal_code)), short=False)
    runs = {
        "full": pool.submit(bench.nodes, "full"),
        "comparator": pool.submit(bench.nodes, "comparator", comparator=True),
        "no_wiring": pool.submit(bench.nodes, "no_wiring", netlist=bare),
        "no_wire_loads": pool.submit(bench.nodes, "no_wire_loads", netlist=bench.variant("no_wire_loads", no_loads)),
        "no_residue": pool.submit(bench.nodes, "no_residue", netlist=bench.variant(
            "no_residue", strip_off_bits(no_loads, bench.nominal_code))),
        "no_gates_load": pool.submit(bench.nodes, "no_gates_load", netlist=bench.variant(
            "no_gates", strip_load_gates(cells)), drop=("cloadp", "cloadn")),
        "no_switches": pool.submit(bench.nodes, "no_switches", netlist=bench.variant(
            "no_switches", strip_node_switches(cells, short=True))),
        "no_cells": pool.submit(bench.nodes, "no_cells", netlist=bench.variant("no_cells", empty_cells(cells))),
        "mim": pool.submit(bench.nodes, "mim", netlist=bench.variant("mim", empty_cells(mim_only)),
                           extra="rfidelityp rp vcm 1meg\nrfidelityn rn vcm 1meg", drop=("cloadp", "cloadn")),
        "cell_bare": pool.submit(bench.run, "cell_bare", CELL, bare),
        "cell_wired": pool.submit(bench.run, "cell_wired", CELL),
    }
    return {name: run.result() for name, run in runs.items()}


def parts_table(runs):
    """Per node: each part (pF), the sum of the parts and the node run's total."""
    bare, wired = runs["cell_bare"], runs["cell_wired"]
    out, inp, damping = (bare[name] * 1e-3 for name in ("out_ff", "in_ff", "damping_ff"))
    lag = damping - out - inp
    full, comparator = runs["full"], runs["comparator"]
    table = {}
    for node in NODES + ("replica",):
        outputs, inputs, damped = NODE_CELLS[node]
        total = comparator[node] if node == "replica" else full[node]
        parts = {
            "mim": runs["mim"][node],
            "cell_outputs": outputs * out,
            "cell_inputs": inputs * inp,
            "damping_lag": lag if damped else 0.0,
            "bank_residue": runs["no_wire_loads"][node] - runs["no_residue"][node],
            "extracted_wiring": full[node] - runs["no_wiring"][node],
            "wire_loads": full[node] - runs["no_wire_loads"][node],
            "replica_switches": full[node] - runs["no_switches"][node] if node == "replica" else 0.0,
            "comparator": comparator[node] - full[node] if node == "replica" else 0.0,
            "load_gates": full[node] - runs["no_gates_load"][node] if node == "replica" else 0.0,
            "output_load": full[node] - runs["no_gates_load"][node] if node == "by" else 0.0,
        }
        table[node] = {
            "parts": parts,
            "sum": sum(parts.values()),
            "total": total,
            "cells_removed": full[node] - runs["no_cells"][node],
            "cells_parts": parts["cell_outputs"] + parts["cell_inputs"] + parts["damping_lag"] + parts["extracted_wiring"],
        }
    table["replica"]["chop_half"] = (comparator["replica"] - comparator["replica_shut"]) / 2
    table["cell"] = {"out": out, "in": inp, "damping": damping, "lag": lag,
                     "out_wiring": (wired["out_ff"] - bare["out_ff"]) * 1e-3,
                     "in_wiring": (wired["in_ff"] - bare["in_ff"]) * 1e-3}
    return table


def non_mim_shares(table, weights):
    """Non-MIM share of the replica's node with half its cell side, and of the filter's nodes as the cutoff weighs them (damping lag left out)."""
    replica = table["replica"]
    chop_half = replica["chop_half"]
    replica_share = (replica["total"] - replica["parts"]["mim"] + chop_half) / (replica["total"] + chop_half)
    node_shares = []
    for node in NODES:
        row = table[node]
        size = row["total"] - row["parts"]["damping_lag"]
        node_shares.append((size - row["parts"]["mim"]) / size)
    filter_share = sum(w * p for w, p in zip(weights, node_shares)) / sum(weights)
    return replica_share, node_shares, filter_share


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    shares, nominal_code = node_settings()
    bench = Bench(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], nominal_code)
    settings = model_bench.lpf_top_settings(names=model_bench.REPLICA_SETTINGS + model_bench.BANK_SETTINGS)
    c0, trim_steps, excess = settings["replica_c0"], settings["replica_trim"], settings["replica_excess"]
    fixed, lsb = settings["bank_fixed"], settings["bank_lsb"]
    topen, t_clk = deck_params(REPLICA, ("topen", "tclk"))
    printed = {}

    with ThreadPoolExecutor(JOBS) as pool:
        # trim.py's two searches side by side, then the rest two at a time
        replica_future = pool.submit(replica_search, bench)
        filter_future = pool.submit(filter_search, bench)
        crossed, replica_runs = replica_future.result()
        ideal, cutoffs = filter_future.result()

        code_r, code_f = round(crossed), round(ideal)
        if code_r not in replica_runs:
            replica_runs[code_r] = bench.run(f"trim_replica_{code_r}", REPLICA,
                                             params=f".param code={code_r}\n{REPLICA_MEASURES}")
        if code_f not in cutoffs:
            cutoffs[code_f] = trim.filter_run(folder, bench.header, str(bench.netlist), code_f)

        gm_run = pool.submit(bench.run, "gm", GM)
        straight = pool.submit(bench.run, "replica_straight", REPLICA, params=f".param code={code_r}\n{STRAIGHT}",
                               drop=("vinteg", "vchop"))
        shifted = {sign: pool.submit(bench.run, f"replica_shift_{name}", REPLICA,
                                     params=f".param code={code_r}\n" + SHIFTED.format(shift=f"{sign * SHIFT:g}"),
                                     drop=("vrsti", "vinteg"))
                   for sign, name in ((1, "late"), (-1, "early"))}
        at_codes = {code: pool.submit(bench.nodes, f"code_{code}", code=code, comparator=True)
                    for code in sorted({code_r, code_f})}
        runs = node_parts(bench, pool)
        gm_figures = gm_run.result()
        straight_figures = straight.result()
        shifted_ramps = {sign: model_bench.require(run.result(), ("ramp",), "shifted replica")[0]
                         for sign, run in shifted.items()}
        nodes_at = {code: run.result() for code, run in at_codes.items()}

    gm, a0, tau, gm_imag = model_bench.require(gm_figures, ("gm", "a0", "excess_delay", "gm_imag"), "gm")
    damping_pf = 2 * abs(gm_imag) / (2 * math.pi * F_NODE) * 1e12

    # NODE PARTS AT THE NOMINAL CODE
    table = parts_table(runs)
    worst = 0.0
    for node in NODES + ("replica",):
        row = table[node]
        for part, value in row["parts"].items():
            if value:
                printed[f"{node}_{part}_ff"] = value * 1e3
                printed[f"{node}_{part}_pct"] = value / row["total"] * 100
        printed[f"{node}_total_ff"] = row["total"] * 1e3
        printed[f"{node}_parts_ff"] = row["sum"] * 1e3
        printed[f"{node}_parts_err_pct"] = (row["sum"] / row["total"] - 1) * 100
        printed[f"{node}_cells_removed_ff"] = row["cells_removed"] * 1e3
        printed[f"{node}_cells_parts_ff"] = row["cells_parts"] * 1e3
        worst = max(worst, abs(row["sum"] / row["total"] - 1))
    cell = table["cell"]
    printed.update(cell_out_ff=cell["out"] * 1e3, cell_in_ff=cell["in"] * 1e3, cell_damping_ff=cell["damping"] * 1e3,
                   cell_lag_ff=cell["lag"] * 1e3, cell_lag_from_gm_ff=-damping_pf * 1e3,
                   cell_out_wiring_ff=cell["out_wiring"] * 1e3, cell_in_wiring_ff=cell["in_wiring"] * 1e3)
    printed["replica_chop_half_ff"] = table["replica"]["chop_half"] * 1e3
    printed["replica_chop_half_pct"] = table["replica"]["chop_half"] / (table["replica"]["total"] + table["replica"]["chop_half"]) * 100

    # cutoff weights and the non-MIM shares that the calibration compares
    caps14 = [(table[node]["total"] + (damping_pf if node in ("ax", "bx") else 0)) * 1e-12 for node in NODES]
    weights = cutoff_weights(gm, a0, tau, caps14)
    for node, weight in zip(NODES, weights):
        printed[f"weight_{node}"] = weight
    replica_share, node_shares, filter_share = non_mim_shares(table, weights)
    for node, share in zip(NODES, node_shares):
        printed[f"{node}_non_mim_pct"] = share * 100
    printed["replica_non_mim_pct"] = replica_share * 100
    printed["filter_non_mim_pct"] = filter_share * 100

    # REPLICA AT ITS CROSSING CODE
    built = replica_runs[code_r]
    ramp, v_step, v_ref, v_step_window = (built[name] for name in ("ramp", "v_step", "v_ref", "v_step_window"))
    node_r = nodes_at[code_r]
    c_window = node_r["replica"] * 1e-12
    chop_half = (node_r["replica"] - node_r["replica_shut"]) / 2 * 1e-12
    ideal_ramp = 2 * gm * v_step * t_clk / c_window

    (straight_ramp, straight_step) = model_bench.require(straight_figures, ("held", "v_step_window"), "straight replica")
    times, straight_wave = read_ramp(folder / "straight_ramp.txt")
    replica_droop = droop(times, straight_wave, topen, t_clk)
    sag = straight_step / v_step - 1
    crossed_sag = v_step_window / v_step - 1
    chop_loss, rest = ramp_terms(ramp, straight_ramp, ideal_ramp, replica_droop, sag)
    chop_ladder = (1 + crossed_sag) / (1 + sag)
    shift_late, shift_early = (shifted_ramps[sign] / ramp - 1 for sign in (1, -1))

    # FILTER AT ITS IDEAL CODE
    node_f = nodes_at[code_f]
    caps_f = [node_f["ax"] * 1e-12 + damping_pf * 1e-12, node_f["ay"] * 1e-12,
              node_f["bx"] * 1e-12 + damping_pf * 1e-12, node_f["by"] * 1e-12]
    fc_ideal, a0_term, tau_term, both_term = model_bench.cutoff_terms(gm, a0, tau, caps_f)
    fc_equations = fc_ideal * (1 + a0_term) * (1 + tau_term) * (1 + both_term)
    fc_run = cutoffs[code_f]
    filter_rest = fc_run / fc_equations - 1
    per_ns = model_bench.cutoff(gm, 0, 1e-9, caps_f) / fc_ideal - 1

    # DESIGN
    # The replica's decision and the filter's 10 MHz code with the design's
    # node sizes and ideal cells, at the corner's Gm and ladder
    # The replica's share is C0 / (1 + excess), the allowance for the filter's
    # excess cutoff at tt, which is its own term.
    ratio = 2 * gm * t_clk * v_step / (v_ref * c0)
    decision_design = (ratio * (1 + excess) - fixed) / lsb - 0.25 * trim_steps
    allowance = ratio * excess / lsb
    ideal_design = design_code(gm, shares, fixed, lsb)

    # CLOSURE
    n_r = nodes_per_code(neighbours({code: run["ramp"] for code, run in replica_runs.items()}, code_r), code_r)
    n_f = nodes_per_code(neighbours(cutoffs, code_f), code_f)
    c_effective = c_window + chop_half
    terms, decision_terms, ideal_terms = tracking_terms(
        code_r=code_r, code_f=code_f, n_r=n_r, n_f=n_f,
        replica_ideal=2 * gm * t_clk * v_step / (v_ref * c_effective),
        replica_factors={"chop_ladder": chop_ladder, "chop": (1 - chop_loss) * c_effective / c_window / chop_ladder,
                         "droop": 1 - replica_droop, "sag": 1 + sag, "edges": 1 + rest},
        filter_ideal=fc_ideal / trim.TARGET_HZ,
        filter_factors={"a0": 1 + a0_term, "excess": 1 + tau_term, "a0_excess": 1 + both_term,
                        "filter_rest": 1 + filter_rest},
        decision_design=decision_design, ideal_design=ideal_design, trim_lsb=-0.25 * trim_steps,
        allowance_lsb=allowance)
    decision = crossed - 0.5
    tracking = decision - ideal

    printed.update(
        gm_us=gm * 1e6, a0=a0, t_excess_ns=tau * 1e9, v_step_mv=v_step * 1e3, v_ref_mv=v_ref * 1e3,
        ladder_ratio=v_ref / v_step,
        replica_code=code_r, filter_code=code_f,
        ramp_mv=ramp * 1e3, straight_ramp_mv=straight_ramp * 1e3, ideal_ramp_mv=ideal_ramp * 1e3,
        replica_window_pf=c_window * 1e12, replica_cell_side_pf=2 * chop_half * 1e12,
        chop_loss_pct=chop_loss * 100, chop_allowance_pct=chop_half / (c_window + chop_half) * 100,
        replica_droop_pct=replica_droop * 100, droop_from_a0_pct=ramp / (2 * a0 * v_step) * 100,
        step_sag_pct=sag * 100, step_sag_crossed_pct=crossed_sag * 100, chop_ladder_pct=(chop_ladder - 1) * 100,
        edges_pct=rest * 100,
        shift_ns=SHIFT * 1e9, ramp_shift_late_pct=shift_late * 100, ramp_shift_early_pct=shift_early * 100,
        ramp_per_ns_late_pct=shift_late / (SHIFT * 1e9) * 100,
        fc_run_mhz=fc_run / 1e6, fc_equations_mhz=fc_equations / 1e6, fc_ideal_cells_mhz=fc_ideal / 1e6,
        a0_cutoff_pct=a0_term * 100, a0_cutoff_times_a0=a0_term * a0,
        excess_cutoff_pct=tau_term * 100, excess_cutoff_per_ns_pct=per_ns * 100,
        a0_excess_cutoff_pct=both_term * 100, filter_rest_pct=filter_rest * 100,
        replica_nodes_codes=n_r, filter_nodes_codes=n_f,
        decision_design=decision_design, ideal_design=ideal_design,
        **terms,
        terms_lsb=sum(terms.values()),
        decision_from_terms=decision_terms, ideal_from_terms=ideal_terms,
        decision_code=decision, ideal_code=ideal, tracking_lsb=tracking,
        closure_lsb=tracking - sum(terms.values()),
        parts_worst_err_pct=worst * 100,
    )

    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    if worst > SUM_TOLERANCE:
        raise RuntimeError(f"the parts of a node differ from its node run by {worst * 100:.3g}%, "
                           f"more than {SUM_TOLERANCE * 100:g}%")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, KeyError) as error:
        sys.exit(f"fidelity.py: {error}")
