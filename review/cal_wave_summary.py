#!/usr/bin/env python3
"""Each trial's overdrive and decision, the wrong decisions and the code, from the cal_wave runs' logs at the given corners."""

import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
TRIALS = 5


def figures(log_text):
    """{name: value} of the 'name = number' lines; a garbled number is an error."""
    found = {}
    for line in log_text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            if not re.fullmatch(NUMBER, match[2]):
                raise ValueError(f"{match[1]} = {match[2]} is not a number")
            found[match[1]] = float(match[2])
    return found


def summary(corner, found):
    """The record's lines for one corner; a missing figure is an error."""
    def get(name):
        if name not in found:
            raise ValueError(f"{corner}: no {name} in run.log")
        return found[name]

    lines = [f"{corner} trial {trial}: overdrive_mv {get(f'overdrive{trial}_mv'):.4f} decision {get(f'decision{trial}'):.0f}"
             for trial in range(1, TRIALS + 1)]
    lines.append(f"{corner}: wrong_trials {get('wrong_trials'):.0f} code {get('code'):.0f}")
    return lines


def main(folder, corners):
    print("# each trial's overdrive (mV) and decision (1 high), then the wrong decisions and the code, from each run.log")
    failed = False
    for corner in corners:
        log = Path(folder) / "spec" / "cal_wave" / corner / "run.log"
        try:
            print("\n".join(summary(corner, figures(log.read_text()))))
        except (OSError, ValueError) as error:
            print(f"{corner}: {error}")
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit("usage: cal_wave_summary.py FOLDER CORNER...")
    sys.exit(main(sys.argv[1], sys.argv[2:]))
