"""Eye at the slicer input from a lane run, folded over two unit intervals."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main(source, target):
    run = np.load(source)
    time, volts, centres, ui = run["time"], run["volts"], run["centres"], float(run["ui"])
    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=90)
    span = np.linspace(-ui, ui, 201)
    for centre in centres[1:-1]:
        axes.plot(span / ui, 1e3 * np.interp(centre + span, time, volts), color="tab:blue", linewidth=0.5, alpha=0.35)
    axes.axvline(float(run["phase"]) / ui, color="tab:red", linewidth=0.8, label="best sampling phase")
    axes.axhline(0, color="black", linewidth=0.5)
    axes.set_xlabel("time from nominal sampling instant (UI)")
    axes.set_ylabel("threshold - signal (mV)")
    axes.set_title(f"Slicer input, bw_code {int(run['bw_code'])}: inner eye {1e3 * float(run['height']):.0f} mV "
                   f"over {len(centres)} bits", fontsize=9)
    axes.legend(fontsize=8, loc="upper right")
    figure.text(0.01, 0.01, "ngspice transient of the lane with the extracted gain core, tt; see README for the run", fontsize=7)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: lane_eye.py RUN/eye.npz OUT.png")
    main(*sys.argv[1:])
