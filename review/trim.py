#!/usr/bin/env python3
"""Where the replica's search decides against the filter's own ideal code, at one corner.

Run by signoff as a command bench (review/review.toml, bench trim).
"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import held_code as transistors  # noqa: E402
import model_bench  # noqa: E402

REPLICA = ROOT / "benches" / "model" / "replica.sp"
FIRST_CODES = (10, 22)
TARGET_HZ = 10e6
TOP_SETTINGS = ("replica_excess", "bank_fixed", "bank_lsb", "nominal_code")


def crossing(points, level):
    """The code at which a quantity proportional to 1/(code + offset) reaches level, from two (code, value) points."""
    (low, at_low), (high, at_high) = sorted(points)
    if low == high or at_low <= 0 or at_high <= 0 or level <= 0:
        raise RuntimeError(f"cannot interpolate between {points}")
    slope = (1 / at_high - 1 / at_low) / (high - low)
    if slope <= 0:
        raise RuntimeError(f"{points} do not fall with the code")
    return low + (1 / level - 1 / at_low) / slope


def bracket(estimate):
    """The two codes on either side of an estimate, within 0 to 31."""
    low = min(max(int(estimate // 1), 0), 30)
    return low, low + 1


def top_settings(path=model_bench.LPF_TOP):
    """replica_excess, bank_fixed, bank_lsb and nominal_code from lpf_top's .param lines."""
    settings = model_bench.lpf_top_settings(path, TOP_SETTINGS)
    if settings["bank_lsb"] <= 0 or settings["replica_excess"] <= -1:
        raise RuntimeError(f"{Path(path).name} sets bank_lsb={settings['bank_lsb']:g} "
                           f"and replica_excess={settings['replica_excess']:g}, which size no replica")
    return settings


def excess_trim_steps(excess, fixed, lsb, code):
    """The trim, in quarter-LSB steps, that shrinks a replica on a share of c0 as much as excess does at the code."""
    # With par and chop added back, lpf_replica's node is share*(fixed +
    # lsb*(code - 0.5 + trim/4)). A node on c0 at trim t equals one on
    # c0/(1+excess) at trim 0 when t = -4*excess/(1+excess)*(fixed + lsb*(code - 0.5))/lsb.
    return -4 * excess / (1 + excess) * (fixed + lsb * (code - 0.5)) / lsb


def replica_run(folder, header, netlist, code):
    deck = (f"trim_replica_{code}.sp", model_bench.block_deck(REPLICA, header, netlist, f".param code={code}"))
    found = transistors.values(transistors.simulate(deck, folder))
    return model_bench.require(found, ("ramp", "v_ref"), f"replica at code {code}")


def filter_run(folder, header, netlist, code):
    name, text = transistors.held_deck(header, netlist, code, "ac")
    found = transistors.values(transistors.simulate((f"trim_filter_{code}.sp", text), folder))
    (fc_mhz,) = model_bench.require(found, ("fc_mhz",), f"filter at code {code}")
    return fc_mhz * 1e6


def search(run, level, codes):
    """Two runs at the first codes, then two at the codes on either side of the first estimate."""
    points = {code: run(code) for code in codes}
    first = crossing([(code, points[code]) for code in codes], level(points))
    refined = bracket(first)
    for code in refined:
        if code not in points:
            points[code] = run(code)
    return crossing([(code, points[code]) for code in refined], level(points)), points


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    settings = top_settings()

    replica = {}

    def ramp(code):
        replica[code] = replica_run(folder, header, netlist, code)
        return replica[code][0]

    # The search keeps a bit while the held ramp passes V_REF, so it ends on
    # the code below this crossing. The replica's fixed part sits half an LSB
    # below the filter's, so the crossing less half an LSB is the filter code
    # at which the search decides.
    crossed, _ = search(ramp, lambda points: replica[min(replica)][1], FIRST_CODES)
    ideal, cutoffs = search(lambda code: filter_run(folder, header, netlist, code), lambda points: TARGET_HZ, FIRST_CODES)
    decision = crossed - 0.5

    for code in sorted(replica):
        print(f"ramp_mv_{code} = {replica[code][0] * 1e3:.6g}")
    for code in sorted(cutoffs):
        print(f"fc_mhz_{code} = {cutoffs[code] / 1e6:.6g}")
    print(f"v_ref_mv = {replica[min(replica)][1] * 1e3:.6g}")
    print(f"decision_code = {decision:.4f}")
    print(f"ideal_code = {ideal:.4f}")
    print(f"tracking_lsb = {decision - ideal:.4f}")
    print(f"replica_excess = {settings['replica_excess']:.6g}")
    steps = excess_trim_steps(settings["replica_excess"], settings["bank_fixed"], settings["bank_lsb"], settings["nominal_code"])
    print(f"excess_trim_steps = {steps:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, KeyError) as error:
        sys.exit(f"trim.py: {error}")
