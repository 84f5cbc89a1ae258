import importlib.util
import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model_bench.py")
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)

STEP = 10e-3


def first_order(fc, length=3e-6, dt=0.5e-9):
    times = np.arange(0, length, dt)
    return times, STEP * (1 - np.exp(-2 * np.pi * fc * times))


def double_pole(pole, length=3e-6, dt=0.5e-9):
    """1/(1 + s/w)^2, whose -3 dB point is w sqrt(sqrt(2) - 1)."""
    times = np.arange(0, length, dt)
    wt = 2 * np.pi * pole * times
    return times, STEP * (1 - np.exp(-wt) * (1 + wt))


# CUTOFF FROM A STEP RESPONSE

@pytest.mark.parametrize("fc", [5e6, 10e6, 20e6])
def test_first_order_cutoff(fc):
    times, response = first_order(fc)
    assert model_bench.cutoff_from_step(times, response, STEP) == pytest.approx(fc, rel=2e-3)


def test_double_pole_cutoff():
    times, response = double_pole(15e6)
    want = 15e6 * math.sqrt(math.sqrt(2) - 1)
    assert model_bench.cutoff_from_step(times, response, STEP) == pytest.approx(want, rel=2e-3)


def test_inverted_output_gives_the_same_cutoff():
    times, response = first_order(10e6)
    assert model_bench.cutoff_from_step(times, -response, STEP) == pytest.approx(10e6, rel=2e-3)


def test_unsettled_response_fails():
    times, response = first_order(10e6, length=40e-9)
    with pytest.raises(RuntimeError, match="settled"):
        model_bench.cutoff_from_step(times, response, STEP)


def test_flat_response_fails():
    times = np.arange(0, 3e-6, 0.5e-9)
    with pytest.raises(RuntimeError, match="never moved"):
        model_bench.cutoff_from_step(times, np.zeros_like(times), STEP)


# STEP FILE

def test_read_step_file(tmp_path):
    path = tmp_path / "step.txt"
    rows = [f"{k * 0.5:.4f} {9.85e-3 * (1 - math.exp(-k / 20)):.9e} {9.86e-3 * (1 - math.exp(-k / 20)):.9e}"
            for k in range(1, 600)]
    path.write_text("# time_ns v_calibrated v_untrimmed\n0 0 0\n" + "\n".join(rows) + "\n")
    times, calibrated, untrimmed = model_bench.read_step(path)
    assert times[1] == pytest.approx(0.5e-9)
    assert calibrated[-1] == pytest.approx(9.85e-3, rel=1e-6)
    assert untrimmed[-1] == pytest.approx(9.86e-3, rel=1e-6)


def test_garbled_step_file_fails(tmp_path):
    path = tmp_path / "step.txt"
    path.write_text("# time_ns v_calibrated v_untrimmed\n0 0 0\n0.5 1.2e-3 x\n")
    with pytest.raises(RuntimeError, match="cannot read"):
        model_bench.read_step(path)


def test_missing_step_file_fails(tmp_path):
    with pytest.raises(RuntimeError, match="cannot read"):
        model_bench.read_step(tmp_path / "step.txt")


# BLOCK DECKS

def test_block_deck_takes_the_corner_models_and_cells():
    deck = model_bench.block_deck(ROOT / "review" / "bank_cap.sp", "/run/header.spice", "/run/cells.spice")
    lines = deck.splitlines()
    assert lines[0].startswith("lpf_capbank capacitance")
    assert '.include "/run/header.spice"' in lines
    assert not any(line.startswith(".lib") for line in lines)
    assert not any("build/cells" in line for line in lines)
    assert not any(line.replace(" ", "").startswith(".paramvdd=") for line in lines)
    assert any(line.startswith("XCODE31") for line in lines)
    assert ".param cnode={replica_c0} cfix={bank_fixed*cnode} freq=1e6 iac=1u" in lines


def test_block_deck_drops_the_named_instances():
    deck = model_bench.block_deck(ROOT / "review" / "bank_cap.sp", "/run/header.spice", "/run/cells.spice",
                                  drop=("xcode14", "i14"))
    names = [line.split()[0].lower() for line in deck.splitlines() if line.strip()]
    assert "xcode14" not in names and "i14" not in names
    assert "xcode0" in names and "xcode31" in names and "rb14" in names


# PARAMETERS FROM THE BLOCK FIGURES

SETTINGS = {"replica_c0": 4e-12, "replica_excess": 0.0, "replica_par": 0.156e-12, "replica_chop": 0.0,
            "replica_trim": -22.0,
            "bank_fixed": 0.70, "bank_lsb": 0.0213,
            "ax_share": 2.165e-12, "ay_share": 7.391e-12, "bx_share": 5.226e-12, "by_share": 3.062e-12,
            "nominal_code": 14.0}


def replica_bank(trim=-22.0, untrimmed=2.8 - 0.156 - 0.5 * 0.0852):
    """The replica bank deck's figures for a share of 4 pF and an LSB of 0.0213 of it."""
    return {"replica_share_pf": 4.0, "replica_step_pf": 0.0852, "untrimmed_fixed_pf": untrimmed,
            "trimmed_fixed_pf": untrimmed + 0.25 * trim * 0.0852}


def block_figures():
    return {
        "gm": {"gm": 128e-6, "excess_delay": 0.4e-9, "gm_imag": -3.2e-6, "a0": 140.0,
               "v_step": 47e-3, "v_ref": 148e-3},
        "nodes": {"ax_pf": 2.16, "ay_pf": 7.38, "bx_pf": 5.22, "by_pf": 3.06, "replica_pf": 3.95},
        "bank": {"c0_pf": 2.8, "c31_pf": 2.8 + 31 * 0.0852, "c0_want_pf": 2.8, "cnode_pf": 4.0},
        "replica_bank": replica_bank(),
        "replica": {"ramp": 0.156, "v_step": 47e-3},
        "replica_high": {"ramp": 0.132},
        "comparator": {"vos_mv": 0.002, "delay_ns": 0.5, "cin_window_ff": 1.2},
    }


def test_parameters_known_values():
    params = model_bench.parameters(block_figures(), SETTINGS)
    damping = 2 * 3.2e-6 / (2 * math.pi * 10e6)
    assert params["C_AX"] == pytest.approx(2.16e-12 + damping)
    assert params["C_AY"] == pytest.approx(7.38e-12)
    assert params["LSB"] == pytest.approx(0.0213)
    assert params["T_EXCESS"] == pytest.approx(0.4)
    assert params["TRIM"] == -22
    assert params["REPLICA_C0"] == pytest.approx(4e-12)

    # MIM alone at code 14, untrimmed: 0.70 C0 less par and half an LSB, then 14 LSBs
    assert params["C_REPLICA"] == pytest.approx(2.8e-12 - 0.156e-12 + 13.5 * 0.0852e-12)

    # the ramp follows 1/(C + C_LOSS) through both codes
    c14 = params["C_REPLICA"] - 5.5 * 0.0852e-12
    c22 = c14 + 8 * 0.0852e-12
    c_loss = params["C_LOSS"]
    assert (c22 + c_loss) / (c14 + c_loss) == pytest.approx(0.156 / 0.132)
    assert c_loss == pytest.approx(0.4052e-12, rel=1e-3)
    assert params["RAMP_GAIN"] == pytest.approx(0.156 * (c14 + c_loss) / 2 / (128e-6 * 50e-9 * 47e-3))
    assert params["TRIP"] == pytest.approx(2e-6)


def test_the_node_shares_and_nominal_code_pass_to_the_model():
    params = model_bench.parameters(block_figures(), SETTINGS)
    assert [params[name] for name in ("SHARE_AX", "SHARE_AY", "SHARE_BX", "SHARE_BY")] == \
        [2.165e-12, 7.391e-12, 5.226e-12, 3.062e-12]
    assert params["NOMINAL_CODE"] == 14 and isinstance(params["NOMINAL_CODE"], int)


def test_the_replica_runs_follow_the_nominal_code():
    assert model_bench.replica_codes(SETTINGS) == (14, 22)
    assert model_bench.replica_codes({**SETTINGS, "nominal_code": 12.0}) == (12, 20)


def test_another_nominal_code_moves_the_fixed_part_and_not_the_fit():
    figures = block_figures()
    params = model_bench.parameters(figures, SETTINGS)
    other = model_bench.parameters(figures, {**SETTINGS, "nominal_code": 12.0})
    assert other["C_REPLICA"] == pytest.approx(params["C_REPLICA"] - 2 * 0.0852e-12)
    assert other["C_LOSS"] == pytest.approx(params["C_LOSS"] + 2 * 0.0852e-12)


def test_the_bank_run_scales_the_fixed_part_and_sets_the_step():
    figures = block_figures()
    figures["bank"] = {"c0_pf": 1.1 * 2.1, "c31_pf": 1.1 * (2.1 + 31 * 0.0639), "c0_want_pf": 2.1, "cnode_pf": 3.0}
    params = model_bench.parameters(figures, SETTINGS)
    assert params["LSB"] == pytest.approx(1.1 * 0.0213)
    assert params["C_REPLICA"] == pytest.approx(1.1 * (2.8e-12 - 0.156e-12 - 0.5 * 0.0852e-12)
                                                + 14 * 1.1 * 0.0213 * 4e-12)


def test_the_share_and_fixed_part_are_the_replica_bank_decks():
    figures = block_figures()
    figures["replica_bank"] = {**replica_bank(untrimmed=2.5), "replica_share_pf": 3.848}
    params = model_bench.parameters(figures, SETTINGS)
    assert params["REPLICA_C0"] == pytest.approx(3.848e-12)
    assert params["C_REPLICA"] == pytest.approx(2.5e-12 + 14 * 0.0213 * 3.848e-12)


def test_the_trim_moves_the_bank_and_not_the_fit():
    figures = block_figures()
    params = model_bench.parameters(figures, SETTINGS)
    figures["replica_bank"] = replica_bank(trim=-18.0)
    other = model_bench.parameters(figures, {**SETTINGS, "replica_trim": -18.0})
    assert params["C_REPLICA"] == pytest.approx(other["C_REPLICA"])
    assert other["C_LOSS"] == pytest.approx(params["C_LOSS"] - 0.0852e-12)


def test_a_trim_that_is_not_in_quarter_lsb_steps_fails():
    figures = block_figures()
    figures["replica_bank"] = replica_bank(trim=-11.0)
    with pytest.raises(RuntimeError, match="replica_trim=-22 moves lpf_replica's fixed part by -2.75 LSB, not -5.5"):
        model_bench.parameters(figures, SETTINGS)


def test_more_capacitance_beside_the_mim_than_the_fit_allows_fails():
    figures = block_figures()
    figures["replica_bank"] = replica_bank(untrimmed=2.8 + 0.3 - 0.5 * 0.0852)
    with pytest.raises(RuntimeError, match="beside the replica's bank is -"):
        model_bench.parameters(figures, SETTINGS)


def test_zero_capacitance_beside_the_mim_fails():
    figures = block_figures()
    params = model_bench.parameters(figures, SETTINGS)
    figures["replica_bank"] = replica_bank(untrimmed=2.8 - 0.156 - 0.5 * 0.0852 + params["C_LOSS"] * 1e12)
    with pytest.raises(RuntimeError, match="beside the replica's bank"):
        model_bench.parameters(figures, SETTINGS)


def test_ramp_that_does_not_fall_with_the_code_fails():
    figures = block_figures()
    figures["replica_high"]["ramp"] = 0.157
    with pytest.raises(RuntimeError, match="does not fall from code 14 to 22"):
        model_bench.parameters(figures, SETTINGS)


def test_parameters_missing_figure_fails():
    figures = block_figures()
    del figures["bank"]["cnode_pf"]
    with pytest.raises(RuntimeError, match="bank run printed no cnode_pf"):
        model_bench.parameters(figures, SETTINGS)


def test_parameters_missing_replica_bank_figure_fails():
    figures = block_figures()
    del figures["replica_bank"]["untrimmed_fixed_pf"]
    with pytest.raises(RuntimeError, match="replica bank run printed no untrimmed_fixed_pf"):
        model_bench.parameters(figures, SETTINGS)


# REPLICA BANK DECK

def test_subckt_ports_leave_out_parameters():
    ports = model_bench.subckt_ports((CASES / "leaf_ports.spice").read_text())
    assert ports["lpf_capbank"] == ["VSS", "TOP", "B[4]", "B[3]", "B[2]", "B[1]", "B[0]"]
    assert len(ports["lpf_bias"]) == 16
    assert ports["sg13g2_or2_2"] == ["X", "A", "B", "VDD", "VSS"]


def test_replica_bank_deck_needs_a_bank():
    with pytest.raises(RuntimeError, match="no lpf_capbank"):
        model_bench.replica_bank_deck(".subckt lpf_gm VDD VSS INP INN OUTP OUTN VCM IB\n.ends\n")


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="no ngspice")
def test_replica_bank_deck_gives_lpf_replicas_own_sizes(tmp_path):
    text, _, _ = model_bench.simulate(model_bench.replica_bank_deck((CASES / "leaf_ports.spice").read_text()), tmp_path)
    found = model_bench.transistors.values(text)

    # lpf_replica's sizing, written out here as the known answer
    settings = model_bench.lpf_top_settings(names=model_bench.SETTINGS)
    share = settings["replica_c0"] / (1 + settings["replica_excess"])
    step = settings["bank_lsb"] * share
    untrimmed = settings["bank_fixed"] * share - settings["replica_par"] - 0.5 * settings["replica_chop"] - 0.5 * step
    assert found["replica_share_pf"] == pytest.approx(share * 1e12, rel=1e-9)
    assert found["replica_step_pf"] == pytest.approx(step * 1e12, rel=1e-9)
    assert found["untrimmed_fixed_pf"] == pytest.approx(untrimmed * 1e12, rel=1e-9)
    assert found["trimmed_fixed_pf"] == pytest.approx((untrimmed + 0.25 * settings["replica_trim"] * step) * 1e12,
                                                      rel=1e-9)


# EXCESS CUTOFF

# Gm, A0, delay and the four nodes with the damping cell's lag added back, as
# the fidelity run at tt read them, and the excess cutoff that it gave
FIDELITY_TT = {"GM": 128.098e-6, "A0": 138.453, "T_EXCESS": 0.353892,
               "C_AX": (2232.37 + 90.6653) * 1e-15, "C_AY": 7621.6e-15,
               "C_BX": (5388.73 + 90.6653) * 1e-15, "C_BY": 3157.07e-15}
EXCESS_SETTINGS = {"replica_excess": 0.0395, "bank_fixed": 0.695, "bank_lsb": 0.024, "nominal_code": 14.0}
QUARTER = 0.25 * 0.024 / (0.695 + 14 * 0.024)


def test_excess_cutoff_of_the_fidelity_run_at_tt():
    assert model_bench.excess_cutoff(FIDELITY_TT) * 100 == pytest.approx(3.94943, abs=0.002)


def test_no_delay_gives_no_excess_cutoff():
    assert model_bench.excess_cutoff({**FIDELITY_TT, "T_EXCESS": 0.0}) == pytest.approx(0.0, abs=1e-9)


def test_a_quarter_lsb_of_the_node_at_the_nominal_code():
    _, quarter = model_bench.excess_error(0.0395, EXCESS_SETTINGS)
    assert quarter == pytest.approx(QUARTER)
    assert quarter == pytest.approx(0.005820, abs=1e-6)


@pytest.mark.parametrize("left", [0.99 * QUARTER, -0.99 * QUARTER, 0.0])
def test_an_excess_within_a_quarter_lsb_passes(left):
    excess = (1 + 0.0395) * (1 + left) - 1
    assert model_bench.excess_error(excess, EXCESS_SETTINGS)[0] == pytest.approx(left)
    model_bench.check_excess(excess, EXCESS_SETTINGS)


@pytest.mark.parametrize("left", [1.01 * QUARTER, -1.01 * QUARTER])
def test_an_excess_beyond_a_quarter_lsb_fails(left):
    excess = (1 + 0.0395) * (1 + left) - 1
    with pytest.raises(RuntimeError, match=rf"gm run is {excess * 100:.3f}% and lpf_top's replica_excess is 3.950%"):
        model_bench.check_excess(excess, EXCESS_SETTINGS)


def test_a_nan_excess_fails():
    with pytest.raises(RuntimeError, match="more than a quarter LSB"):
        model_bench.check_excess(float("nan"), EXCESS_SETTINGS)


@pytest.mark.parametrize("change", [{"T_EXCESS": float("nan")}, {"GM": "128u"}, {"C_BY": None}])
def test_garbled_excess_inputs_fail(change):
    with pytest.raises(RuntimeError, match="no excess cutoff"):
        model_bench.excess_cutoff({**FIDELITY_TT, **change})


def test_missing_excess_input_fails():
    params = dict(FIDELITY_TT)
    del params["T_EXCESS"]
    with pytest.raises(RuntimeError, match="no excess cutoff without"):
        model_bench.excess_cutoff(params)


def test_missing_excess_delay_in_the_gm_run_fails():
    figures = block_figures()
    del figures["gm"]["excess_delay"]
    with pytest.raises(RuntimeError, match="gm run printed no excess_delay"):
        model_bench.parameters(figures, SETTINGS)


class Stop(Exception):
    pass


def bench_environment(monkeypatch, tmp_path, corner, excess):
    """The bench's main with its runs replaced: block figures as above and a chosen excess cutoff."""
    for name, value in {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "header.spice",
                        "SIGNOFF_NETLIST": str(CASES / "leaf_ports.spice"), "SIGNOFF_VDD": "1.2",
                        "SIGNOFF_CORNER": corner}.items():
        monkeypatch.setenv(name, value)
    figures = block_figures()
    monkeypatch.setattr(model_bench, "lpf_top_settings", lambda names: {**SETTINGS, **EXCESS_SETTINGS})
    monkeypatch.setattr(model_bench, "simulate",
                        lambda deck, folder: ("".join(f"{k} = {v}\n" for k, v in figures["replica_bank"].items()), 0, 0))
    monkeypatch.setattr(model_bench, "simulate_blocks", lambda *args: figures)
    monkeypatch.setattr(model_bench, "excess_cutoff", lambda params: excess)

    def compile_model(*args, **kwargs):
        raise Stop
    monkeypatch.setattr(model_bench, "compile_model", compile_model)


def test_the_bench_stops_at_tt_on_an_excess_beyond_a_quarter_lsb(monkeypatch, tmp_path, capsys):
    bench_environment(monkeypatch, tmp_path, "tt", 0.0395 + 0.007)
    with pytest.raises(RuntimeError, match="replica_excess"):
        model_bench.main(["--model-only"])
    printed = capsys.readouterr().out
    assert "excess_cutoff_pct = 4.65" in printed and "excess_diff_pct = 0.67" in printed


def test_the_bench_goes_on_at_tt_with_the_excess_inside(monkeypatch, tmp_path):
    bench_environment(monkeypatch, tmp_path, "tt", 0.0395 + 0.005)
    with pytest.raises(Stop):
        model_bench.main(["--model-only"])


def test_the_bench_checks_the_excess_only_at_tt(monkeypatch, tmp_path):
    bench_environment(monkeypatch, tmp_path, "ff_hot", 0.0395 + 0.007)
    with pytest.raises(Stop):
        model_bench.main(["--model-only"])


# LPF_TOP'S SETTINGS

@pytest.mark.parametrize("text, value", [
    ("4p", 4e-12), ("0.156p", 0.156e-12), ("-22", -22.0), ("+3", 3.0), ("1.5e-12", 1.5e-12),
    ("10meg", 10e6), ("10MEG", 10e6), ("2m", 2e-3), ("4pF", 4e-12), (".5u", 0.5e-6), ("7k", 7e3), ("3f", 3e-15),
])
def test_spice_numbers(text, value):
    assert model_bench.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["{4p}", "p4", "", "four", "4.2.1p", "--3"])
def test_garbled_spice_numbers_fail(text):
    with pytest.raises(ValueError):
        model_bench.spice_number(text)


def test_settings_are_read_by_name():
    settings = model_bench.lpf_top_settings(CASES / "lpf_top_trim.spice")
    assert settings == pytest.approx({"replica_c0": 3.5e-12, "replica_excess": 0.04, "replica_par": 0.2e-12,
                                     "replica_chop": 0.3e-12, "replica_trim": -7.0})


def test_settings_in_either_order(tmp_path):
    first = tmp_path / "first.spice"
    second = tmp_path / "second.spice"
    first.write_text(".param replica_c0=4p replica_par=0.156p replica_chop=0.38p replica_excess=0.04 replica_trim=-22\n")
    second.write_text(".param replica_trim = -22\n.param replica_par=0.156p replica_excess=0.04\n+ replica_c0=4p replica_chop=0.38p\n")
    assert model_bench.lpf_top_settings(first) == model_bench.lpf_top_settings(second)
    assert model_bench.lpf_top_settings(second)["replica_trim"] == -22


def test_the_project_lpf_top_gives_every_setting():
    settings = model_bench.lpf_top_settings()
    assert set(settings) == {"replica_c0", "replica_excess", "replica_par", "replica_chop", "replica_trim"}
    assert 1e-12 < settings["replica_c0"] < 10e-12
    settings = model_bench.lpf_top_settings(names=model_bench.SETTINGS)
    assert set(settings) == set(model_bench.SETTINGS)
    assert 0 <= settings["nominal_code"] <= 31
    assert all(1e-12 < settings[name] < 10e-12 for name in ("ax_share", "ay_share", "bx_share", "by_share"))


@pytest.mark.parametrize("text, message", [
    (".param ax_share=2.165p nominal_code=14.5\n", "nominal_code=14.5, which is not a code"),
    (".param ax_share=2.165p nominal_code=fourteen\n", "nominal_code=fourteen, which is not a number"),
    (".param ax_share=2.165p\n", "sets no nominal_code"),
])
def test_garbled_nominal_code_fails(tmp_path, text, message):
    path = tmp_path / "lpf_top.spice"
    path.write_text(text)
    with pytest.raises(RuntimeError, match=message):
        model_bench.lpf_top_settings(path, names=("ax_share", "nominal_code"))


def test_garbled_replica_excess_fails(tmp_path):
    path = tmp_path / "lpf_top.spice"
    path.write_text(".param replica_excess=4%\n")
    with pytest.raises(RuntimeError, match="replica_excess=4%, which is not a number"):
        model_bench.lpf_top_settings(path, names=("replica_excess",))


@pytest.mark.parametrize("text, message", [
    (".param replica_c0=4p replica_par=0.156p replica_chop=0.38p replica_excess=0.04\n", "sets no replica_trim"),
    ("* .param replica_trim=-22\n.param replica_c0=4p replica_par=0.156p replica_chop=0.38p replica_excess=0.04\n", "sets no replica_trim"),
    (".subckt x a\n.param replica_trim=-22\n.ends\n.param replica_c0=4p replica_par=0.156p replica_chop=0.38p replica_excess=0.04\n",
     "sets no replica_trim"),
    (".param replica_c0=4p replica_par=0.156p replica_chop=0.38p replica_excess=0.04 replica_trim=-22\n.param replica_trim=-18\n",
     "replica_trim 2 times"),
    (".param replica_c0=4p replica_par={0.1p+x} replica_chop=0.38p replica_excess=0.04 replica_trim=-22\n", "replica_par=\\{0.1p\\+x\\}, which is not a number"),
    (".param replica_c0=p4 replica_par=0.156p replica_chop=0.38p replica_excess=0.04 replica_trim=-22\n", "replica_c0=p4, which is not a number"),
])
def test_missing_doubled_or_garbled_settings_fail(tmp_path, text, message):
    path = tmp_path / "lpf_top.spice"
    path.write_text(text)
    with pytest.raises(RuntimeError, match=message):
        model_bench.lpf_top_settings(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(RuntimeError, match="cannot read"):
        model_bench.lpf_top_settings(tmp_path / "lpf_top.spice")


# THE MODEL'S OWN PARAMETERS

def test_model_refuses_to_compile_without_the_replica_settings(tmp_path):
    with pytest.raises(RuntimeError, match="iverilog failed"):
        model_bench.compile_model(tmp_path, {"TRIM": -22, "C_REPLICA": 3.79e-12})
    assert "REPLICA_C0" in (tmp_path / "iverilog.log").read_text()


def test_model_refuses_to_compile_without_the_shares_and_nominal_code(tmp_path):
    with pytest.raises(RuntimeError, match="iverilog failed"):
        model_bench.compile_model(tmp_path, {"TRIM": -22, "C_REPLICA": 3.79e-12, "REPLICA_C0": 3.848e-12})
    log = (tmp_path / "iverilog.log").read_text()
    assert all(name in log for name in ("SHARE_AX", "SHARE_AY", "SHARE_BX", "SHARE_BY", "NOMINAL_CODE"))
