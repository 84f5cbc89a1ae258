#!/usr/bin/env python3
"""Writes the datasheet's data files in doc/runs/ from the runs that `make datasheet-runs` leaves in build/signoff/."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "signoff"
RUNS = ROOT / "doc" / "runs"

CORNERS = ("tt", "ss_cold", "ff_hot")
CODES = range(32)
NETLIST = "schematic, with lpf_gm extracted"
MAX_ROWS = 400
FIGURE_LINE = re.compile(r"^(\w+) ([^:]+): (.+)$")
FIGURE = re.compile(r"(\w+)=([-+0-9.eE]+|nan|inf)(?:,|$)")


class RunFailed(Exception):
    pass


# SIGNOFF CONSOLE LOGS

def console(name):
    """The command and the lines that signoff printed, from the log that the Makefile wrote."""
    log = BUILD / f"datasheet_{name}.log"
    if not log.exists():
        raise SystemExit(f"{log} is missing: run make datasheet-runs")
    lines = log.read_text().splitlines()
    if not lines or not lines[0].startswith("# signoff sim "):
        raise SystemExit(f"{log} does not begin with its command")
    status = re.fullmatch(r"# exit status (\d+)", lines[-1]) if len(lines) > 1 else None
    return lines[0][2:], lines[1:-1] if status else lines[1:], int(status[1]) if status else None


def figures(lines, bench):
    """{where: {name: value}} from signoff's lines 'BENCH WHERE: name=value, ...'."""
    found = {}
    for line in lines:
        match = FIGURE_LINE.match(line.strip())
        if match and match[1] == bench:
            found[match[2].strip()] = {name: float(value) for name, value in FIGURE.findall(match[3])}
    return found


def need(found, where, name):
    try:
        value = found[where][name]
    except KeyError:
        raise RunFailed(f"signoff printed no {name} at {where}") from None
    if not math.isfinite(value):
        raise RunFailed(f"{name} at {where} is {value}")
    return value


# WAVEFORM FILES

def table(path, columns):
    """The rows of a wrdata file as an array of the given number of columns, every value finite."""
    if not path.exists():
        raise RunFailed(f"{path.relative_to(ROOT)} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            values = [float(word) for word in words]
        except ValueError:
            if number == 1:
                continue  # wr_vecnames header
            raise RunFailed(f"{path.relative_to(ROOT)} line {number} is not numbers") from None
        if len(values) != columns or not all(map(math.isfinite, values)):
            raise RunFailed(f"{path.relative_to(ROOT)} line {number} has not {columns} finite values")
        rows.append(values)
    if len(rows) < 2:
        raise RunFailed(f"{path.relative_to(ROOT)} holds no data")
    return np.array(rows)


def simplify(time, columns, tolerances):
    """Indices of the points that a piecewise-linear copy keeps, every column within its tolerance."""
    keep = {0, len(time) - 1}
    stack = [(0, len(time) - 1)]
    while stack:
        first, last = stack.pop()
        if last - first < 2:
            continue
        inner = slice(first + 1, last)
        fraction = (time[inner] - time[first]) / (time[last] - time[first])
        error = np.zeros(last - first - 1)
        for column, tolerance in zip(columns, tolerances):
            line = column[first] + fraction * (column[last] - column[first])
            error = np.maximum(error, np.abs(column[inner] - line) / tolerance)
        worst = int(np.argmax(error))
        if error[worst] > 1:
            middle = first + 1 + worst
            keep.add(middle)
            stack += [(first, middle), (middle, last)]
    return np.array(sorted(keep))


def decimate(data):
    """Rows of data (time first) thinned to at most MAX_ROWS, the tolerance loosened step by step."""
    spans = [max(np.ptp(column), 1e-3) for column in data.T[1:]]
    fraction = 1e-3
    while True:
        rows = simplify(data[:, 0], data.T[1:], [fraction * span for span in spans])
        if len(rows) <= MAX_ROWS:
            return data[rows], fraction
        fraction *= 1.5


# DATA FILES

def keep(name, lines):
    """doc/runs/NAME.txt, written aside and moved in whole."""
    partial = ROOT / "build" / "records" / f"{name}.txt"
    partial.parent.mkdir(parents=True, exist_ok=True)
    partial.write_text("\n".join(lines) + "\n")
    os.replace(partial, RUNS / f"{name}.txt")


def write(name, command, what, lines, status, body):
    """doc/runs/NAME.txt: command, description and signoff's lines as comments, then the data; a failure leaves no data."""
    head = [f"# make datasheet-runs: {command}", f"# {what}; {NETLIST}."]
    head += [f"# signoff: {line}" for line in lines]
    head.append(f"# exit status {status}" if status is not None else "# no exit status: the run was cut off")
    try:
        if status is None:
            raise RunFailed("signoff sim left no exit status")
        if status != 0:
            raise RunFailed(f"signoff sim exited {status}")
        text = body()
    except RunFailed as failure:
        keep(name, head + [f"# run failed: {failure}"])
        print(f"doc/runs/{name}.txt: {failure}", file=sys.stderr)
        return False
    keep(name, head + text)
    print(f"doc/runs/{name}.txt written")
    return True


def response(found):
    folder = BUILD / "datasheet_response" / "spec" / "ac"
    curves = [table(folder / corner / "gain_db.txt", 2) for corner in CORNERS]
    frequency = curves[0][:, 0]
    for corner, curve in zip(CORNERS, curves):
        if len(curve) != len(frequency) or not np.allclose(curve[:, 0], frequency):
            raise RunFailed(f"the {corner} response is on another frequency grid")
    text = [f"# figures {corner}: " + ", ".join(f"{name}={need(found, corner, name):g}" for name in ("code", "fc_mhz", "dc_gain_db", "att40_db"))
            for corner in CORNERS]
    text.append("# columns: frequency_hz " + " ".join(f"gain_db_{corner}" for corner in CORNERS))

    # every other point of 100 a decade, 100 kHz to 100 MHz
    rows = np.flatnonzero((frequency >= 1e5 * 0.999) & (frequency <= 1e8 * 1.001))[::2]
    if len(rows) < 100:
        raise RunFailed("the response does not span 100 kHz to 100 MHz")
    text += [f"{frequency[row]:.6e} " + " ".join(f"{curve[row, 1]:.5f}" for curve in curves) for row in rows]
    return text


def cutoff_code(found):
    text, rows = [], []
    for code in CODES:
        where = next((key for key in found if re.fullmatch(rf"tt code={code}(\.0*)?", key)), None)
        if where is None:
            raise RunFailed(f"signoff printed no run at code {code}")
        rows.append(f"{code} {need(found, where, 'fc_mhz'):.5f} {need(found, where, 'fc_err_pct'):.4f} {need(found, where, 'dc_gain_db'):.5f}")
    text.append("# columns: code fc_mhz fc_err_pct dc_gain_db")
    return text + rows


def noise(found):
    spectrum = table(BUILD / "datasheet_noise" / "spec" / "noise" / "tt" / "onoise_spectrum.txt", 2)
    text = ["# caption: an estimate from .noise at the held code with the calibration clock stopped, "
            "because ngspice has no periodic noise analysis",
            f"# figures tt: code={need(found, 'tt', 'code'):g}, vn_uvrms={need(found, 'tt', 'vn_uvrms'):g}",
            "# columns: frequency_hz onoise_v_rthz"]
    return text + [f"{frequency:.6e} {density:.5e}" for frequency, density in spectrum]


def calibration(found):
    data = table(BUILD / "datasheet_calibration" / "spec" / "cal_wave" / "tt" / "cal_wave.txt", 11)
    names = ["code", "settled_us", "trelease", "tdone"] + [f"{kind}{trial}" for trial in range(1, 6) for kind in ("tstrobe", "ramp", "vref")]
    values = {name: need(found, "tt", name) for name in names}

    # reset release to 20 ns past DONE, in microseconds from reset release
    release = values["trelease"]
    inside = (data[:, 0] >= release) & (data[:, 0] <= values["tdone"] + 20e-9)
    data = data[inside]
    data[:, 0] = (data[:, 0] - release) * 1e6
    data[:, 1:3] *= 1e3
    data, fraction = decimate(data)

    text = [f"# figures tt: code={values['code']:g}, settled_us={values['settled_us']:g}"]
    for trial in range(1, 6):
        text.append(f"# figures trial {trial}: strobe_us={(values[f'tstrobe{trial}'] - release) * 1e6:.5f}, "
                    f"ramp_mv={values[f'ramp{trial}'] * 1e3:.2f}, vref_mv={values[f'vref{trial}'] * 1e3:.2f}")
    text.append(f"# decimated to a piecewise-linear copy within {fraction * 100:.2g}% of each trace's span")
    text.append("# columns: time_us ramp_mv vref_mv strobe comp code4 code3 code2 code1 code0 done")
    return text + [f"{row[0]:.5f} " + " ".join(f"{value:.4f}" for value in row[1:]) for row in data]


# MAIN

def main():
    RUNS.mkdir(parents=True, exist_ok=True)
    good = True

    command, lines, status = console("response")
    found = figures(lines, "ac")
    good &= write("datasheet_response", command,
                  "Differential gain (dB) against frequency at tt, ss_cold and ff_hot, each at the code that its own calibration from reset finds",
                  lines, status, lambda: response(found))

    command, lines, status = console("cutoff_code")
    found = figures(lines, "held_ac")
    good &= write("datasheet_cutoff_code", command,
                  "Calibrated -3 dB cutoff of the filter at each code held, 0 to 31, at tt",
                  lines, status, lambda: cutoff_code(found))

    command, lines, status = console("noise")
    found = figures(lines, "noise")
    good &= write("datasheet_noise", command,
                  "Differential output noise density (V/rtHz) at tt at the code that the calibration from reset finds",
                  lines, status, lambda: noise(found))

    command, lines, status = console("calibration")
    found = figures(lines, "cal_wave")
    good &= write("datasheet_calibration", command,
                  "Calibration at tt from reset release to DONE: the replica's held ramp and V_REF (mV, differential), "
                  "the strobe, the comparator, the code bits and DONE, with the controller in d_cosim",
                  lines, status, lambda: calibration(found))
    return 0 if good else 1


if __name__ == "__main__":
    sys.exit(main())
