#!/usr/bin/env python3
"""Phase margins of the common-mode loops whose gains benches/cmfb.sp writes to loop_gain.txt.

Run by signoff after the cmfb deck (post). Prints, for each loop, its DC gain
with its sign, its unity-gain crossing and its phase margin, and the worst
margin as pm_deg.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np


def read_loops(path):
    """Frequencies and {loop: complex gain} from a wrdata file with a header of NAME_re NAME_im pairs."""
    try:
        lines = Path(path).read_text().splitlines()
        header = lines[0].split()
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()], ndmin=2)
    except (OSError, IndexError, ValueError) as error:
        raise RuntimeError(f"cannot read the loop gains in {path}: {error}")
    names = header[1:]
    if len(names) < 2 or len(names) % 2 or data.shape[1] != len(header) or data.shape[0] < 10:
        raise RuntimeError(f"{path} does not hold a frequency column and pairs of real and imaginary columns")
    frequency = data[:, 0]
    if not np.all(np.diff(frequency) > 0):
        raise RuntimeError(f"the frequencies in {path} do not rise")
    loops = {}
    for index in range(0, len(names), 2):
        real, imaginary = names[index], names[index + 1]
        if not (real.endswith("_re") and imaginary == real[:-3] + "_im"):
            raise RuntimeError(f"{path} pairs {real} with {imaginary}")
        loops[real[:-3]] = data[:, 1 + index] + 1j * data[:, 2 + index]
    return frequency, loops


# DC FLOOR
# The loop must hold the output common mode well inside the 100 mV of
# saturation margin that the loads and tails keep at the hot crossings, against
# up to 100 mV by which the cells' own current imbalance would move it open
# loop, and a DC gain of 2 holds that to a third. A loop with a dead sense tail
# or bias is below 0.01, and the weakest working one is 3.7 (node x of section
# A at ss_hot_plow).
DC_FLOOR = 2.0


def margin(frequency, gain, floor=DC_FLOOR):
    """DC gain, unity-gain crossing (Hz, or None) and phase margin (deg) of a loop gain T, in which negative feedback is T > 0.

    The margin is 180 deg plus the phase of T where |T| falls through one. The
    phase is taken from 0 at DC for a loop of the right sign, and from -180 deg
    for a DC gain of the wrong sign (zero or below), which is positive feedback
    and can only give a margin of zero or below. A loop without a crossing, or
    with a DC gain under the floor, gets 0 deg, and a negative margin is kept
    as measured.
    """
    dc = gain[0].real
    start = 0.0 if dc > 0 else -math.pi
    phase = np.unwrap(np.angle(gain))
    phase -= 2 * math.pi * np.round((phase[0] - start) / (2 * math.pi))
    size = np.abs(gain)

    falling = np.nonzero((size[:-1] >= 1) & (size[1:] < 1))[0]
    if falling.size == 0:
        if size.max() >= 1:
            raise RuntimeError("the loop gain is still above one at the top of the sweep")
        return dc, None, 0.0

    # linear in frequency between the two points, as ngspice's meas
    k = falling[0]
    share = (size[k] - 1) / (size[k] - size[k + 1])
    crossing = frequency[k] + share * (frequency[k + 1] - frequency[k])
    measured = math.degrees(math.pi + phase[k] + share * (phase[k + 1] - phase[k]))
    if dc < floor:
        measured = min(measured, 0.0)
    return dc, crossing, measured


def main():
    frequency, loops = read_loops(Path(os.environ.get("SIGNOFF_DIR", ".")) / "loop_gain.txt")
    margins = {}
    for name, gain in loops.items():
        dc, crossing, margins[name] = margin(frequency, gain)
        print(f"t_dc_{name} = {dc:.6g}")
        if crossing is not None:
            print(f"fu_{name}_mhz = {crossing / 1e6:.6g}")
        print(f"pm_{name}_deg = {margins[name]:.6g}")
    print(f"pm_deg = {min(margins.values()):.6g}")


if __name__ == "__main__":
    try:
        main()
    except RuntimeError as error:
        sys.exit(f"loop_margin.py: {error}")
