#!/usr/bin/env python3
"""Datasheet curves from the model bench's run folders and the model's ripple record.

python3 scripts/datasheet_plots.py RUNS OUT, where RUNS holds CORNER/ folders of the model
bench (parameters.txt, model_receptor/run.log, model_difference/run.log, model_cell/run.log)
and CORNER.ripple.txt from scripts/model_ripple.tcl.
"""
import math
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = [("tt_1v80_27C", "tt, 1.80 V, 27 C", "tab:blue"),
           ("ss_1v62_0C", "ss, 1.62 V, 0 C", "tab:green"),
           ("ff_1v98_70C", "ff, 1.98 V, 70 C", "tab:red")]


def fail(message):
    sys.exit("datasheet_plots: " + message)


def read(path):
    if not path.is_file():
        fail(f"missing {path}")
    return path.read_text(errors="replace")


def parameters(folder):
    values = {}
    for line in read(folder / "parameters.txt").splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        name, value = line.split()
        values[name] = float(value)
    return values


def records(text, word):
    found = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0] != word:
            continue
        pairs = fields[1:]
        record = {}
        if len(pairs) % 2:
            record["index"] = int(pairs[0])
            pairs = pairs[1:]
        for name, value in zip(pairs[0::2], pairs[1::2]):
            record[name] = float(value)
        found.append(record)
    if not found:
        fail(f"no {word} record")
    return found


def held(p, axis, difference):
    law = (p[f"v0_{axis}_v"] + p["int_rate_v_per_s"] * 4e-6
           * math.tanh(p["kappa"] * difference / (2 * p["ut_v"])))
    return p[f"pedestal_{axis}_v"] + p["hold_gain"] * law


def receptor_plot(runs, out):
    fig, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for corner, label, colour in CORNERS:
        folder = runs / corner
        p = parameters(folder)
        points = records(read(folder / "model_receptor" / "run.log"), "receptor")
        axes.semilogx([r["iph"] for r in points], [r["pr"] for r in points], "o", color=colour,
                      label=f"{label}, transistors")
        currents = [1e-10 * 10 ** (k / 50) for k in range(101)]
        axes.semilogx(currents, [p["pr_at_1na_v"] + p["pr_slope_v"] * math.log((i + p["dark_a"]) / 1e-9)
                                 for i in currents], "-", color=colour, linewidth=1, label=f"{label}, model")
    axes.set_xlabel("photocurrent (A)")
    axes.set_ylabel("PR (V)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out / "receptor.png")


def gradient_plot(runs, out):
    fig, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for corner, label, colour in CORNERS:
        folder = runs / corner
        p = parameters(folder)
        cell = records(read(folder / "model_cell" / "run.log"), "frame")[1:]
        block = records(read(folder / "model_difference" / "run.log"), "frame")[1:12]
        axes.plot([1e3 * r["dh"] for r in cell] + [1e3 * r["dv"] for r in cell],
                  [1e3 * r["grad_h"] for r in cell] + [1e3 * r["grad_v"] for r in cell],
                  "o", color=colour, label=f"{label}, whole cell")
        axes.plot([1e3 * r["dh"] for r in block], [1e3 * (r["grad_h"] - r["vmid"]) for r in block],
                  "x", color=colour, label=f"{label}, difference and hold")
        steps = [-0.065 + 0.13 * k / 200 for k in range(201)]
        axes.plot([1e3 * d for d in steps], [1e3 * held(p, "h", d) for d in steps], "-", color=colour,
                  linewidth=1, label=f"{label}, model")
    axes.set_xlabel("PR difference (mV)")
    axes.set_ylabel("GRAD - VMID (mV)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6, ncol=1)
    fig.tight_layout()
    fig.savefig(out / "gradient.png")


def ripple_plot(runs, out):
    fig, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for corner, label, colour in CORNERS:
        text = read(runs / f"{corner}.ripple.txt")
        for peak, style in (("0.020", "-"), ("0.100", "--")):
            rows = [line.split() for line in text.splitlines() if line.startswith(f"ripple {peak} ")]
            if not rows:
                fail(f"no ripple rows at {peak} V for {corner}")
            axes.plot([float(r[3]) for r in rows], [float(r[9]) for r in rows], style, color=colour,
                      label=f"{label}, {1000 * float(peak):.0f} mV peak")
    axes.axhline(1.0, color="black", linewidth=0.8)
    axes.axhline(-1.0, color="black", linewidth=0.8)
    axes.set_xlabel("phase of the 1 MHz sine at the start of the frame (deg)")
    axes.set_ylabel("held shift referred to PR difference (mV)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out / "ripple.png")


def main():
    if len(sys.argv) != 3:
        fail("usage: datasheet_plots.py RUNS OUT")
    runs = Path(sys.argv[1])
    out = Path(sys.argv[2])
    out.mkdir(parents=True, exist_ok=True)
    receptor_plot(runs, out)
    gradient_plot(runs, out)
    ripple_plot(runs, out)


if __name__ == "__main__":
    main()
