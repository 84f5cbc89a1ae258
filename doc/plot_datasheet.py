#!/usr/bin/env python3
"""Draws the datasheet's curves from the data files in doc/runs/ into doc/datasheet_*.png."""

import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402
import numpy as np  # noqa: E402

DOC = Path(__file__).resolve().parent
RUNS = DOC / "runs"
CORNERS = ("tt", "ss_cold", "ff_hot")
CUTOFF_HZ = 10e6
CUTOFF_WINDOW_MHZ = (9.5, 10.5)


class Garbled(Exception):
    pass


# DATA FILES

class Record:
    """One data file of `make datasheet-runs`: its comment header, its figures and its columns."""

    def __init__(self, name):
        self.path = RUNS / f"{name}.txt"
        if not self.path.exists():
            raise Garbled(f"{self.path} is missing: run make datasheet-runs")
        lines = self.path.read_text().splitlines()
        if not lines or not lines[0].startswith("# make datasheet-runs: "):
            raise Garbled(f"{self.path} does not begin with the command that wrote it")
        self.command = lines[0].removeprefix("# make datasheet-runs: ")
        self.figures, self.caption, self.columns, rows = {}, None, None, []
        for number, line in enumerate(lines, 1):
            if line.startswith("# run failed"):
                raise Garbled(f"{self.path} records a failed run ({line[2:]})")
            if line.startswith("# figures "):
                where, _, pairs = line.removeprefix("# figures ").partition(": ")
                self.figures[where] = {name: self.number(value, number) for name, value in re.findall(r"(\w+)=([^,\s]+)", pairs)}
            elif line.startswith("# caption: "):
                self.caption = line.removeprefix("# caption: ")
            elif line.startswith("# columns: "):
                self.columns = line.removeprefix("# columns: ").split()
            elif line.strip() and not line.startswith("#"):
                if self.columns is None:
                    raise Garbled(f"{self.path} line {number}: data before the columns line")
                values = [self.number(word, number) for word in line.split()]
                if len(values) != len(self.columns):
                    raise Garbled(f"{self.path} line {number}: {len(values)} values for {len(self.columns)} columns")
                rows.append(values)
        if self.columns is None or len(rows) < 2:
            raise Garbled(f"{self.path} holds no data")
        self.data = np.array(rows)

    def number(self, word, line):
        try:
            value = float(word)
        except ValueError:
            raise Garbled(f"{self.path} line {line}: {word!r} is not a number") from None
        if not math.isfinite(value):
            raise Garbled(f"{self.path} line {line}: {word} is not finite")
        return value

    def column(self, name):
        if name not in self.columns:
            raise Garbled(f"{self.path} has no column {name}")
        return self.data[:, self.columns.index(name)]

    def figure(self, where, name):
        try:
            return self.figures[where][name]
        except KeyError:
            raise Garbled(f"{self.path} has no figure {name} for {where}") from None

    def title(self, what):
        run = re.sub(r" --out \S+", "", self.command)
        run = re.sub(r"=(\d+),(?:\d+,)+(\d+)", r"=\1,...,\2", run)
        return f"{what}\n{run} (schematic, lpf_gm extracted)"


def figure(height_ratios=None):
    if height_ratios:
        return plt.subplots(len(height_ratios), 1, figsize=(8, 5), dpi=100, sharex=True,
                            gridspec_kw={"height_ratios": height_ratios})
    return plt.subplots(figsize=(8, 5), dpi=100)


def save(fig, name, rect=(0, 0, 1, 1)):
    fig.tight_layout(rect=rect)
    path = DOC / f"{name}.png"
    fig.savefig(path, metadata={"Software": None})
    plt.close(fig)
    print(f"{shown(path)} written")


# RESPONSE

def megahertz(axes):
    axes.xaxis.set_major_formatter(matplotlib.ticker.FuncFormatter(lambda value, _: f"{value:g}"))


def butterworth_db(frequency, cutoff=CUTOFF_HZ, order=4):
    return -10 * np.log10(1 + (frequency / cutoff) ** (2 * order))


def plot_response():
    record = Record("datasheet_response")
    frequency = record.column("frequency_hz")
    fig, axes = figure()

    # passband edge enlarged
    inset = axes.inset_axes([0.07, 0.4, 0.36, 0.42])
    for target in (axes, inset):
        for corner in CORNERS:
            code, cutoff = record.figure(corner, "code"), record.figure(corner, "fc_mhz")
            target.semilogx(frequency / 1e6, record.column(f"gain_db_{corner}"), lw=1.2,
                            label=f"{corner}, code {code:.0f}, cutoff {cutoff:.2f} MHz")
        target.semilogx(frequency / 1e6, butterworth_db(frequency), "k--", lw=1, label="ideal 4th-order Butterworth, 10 MHz")
        megahertz(target)
    inset.set_xlim(5, 15)
    inset.set_ylim(-6, 0.5)
    inset.set_xticks([5, 7, 10, 15])
    inset.set_xticks([], minor=True)
    inset.axhline(-3, color="0.6", lw=0.6, ls=":")
    inset.tick_params(labelsize=7)
    inset.grid(True, lw=0.3)
    axes.axhline(-3, color="0.6", lw=0.6, ls=":")
    axes.set_xlim(frequency[0] / 1e6, frequency[-1] / 1e6)
    axes.set_ylim(-90, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("differential gain (dB)")
    axes.set_title(record.title("Calibrated response at the locked corners"), fontsize=9)
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=8, loc="lower left")
    save(fig, "datasheet_response")


# CUTOFF AGAINST CODE

def plot_cutoff_code():
    record = Record("datasheet_cutoff_code")
    calibrated = Record("datasheet_response").figure("tt", "code")
    code, cutoff = record.column("code"), record.column("fc_mhz")
    if list(code) != list(range(32)):
        raise Garbled(f"{record.path} does not list every code from 0 to 31 once")
    fig, axes = figure()
    axes.axhspan(*CUTOFF_WINDOW_MHZ, color="0.9", label="9.5 to 10.5 MHz")
    axes.plot(code, cutoff, "o-", ms=3.5, lw=1, label="tt, code held")
    index = int(calibrated)
    axes.plot(code[index], cutoff[index], "o", ms=8, mfc="none", mec="C3",
              label=f"code found by the tt calibration ({index}, {cutoff[index]:.2f} MHz)")
    axes.set_xlim(-0.5, 31.5)
    axes.set_xticks(range(0, 32, 2))
    axes.set_xlabel("bank code")
    axes.set_ylabel("-3 dB cutoff (MHz)")
    axes.set_title(record.title("Cutoff against the bank code at tt"), fontsize=9)
    axes.grid(True, lw=0.3)
    axes.legend(fontsize=8)
    save(fig, "datasheet_cutoff_code")


# NOISE

def plot_noise():
    record = Record("datasheet_noise")
    if record.caption is None:
        raise Garbled(f"{record.path} has no caption line")
    frequency, density = record.column("frequency_hz"), record.column("onoise_v_rthz")
    total = record.figure("tt", "vn_uvrms")
    fig, axes = figure()
    axes.semilogx(frequency / 1e6, density * 1e9, lw=1.2,
                label=f"tt, code {record.figure('tt', 'code'):.0f}, {total:.0f} uVrms from "
                      f"{frequency[0] / 1e6:.0f} to {frequency[-1] / 1e6:.0f} MHz")
    axes.set_xlim(frequency[0] / 1e6, frequency[-1] / 1e6)
    axes.set_ylim(0, 1.15 * density.max() * 1e9)
    axes.set_xticks([value for value in (1, 2, 5, 10, 20, 50, 100) if 0.999 * frequency[0] <= value * 1e6 <= 1.001 * frequency[-1]])
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("differential output noise (nV/rtHz)")
    megahertz(axes)
    axes.set_title(record.title("Output noise density at tt"), fontsize=9)
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=8, loc="lower left")
    fig.text(0.01, 0.01, record.caption[0].upper() + record.caption[1:] + ".", fontsize=7, color="0.3")
    save(fig, "datasheet_noise", rect=(0, 0.04, 1, 1))


# CALIBRATION WAVEFORM

def plot_calibration():
    record = Record("datasheet_calibration")
    time = record.column("time_us")
    fig, (analog, digital) = figure(height_ratios=(3, 2))
    analog.plot(time, record.column("ramp_mv"), lw=1, label="held ramp (RAMPP - RAMPN)")
    analog.plot(time, record.column("vref_mv"), lw=1, label="V_REF (VREFP - VREFN)")
    high = record.column("strobe").max() / 2
    for trial in range(1, 6):
        strobe = record.figure(f"trial {trial}", "strobe_us")
        ramp = record.figure(f"trial {trial}", "ramp_mv")
        code = sum((np.interp(strobe, time, record.column(f"code{bit}")) > high) << bit for bit in range(5))
        for axes in (analog, digital):
            axes.axvline(strobe, color="0.5", lw=0.6, ls=":")
        analog.plot(strobe, ramp, "kx", ms=5, label="ramp at the strobe, with the trial's code" if trial == 1 else None)
        analog.annotate(f"{code}: {ramp:.1f}", (strobe, ramp), textcoords="offset points", xytext=(0, 6), ha="center", fontsize=7)
    analog.set_ylabel("differential (mV)")
    analog.set_title(record.title(f"Calibration at tt, code {record.figure('tt', 'code'):.0f}, "
                                  f"DONE {record.figure('tt', 'settled_us'):.2f} us after reset release"), fontsize=9)
    analog.grid(True, lw=0.3)
    analog.set_ylim(-10, 1.2 * record.column("ramp_mv").max())
    analog.legend(fontsize=8, loc="upper left")

    traces = ["strobe", "comp", "code4", "code3", "code2", "code1", "code0", "done"]
    swing = max(np.ptp(record.column(name)) for name in traces) or 1.0
    for position, name in enumerate(traces):
        offset = len(traces) - 1 - position
        digital.plot(time, offset + 0.8 * record.column(name) / swing, lw=0.9, color="C2" if name.startswith("code") else "C0")
    digital.set_yticks(range(len(traces)))
    digital.set_yticklabels(["STROBE", "COMP", "CODE[4]", "CODE[3]", "CODE[2]", "CODE[1]", "CODE[0]", "DONE"][::-1], fontsize=7)
    digital.set_ylim(-0.3, len(traces))
    digital.set_xlim(time[0], time[-1])
    digital.set_xlabel("time from reset release (us)")
    digital.grid(True, axis="x", lw=0.3)
    save(fig, "datasheet_calibration")


# MODEL CURVES
# Written by the model's own runs; their format is a comment header and
# whitespace columns, read by np.loadtxt so that a change of columns is one line.

def shown(path):
    return path.relative_to(DOC.parent) if path.is_relative_to(DOC.parent) else path


def run_line(path):
    # review/record.sh puts the command line first, and the make target's own header follows it
    head = path.read_text().splitlines()[:2]
    named = [line for line in head if line.startswith("# make ")]
    if not named:
        raise Garbled(f"{shown(path)} does not begin with the make target that wrote it")
    return named[0].lstrip("# ").split(":")[0] + " (model)"


def plot_model_response():
    path = RUNS / "model_response.txt"
    if not path.exists():
        print(f"note: {shown(path)} is not there yet, so its plot is skipped")
        return
    frequency, calibrated, untrimmed = np.loadtxt(path, comments="#", usecols=(0, 1, 2), ndmin=2).T
    transistors = Record("datasheet_response")
    fig, axes = figure()
    axes.semilogx(frequency / 1e6, butterworth_db(frequency), "k--", lw=1, label="ideal 4th-order Butterworth, 10 MHz")
    axes.semilogx(frequency / 1e6, untrimmed, lw=1.2, label="model at code 14, untrimmed")
    code = re.search(r"calibrated code (\d+)", path.read_text())
    if not code:
        raise Garbled(f"{path} does not say which code its calibration found")
    axes.semilogx(frequency / 1e6, calibrated, lw=1.2, label=f"model, calibrated to code {code[1]}")
    axes.semilogx(transistors.column("frequency_hz") / 1e6, transistors.column("gain_db_tt"), ":", lw=1.5,
                  label=f"transistors at tt, code {transistors.figures['tt']['code']:.0f}")
    megahertz(axes)
    axes.set_ylim(-100, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("differential gain (dB)")
    axes.set_title(f"Response of the model at tt\n{run_line(path)}", fontsize=9)
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=8, loc="lower left")
    save(fig, "datasheet_model_response")


def plot_model_mismatch():
    path = RUNS / "model_mismatch.txt"
    if not path.exists():
        print(f"note: {shown(path)} is not there yet, so its plot is skipped")
        return
    rows = [line.split() for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not rows or any(len(row) != 5 for row in rows):
        raise Garbled(f"{path} does not hold five columns on every line")
    corner = np.array([row[0] for row in rows])
    calibrated, untrimmed = np.array([[float(row[3]), float(row[4])] for row in rows]).T
    fig, axes = figure()
    bins = np.linspace(min(calibrated.min(), untrimmed.min()), max(calibrated.max(), untrimmed.max()), 81)
    for name in CORNERS:
        if name not in corner:
            raise Garbled(f"{path} has no draws at {name}")
        axes.hist(untrimmed[corner == name], bins=bins, alpha=0.45, label=f"{name}, untrimmed (code 14)")
    axes.hist(calibrated, bins=bins, histtype="step", color="k", lw=1.5,
              label=f"calibrated, {len(calibrated)} draws at the three corners")
    for edge in CUTOFF_WINDOW_MHZ:
        axes.axvline(edge, color="0.4", ls=":", lw=1)
    axes.set_xlabel("-3 dB cutoff (MHz)")
    axes.set_ylabel("draws")
    axes.set_title(f"Cutoff of the model over corners and mismatch\n{run_line(path)}", fontsize=9)
    axes.grid(True, lw=0.3)
    axes.legend(fontsize=8)
    save(fig, "datasheet_model_mismatch")


# MAIN

def main():
    try:
        plot_response()
        plot_cutoff_code()
        plot_noise()
        plot_calibration()
        plot_model_response()
        plot_model_mismatch()
    except (Garbled, ValueError) as error:
        sys.exit(f"plot_datasheet.py: {error}")


if __name__ == "__main__":
    main()
