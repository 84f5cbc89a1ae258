#!/usr/bin/env python3
"""Each mismatch sample's calibrated code and cutoff from a signoff sim of the ac bench, and their spread at each corner."""

import math
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LOW_MHZ, HIGH_MHZ, TARGET_MHZ = 9.5, 10.5, 10.0


def sample_figures(log_text):
    """(code, fc_mhz) that one sample's command log printed, or None where the run gave no cutoff."""
    found = {}
    for line in log_text.splitlines():
        match = re.fullmatch(rf"\s*(code|fc_mhz)\s*=\s*(\S+)\s*", line)
        if match:
            if not re.fullmatch(NUMBER, match[2]):
                raise ValueError(f"{match[1]} = {match[2]} is not a number")
            found[match[1]] = float(match[2])
    if "fc_mhz" not in found:
        return None
    if "code" not in found:
        raise ValueError("a cutoff was printed without its code")
    return int(found["code"]), found["fc_mhz"]


def spread(cutoffs):
    """Mean (MHz), sigma (% of the mean), the worst error against 10 MHz (%) and the count outside the limits."""
    if len(cutoffs) < 2:
        raise ValueError("a spread needs two samples or more")
    mean = sum(cutoffs) / len(cutoffs)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in cutoffs) / (len(cutoffs) - 1))
    worst = max(cutoffs, key=lambda value: abs(value - TARGET_MHZ))
    outside = sum(not LOW_MHZ <= value <= HIGH_MHZ for value in cutoffs)
    return mean, 100 * sigma / mean, 100 * (worst / TARGET_MHZ - 1), outside


def main(folder):
    logs = sorted(Path(folder).glob("spec/ac/*_sample_*/command.log"))
    if not logs:
        raise SystemExit(f"mismatch_summary.py: no sample logs under {folder}/spec/ac")
    corners = {}
    for log in logs:
        run = log.parent.name
        corner = run.split("_sample_")[0]
        corners.setdefault(corner, []).append((run, sample_figures(log.read_text())))
    for corner, runs in corners.items():
        for run, figures in sorted(runs, key=lambda item: [int(part) if part.isdigit() else part
                                                            for part in re.split(r"(\d+)", item[0])]):
            print(f"{run} " + ("no cutoff: the run failed" if figures is None else f"code {figures[0]} fc_mhz {figures[1]:.4f}"))
        cutoffs = [figures[1] for _, figures in runs if figures is not None]
        failed = sum(figures is None for _, figures in runs)
        mean, sigma, worst, outside = spread(cutoffs)
        codes = sorted({figures[0] for _, figures in runs if figures is not None})
        print(f"# {corner}: {len(cutoffs)} samples, codes {codes[0]} to {codes[-1]}, mean {mean:.4f} MHz, "
              f"sigma {sigma:.2f}%, worst {worst:+.2f}%, {outside} outside {LOW_MHZ} to {HIGH_MHZ} MHz, {failed} failed")


if __name__ == "__main__":
    try:
        main(*sys.argv[1:2])
    except (ValueError, TypeError) as error:
        sys.exit(f"mismatch_summary.py: {error}")
