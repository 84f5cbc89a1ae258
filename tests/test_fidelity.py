import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "review"))
spec = importlib.util.spec_from_file_location("fidelity", ROOT / "review" / "fidelity.py")
fidelity = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fidelity)

import model_bench  # noqa: E402

CELLS = (CASES / "fidelity_cells.spice").read_text()
GM = 125.7e-6
SHARES = [2.165e-12, 7.391e-12, 5.226e-12, 3.062e-12]


def element_names(text, subckt):
    names, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == subckt
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and not words[0].startswith(("*", ".", "+")):
            names.append(words[0].upper())
    return names


# NETLIST EDITS

def test_extracted_wiring_leaves_the_devices():
    edited = fidelity.strip_extracted_wiring(CELLS)
    assert element_names(edited, "lpf_gm") == ["X0", "X1"]
    assert "+ pre_layout=0" in edited
    assert element_names(edited, "lpf_capbank") == element_names(CELLS, "lpf_capbank")


def test_netlist_without_extracted_wiring_fails():
    with pytest.raises(RuntimeError, match="no extracted"):
        fidelity.strip_extracted_wiring(fidelity.strip_extracted_wiring(CELLS))


def test_wire_loads_go_from_every_cell():
    edited = fidelity.strip_wire_loads(CELLS)
    assert "cparasitic" not in edited
    assert "XC1" in element_names(edited, "lpf_capbank")
    assert "XM1" in element_names(edited, "lpf_intsw")


@pytest.mark.parametrize("code, gone", [(14, {0, 4}), (17, {1, 2, 3}), (0, {0, 1, 2, 3, 4}), (31, set())])
def test_off_bits_go_with_their_plates(code, gone):
    edited = fidelity.strip_off_bits(CELLS, code)
    for bit in range(5):
        assert (f"plate{bit}" in edited) == (bit not in gone)
    assert "XC1" in element_names(edited, "lpf_capbank")


@pytest.mark.parametrize("code", [32, -1, 14.5])
def test_code_outside_five_bits_fails(code):
    with pytest.raises(RuntimeError, match="5-bit"):
        fidelity.strip_off_bits(CELLS, code)


def test_bank_without_a_plate_fails():
    with pytest.raises(RuntimeError, match="plate4"):
        fidelity.strip_off_bits(CELLS.replace("plate4", "plateX"), 14)


def test_load_gates_go_and_nothing_else():
    edited = fidelity.strip_load_gates(CELLS)
    names = element_names(edited, "lpf_intsw")
    assert "XMLP" not in names and "XMLN" not in names
    assert len(names) == len(element_names(CELLS, "lpf_intsw")) - 2


def test_missing_load_gate_fails():
    with pytest.raises(RuntimeError, match="XMLN"):
        fidelity.strip_load_gates(CELLS.replace("XMLN", "XMLQ"))


def test_node_switches_go_and_the_gate_loads_stay():
    edited = fidelity.strip_node_switches(CELLS, short=False)
    names = element_names(edited, "lpf_intsw")
    assert {"XM61", "XM62", "XM65", "XM69", "XM75"}.isdisjoint(names)
    assert {"XM1", "XM53", "XMLP", "XMLN", "XC1"} <= set(names)
    assert "Rfidelityp" not in edited


def test_shorted_switches_join_each_side_straight():
    edited = fidelity.strip_node_switches(CELLS, short=True)
    assert "Rfidelityp GOP OUTP 1m" in edited and "Rfidelityn GON OUTN 1m" in edited
    assert edited.index("Rfidelityp") < edited.index(".ends\n", edited.index(".subckt lpf_intsw"))


def test_empty_cells_keep_only_dc_paths():
    edited = fidelity.empty_cells(CELLS)
    assert element_names(edited, "lpf_gm") == [f"RFIDELITY{index}" for index in range(1, 6)]
    assert "pre_layout" not in edited


def test_missing_subckt_fails():
    with pytest.raises(RuntimeError, match="no subcircuit lpf_gm"):
        fidelity.empty_cells(CELLS.replace("lpf_gm", "other_gm"))


# DECK EDITS

DECK = """* deck
vrsti rsti 0 pwl(0 1 1 0)
vinteg integ 0 pwl(0 0 1 1
+ 2 0)
.subckt inner a b
vinteg a b 0
.ends
vchop chop 0 0
"""


def test_dropped_element_takes_its_continuation():
    kept = fidelity.drop_elements(DECK, ("vinteg",))
    assert "+ 2 0)" not in kept
    assert "vrsti rsti 0 pwl(0 1 1 0)" in kept and "vchop chop 0 0" in kept
    assert "vinteg a b 0" in kept


def test_dropping_a_missing_element_fails():
    with pytest.raises(RuntimeError, match="vstrobe"):
        fidelity.drop_elements(DECK, ("vinteg", "vstrobe"))


def test_node_deck_replicas_take_the_trim():
    edited = fidelity.trimmed_replicas((ROOT / "review" / "node_cap.sp").read_text())
    replicas = [line for line in edited.splitlines() if line.startswith("xrep")]
    assert len(replicas) == 2 and all(line.endswith("trim={replica_trim}") for line in replicas)


def test_node_deck_without_untrimmed_replicas_fails():
    with pytest.raises(RuntimeError, match="1 untrimmed"):
        fidelity.trimmed_replicas("xrep a b lpf_replica c0=4p trim={untrimmed}\nxreph a b lpf_replica c0=4p trim=-1\n")


def test_node_settings_from_lpf_top():
    shares, code = fidelity.node_settings()
    assert shares == pytest.approx(SHARES)
    assert code == 14


def test_node_settings_without_a_share_fail(tmp_path):
    deck = tmp_path / "lpf_top.spice"
    deck.write_text(".param ax_share=2.165p ay_share=7.391p bx_share=5.226p nominal_code=14\n")
    with pytest.raises(RuntimeError, match="by_share"):
        fidelity.node_settings(deck)


def test_node_settings_with_a_fractional_code_fail(tmp_path):
    deck = tmp_path / "lpf_top.spice"
    deck.write_text(".param ax_share=2.165p ay_share=7.391p bx_share=5.226p by_share=3.062p nominal_code=14.5\n")
    with pytest.raises(RuntimeError, match="not a code"):
        fidelity.node_settings(deck)


def test_deck_params_of_the_replica_deck():
    assert fidelity.deck_params(ROOT / "benches" / "model" / "replica.sp", ("topen", "tclk")) == pytest.approx([0.3e-6, 50e-9])


def test_missing_deck_param_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.param topen=0.3u\n")
    with pytest.raises(RuntimeError, match="tclk"):
        fidelity.deck_params(deck, ("topen", "tclk"))


# BIQUAD EQUATIONS

def test_butterworth_cutoff_is_gm_over_pi_c():
    # both sections have sqrt(Cx Cy) = 4 pF and Butterworth Q, so fc = Gm / (pi 4 pF)
    assert model_bench.cutoff(GM, 0, 0, SHARES) == pytest.approx(GM / (math.pi * 4e-12), rel=1e-3)
    assert model_bench.cutoff(2 * GM, 0, 0, SHARES) == pytest.approx(2 * GM / (math.pi * 4e-12), rel=1e-3)


def test_finite_a0_lowers_the_cutoff_by_about_3_over_a0():
    _, a0_term, tau_term, both = model_bench.cutoff_terms(GM, 140, 0, SHARES)
    assert a0_term * 140 == pytest.approx(-3.06, rel=0.03)
    assert tau_term == 0 and both == pytest.approx(0, abs=1e-9)


def test_excess_delay_raises_the_cutoff_by_about_11_percent_per_ns():
    _, a0_term, tau_term, _ = model_bench.cutoff_terms(GM, 0, 0.35e-9, SHARES)
    assert a0_term == 0
    assert tau_term / 0.35 == pytest.approx(0.113, rel=0.03)
    assert model_bench.cutoff_terms(GM, 0, -0.35e-9, SHARES)[2] < 0


def test_cutoff_weights_sum_to_one_and_sit_on_the_y_nodes():
    # with ideal cells every capacitance scaled by k scales the cutoff by 1/k
    assert sum(fidelity.cutoff_weights(GM, 0, 0, SHARES)) == pytest.approx(1, abs=1e-4)
    weights = fidelity.cutoff_weights(GM, 140, 0.35e-9, SHARES)
    assert weights[1] == pytest.approx(0.5, abs=0.05) and weights[3] == pytest.approx(0.5, abs=0.05)
    assert abs(weights[0]) < 0.05 and abs(weights[2]) < 0.05


def test_cutoff_without_capacitance_fails():
    with pytest.raises(RuntimeError, match="no cutoff"):
        model_bench.cutoff(GM, 0, 0, [0, *SHARES[1:]])


def test_design_code_lands_where_the_cutoff_is_the_target():
    fixed, lsb = 0.695, 0.024
    scale = fixed + 14 * lsb
    gm = math.pi * 4e-12 * scale * 10e6
    assert fidelity.design_code(gm, SHARES, fixed, lsb) == pytest.approx(14, abs=0.02)
    assert fidelity.design_code(1.1 * gm, SHARES, fixed, lsb) > 15


# RAMP ARITHMETIC

def charging(rate, length=50e-9, opened=0.3e-6, offset=2e-3, step=1e-9):
    """A bank charged from 0.3 us through a conductance: (a/b)(1 - e^(-b t)), with a fixed step at the opening."""
    times = np.arange(0, opened + 2 * length, step)
    since = np.clip(times - opened, 0, length)
    ramp = np.where(times >= opened, offset + 3e6 / rate * (1 - np.exp(-rate * since)), 0)
    return times, ramp


@pytest.mark.parametrize("rate", [2e5, 6e5])
def test_droop_is_half_the_rate_times_the_window(rate):
    times, ramp = charging(rate)
    assert fidelity.droop(times, ramp, 0.3e-6, 50e-9) == pytest.approx(rate * 50e-9 / 2, rel=0.02)


def test_straight_ramp_has_no_droop():
    times = np.arange(0, 0.4e-6, 1e-9)
    ramp = np.clip(times - 0.3e-6, 0, 50e-9) * 3e6
    assert fidelity.droop(times, ramp, 0.3e-6, 50e-9) == pytest.approx(0, abs=1e-9)


def test_ramp_bending_up_gives_negative_droop():
    times, ramp = charging(-4e5)
    assert fidelity.droop(times, ramp, 0.3e-6, 50e-9) == pytest.approx(-0.01, rel=0.03)


def test_droop_outside_the_samples_fails():
    times, ramp = charging(4e5)
    with pytest.raises(RuntimeError, match="samples"):
        fidelity.droop(times, ramp, 2e-6, 50e-9)


def test_read_ramp(tmp_path):
    path = tmp_path / "ramp.txt"
    rows = [f"{k * 1e-9:.6e} {0.8 + k * 1e-4:.6e} {k * 1e-9:.6e} {0.8 - k * 1e-4:.6e}" for k in range(100)]
    path.write_text("\n".join(rows) + "\n")
    times, ramp = fidelity.read_ramp(path)
    assert times[-1] == pytest.approx(99e-9)
    assert ramp[-1] == pytest.approx(2 * 99e-4)


def test_garbled_ramp_fails(tmp_path):
    path = tmp_path / "ramp.txt"
    path.write_text("0 0.8 0 0.8\n1e-9 0.81 x 0.79\n")
    with pytest.raises(RuntimeError, match="cannot read"):
        fidelity.read_ramp(path)


def test_ramp_of_one_node_fails(tmp_path):
    path = tmp_path / "ramp.txt"
    path.write_text("\n".join(f"{k * 1e-9:.6e} 0.8" for k in range(100)) + "\n")
    with pytest.raises(RuntimeError, match="two columns"):
        fidelity.read_ramp(path)


@pytest.mark.parametrize("code", [14, 15])
def test_nodes_per_code_in_both_orders(code):
    offset = 29.0
    ramp = {k: 6.4 / (k + offset) for k in (14, 15)}
    assert fidelity.nodes_per_code(list(ramp.items()), code) == pytest.approx(code + offset)
    assert fidelity.nodes_per_code(list(reversed(ramp.items())), code) == pytest.approx(code + offset)


def test_nodes_per_code_of_a_rising_quantity_fails():
    with pytest.raises(RuntimeError, match="do not fall"):
        fidelity.nodes_per_code([(14, 1.0), (15, 1.1)], 14)


def test_neighbours_take_the_code_and_one_beside_it():
    assert fidelity.neighbours({10: 1, 14: 2, 15: 3}, 15) == [(15, 3), (14, 2)]
    assert fidelity.neighbours({10: 1, 14: 2, 15: 3}, 14) == [(14, 2), (15, 3)]
    with pytest.raises(RuntimeError, match="beside"):
        fidelity.neighbours({10: 1, 14: 2, 15: 3}, 10)


# NODE PARTS

def node_runs(mim=3.4, cell=0.2, damping=-0.1):
    """Node runs (pF) of a filter node x of 3 outputs and 2 inputs, with its parts known."""
    out, inp, wiring, loads, residue = 0.08, 0.18, 0.12, 0.006, 0.0065
    lag = damping
    full = mim + 3 * out + 2 * inp + lag + wiring + loads + residue

    def nodes(**changes):
        values = {node: full for node in fidelity.NODES}
        values.update(replica=full, replica_shut=full - cell)
        values.update(changes)
        return values

    return {
        "full": nodes(),
        "comparator": nodes(replica=full + 0.001, replica_shut=full - cell + 0.001),
        "no_wiring": nodes(**{node: full - wiring for node in fidelity.NODES}, replica=full - wiring),
        "no_wire_loads": nodes(**{node: full - loads for node in fidelity.NODES}, replica=full - loads),
        "no_residue": nodes(**{node: full - loads - residue for node in fidelity.NODES}, replica=full - loads - residue),
        "no_gates_load": nodes(by=full - 0.5, replica=full - 0.29),
        "no_switches": nodes(replica=full - 0.05),
        "no_cells": nodes(**{node: full - (3 * out + 2 * inp + lag + wiring) for node in fidelity.NODES}),
        "mim": nodes(**{node: mim for node in fidelity.NODES}, replica=mim),
        "cell_bare": {"out_ff": out * 1e3, "in_ff": inp * 1e3, "damping_ff": (out + inp + lag) * 1e3},
        "cell_wired": {"out_ff": out * 1e3, "in_ff": inp * 1e3, "damping_ff": (out + inp + lag) * 1e3},
    }, full


def test_parts_of_node_x_add_up_to_its_run():
    runs, full = node_runs()
    table = fidelity.parts_table(runs)
    row = table["ax"]
    assert row["parts"]["cell_outputs"] == pytest.approx(0.24)
    assert row["parts"]["cell_inputs"] == pytest.approx(0.36)
    assert row["parts"]["damping_lag"] == pytest.approx(-0.1)
    assert row["parts"]["bank_residue"] == pytest.approx(0.0065)
    assert row["parts"]["extracted_wiring"] == pytest.approx(0.12)
    assert row["parts"]["output_load"] == 0
    assert row["sum"] == pytest.approx(full)
    assert row["cells_removed"] == pytest.approx(row["cells_parts"])


def test_replica_parts_and_chop_half():
    runs, full = node_runs()
    table = fidelity.parts_table(runs)
    row = table["replica"]
    assert row["total"] == pytest.approx(full + 0.001)
    assert row["parts"]["comparator"] == pytest.approx(0.001)
    assert row["parts"]["load_gates"] == pytest.approx(0.29)
    assert row["parts"]["replica_switches"] == pytest.approx(0.05)
    assert row["parts"]["cell_inputs"] == 0
    assert row["chop_half"] == pytest.approx(0.1)
    assert table["by"]["parts"]["output_load"] == pytest.approx(0.5)


def test_non_mim_shares_weigh_the_filter_nodes():
    runs, full = node_runs()
    table = fidelity.parts_table(runs)
    replica, nodes, seen = fidelity.non_mim_shares(table, [0, 1, 0, 0])
    assert nodes[0] == pytest.approx((full + 0.1 - 3.4) / (full + 0.1))
    assert nodes[1] == pytest.approx((full - 3.4) / full)
    assert seen == pytest.approx(nodes[1])
    chop_half = 0.1
    assert replica == pytest.approx((full + 0.001 - 3.4 + chop_half) / (full + 0.001 + chop_half))
    _, _, both = fidelity.non_mim_shares(table, [0, 0.5, 0, 0.5])
    assert both == pytest.approx((nodes[1] + nodes[3]) / 2)


def test_missing_node_run_fails():
    runs, _ = node_runs()
    del runs["mim"]
    with pytest.raises(KeyError):
        fidelity.parts_table(runs)


# CLOSURE

def test_ramp_terms_take_each_loss_out():
    ideal = 0.152
    straight = ideal * (1 - 0.015) * (1 + 0.002) * (1 - 0.001)
    ramp = straight * (1 - 0.021)
    chop_loss, rest = fidelity.ramp_terms(ramp, straight, ideal, 0.015, -0.001)
    assert chop_loss == pytest.approx(0.021)
    assert rest == pytest.approx(0.002)


def test_ramp_terms_of_a_dead_ramp_fail():
    with pytest.raises(RuntimeError, match="cannot be compared"):
        fidelity.ramp_terms(0.15, 0.0, 0.15, 0.01, 0)


def design_case(replica=None, filters=None, **changes):
    """A replica and a filter whose ideal cells on the measured nodes decide at 14.3 and 14.05, as the design does."""
    figures = dict(code_r=15, code_f=14, n_r=44.0, n_f=42.0, replica_ideal=1 + (14.3 - 14.5) / 44,
                   replica_factors={"chop_ladder": 1.0, "chop": 1.0, "droop": 1.0, "sag": 1.0, "edges": 1.0},
                   filter_ideal=1 + 0.05 / 42, filter_factors={"a0": 1.0, "excess": 1.0, "a0_excess": 1.0, "filter_rest": 1.0},
                   decision_design=14.3, ideal_design=14.05, trim_lsb=0.25)
    figures["replica_factors"].update(replica or {})
    figures["filter_factors"].update(filters or {})
    figures.update(changes)
    return fidelity.tracking_terms(**figures)


def test_design_case_leaves_trim_and_ladder():
    terms, decision, ideal = design_case()
    assert (decision, ideal) == (pytest.approx(14.3), pytest.approx(14.05))
    assert terms["trim_lsb"] == 0.25 and terms["ladder_lsb"] == pytest.approx(0)
    assert all(value == pytest.approx(0, abs=1e-12) for name, value in terms.items() if name != "trim_lsb")


@pytest.mark.parametrize("replica, filters, name, want", [
    ({"droop": 0.99}, {}, "droop_lsb", -0.44),            # ramp low: the search decides lower
    ({"edges": 1.01}, {}, "edges_lsb", 0.44),
    ({"chop": 0.997}, {}, "chop_lsb", -0.132),
    ({}, {"a0": 0.98}, "a0_lsb", 0.84),                   # filter slow: its ideal code lower
    ({}, {"excess": 1.04}, "excess_lsb", -1.68),
    ({}, {"filter_rest": 0.99}, "filter_rest_lsb", 0.42),
])
def test_each_term_has_its_sign_and_size(replica, filters, name, want):
    assert design_case(replica, filters)[0][name] == pytest.approx(want, rel=0.01)


def test_nodes_against_the_design():
    terms, _, _ = design_case(replica_ideal=1 + (14.3 - 14.5) / 44 + 0.01, filter_ideal=1 + 0.05 / 42 - 0.01)
    assert terms["replica_node_lsb"] == pytest.approx(0.44)
    assert terms["filter_nodes_lsb"] == pytest.approx(0.42)


def test_terms_add_up_to_the_tracking():
    terms, decision, ideal = design_case({"chop_ladder": 0.997, "chop": 0.998, "droop": 0.985, "sag": 0.998, "edges": 1.003},
                                         {"a0": 0.979, "excess": 1.04, "a0_excess": 1.002, "filter_rest": 0.993},
                                         replica_ideal=1.03, filter_ideal=0.99)
    ratio_r = 1.03 * 0.997 * 0.998 * 0.985 * 0.998 * 1.003
    ratio_f = 0.99 * 0.979 * 1.04 * 1.002 * 0.993
    assert decision == pytest.approx(14.5 + 44 * (ratio_r - 1))
    assert ideal == pytest.approx(14 + 42 * (ratio_f - 1))
    assert sum(terms.values()) == pytest.approx(decision - ideal)
