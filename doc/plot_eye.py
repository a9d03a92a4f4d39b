"""Generates doc/eye_typical.png from a lane run folder: python3 doc/plot_eye.py RUN_FOLDER."""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

UI = 400e-12

run = pathlib.Path(sys.argv[1])
figures = dict(line.split(" = ") for line in (run / "measure.log").read_text().split("\n") if " = " in line)
launch = np.loadtxt(run / "launch.txt")
far = np.loadtxt(run / "far.txt")
time, volts = far[:, 0], far[:, 1]

# first c312p edge after reset, as the bench takes it
rising = np.where((launch[:-1, 1] < 0.6) & (launch[1:, 1] >= 0.6) & (launch[1:, 0] > 3.1e-9))[0]
first = launch[rising[0], 0]
start = first + (float(figures["latency_ui"]) + 24) * UI

grid = np.arange(start, time[-1] - 2 * UI, UI / 100)
trace = np.interp(grid, time, volts)
figure, axes = plt.subplots(figsize=(5, 3.4), dpi=80)
phase = ((grid - start) / UI + 0.5) % 2
for fold in np.split(np.arange(len(grid)), np.where(np.diff(phase) < 0)[0] + 1):
    axes.plot(phase[fold] - 0.5, 1e3 * trace[fold], color="tab:blue", linewidth=0.4, alpha=0.5)
axes.axhline(0, color="grey", linewidth=0.5)
axes.set_xlabel("time (UI)")
axes.set_ylabel("far-end differential (mV)")
axes.set_title(f"PRBS7, typical corner, schematic: {figures['eye_height_mv']} mV, {float(figures['eye_width_ui']):.2f} UI", fontsize=9)
axes.set_xlim(-0.5, 1.5)
figure.tight_layout()
figure.savefig(pathlib.Path(__file__).with_name("eye_typical.png"))
