#!/usr/bin/env python3
"""Records made with the real-number model from the parameters that the model_cal bench found at a corner.

    model_records.py mismatch PARAMS.json... [--draws N] [--jobs J]
    model_records.py spectrum PARAMS.json

Each prints its record on standard output.
"""

import argparse
import json
import math
import re
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import model_bench

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "doc" / "runs"

# MISMATCH SOURCES
# Each sigma is read from a recorded mismatch run at tt, as the figure's
# sigma over the middle of its range: (record, bench, figure, absolute).
SOURCES = {
    "SIGMA_FILTER": ("mismatch_sources.txt", "held_ac", "fc_mhz", False),
    "SIGMA_RAMP": ("mismatch_sources.txt", "replica", "ratio", False),
    "SIGMA_LADDER": ("mismatch_sources.txt", "replica", "ladder_ratio", False),
    "SIGMA_TRIP": ("comparator_mismatch.txt", "comparator", "vos_mv", True),
}


def recorded_sigma(text, bench, figure, absolute):
    """The sigma of a figure in a signoff mismatch summary line, relative to the middle of its range unless absolute."""
    line = re.search(rf"(?m)^{bench} tt mismatch: (.*)$", text)
    if not line:
        raise RuntimeError(f"the record has no mismatch line of {bench}")
    found = re.search(rf"(?:^|, ){figure}=([-+.\deE]+)\.\.([-+.\deE]+)\(sigma ([-+.\deE]+)\)", line[1])
    if not found:
        raise RuntimeError(f"the {bench} line has no range and sigma of {figure}")
    low, high, sigma = map(float, found.groups())
    if absolute:
        return sigma
    middle = (low + high) / 2
    if middle == 0:
        raise RuntimeError(f"{figure} has no middle to take a relative sigma from")
    return sigma / abs(middle)


def sigmas(runs=RUNS):
    found = {}
    for name, (record, bench, figure, absolute) in SOURCES.items():
        value = recorded_sigma((runs / record).read_text(), bench, figure, absolute)
        found[name] = value * 1e-3 if name == "SIGMA_TRIP" else value
    return found


def load_params(path):
    params = json.loads(Path(path).read_text())
    missing = {"GM", "A0", "T_EXCESS", "C_AX", "V_STEP", "V_REF", "RAMP_GAIN", "C_LOSS", "VSUPPLY",
               "SHARE_AX", "SHARE_AY", "SHARE_BX", "SHARE_BY", "NOMINAL_CODE",
               "REPLICA_C0", "C_REPLICA", "TRIM"} - set(params)
    if missing:
        raise RuntimeError(f"{path} has no {', '.join(sorted(missing))}")
    return params


def draw(params, seed):
    """Calibrated and untrimmed cutoff (MHz) and the code of one mismatch draw."""
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        compiled = model_bench.compile_model(folder, {**params, "SEED": seed})
        result = model_bench.run_model(folder, compiled, "+step_file=step.txt")
        code, = model_bench.require(result, ("code",), "model")
        times, calibrated, untrimmed = model_bench.read_step(folder / "step.txt")
        return (int(code),
                model_bench.cutoff_from_step(times, calibrated, model_bench.INPUT_STEP) / 1e6,
                model_bench.cutoff_from_step(times, untrimmed, model_bench.INPUT_STEP) / 1e6)


def nominal_code(corners):
    """The nominal code that every corner's parameters share."""
    codes = {int(params["NOMINAL_CODE"]) for params in corners}
    if len(codes) != 1:
        raise RuntimeError(f"the parameters hold nominal codes {sorted(codes)}")
    return codes.pop()


def mismatch(paths, draws, jobs):
    spread = sigmas()
    corners = [load_params(path) for path in paths]
    code = nominal_code(corners)
    print(f"# make model-mismatch: the real-number model, calibrated and at the nominal code {code} (untrimmed),")
    print(f"# {draws} fixed-seed mismatch draws at each corner, parameters from the model bench's block runs there")
    print("# (extracted lpf_gm, other blocks schematic); sigmas from the recorded runs at tt:")
    for name, value in spread.items():
        print(f"#   {name} = {value:.4g}")
    print("# corner seed code fc_calibrated_mhz fc_untrimmed_mhz")
    summary = []
    for path, loaded in zip(paths, corners):
        corner = Path(path).parent.name
        params = {**loaded, **spread}
        with ThreadPoolExecutor(jobs) as pool:
            rows = list(pool.map(lambda seed: draw(params, seed), range(1, draws + 1)))
        for seed, (code, calibrated, untrimmed) in enumerate(rows, 1):
            print(f"{corner} {seed} {code} {calibrated:.4f} {untrimmed:.4f}")
        calibrated = np.array([row[1] for row in rows])
        untrimmed = np.array([row[2] for row in rows])
        summary.append(f"# {corner}: calibrated mean {calibrated.mean():.3f} MHz, sigma {calibrated.std(ddof=1):.3f} MHz, "
                       f"{calibrated.min():.3f} to {calibrated.max():.3f}; untrimmed mean {untrimmed.mean():.3f} MHz, "
                       f"sigma {untrimmed.std(ddof=1):.3f} MHz, {untrimmed.min():.3f} to {untrimmed.max():.3f}")
    print("\n".join(summary))


def spectrum(path):
    params = {**load_params(path), "DT": 0.1, "STEP_NS": 10000.0}
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        compiled = model_bench.compile_model(folder, params)
        result = model_bench.run_model(folder, compiled, "+step_file=step.txt")
        times, calibrated, untrimmed = model_bench.read_step(folder / "step.txt")
    print("# make model-spectrum: the real-number model's differential response at tt, from its step response")
    print(f"# (model bench parameters, extracted lpf_gm, other blocks schematic); calibrated code {int(result['code'])},")
    print(f"# untrimmed at code {int(result['untrimmed_code'])}; fixed step 0.1 ns")
    print("# frequency_hz gain_calibrated_db gain_untrimmed_db")
    for frequency in np.geomspace(1e4, 2.5e8, 300):
        gains = [20 * math.log10(model_bench.gain(times, response, frequency) / model_bench.INPUT_STEP)
                 for response in (calibrated, untrimmed)]
        print(f"{frequency:.6g} {gains[0]:.4f} {gains[1]:.4f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record", choices=("mismatch", "spectrum"))
    parser.add_argument("params", nargs="+")
    parser.add_argument("--draws", type=int, default=1000)
    parser.add_argument("--jobs", type=int, default=6)
    args = parser.parse_args()
    if args.record == "mismatch":
        mismatch(args.params, args.draws, args.jobs)
    else:
        spectrum(args.params[0])


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, KeyError, OSError) as error:
        sys.exit(f"model_records.py: {error}")
