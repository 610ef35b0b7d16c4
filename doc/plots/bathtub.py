"""Bathtub of the peak-distortion model at one code and corner, with the trained sampling phases."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

KEYS = ("phase_s", "ber", "ui", "sample_phase_s", "code", "corner")
TARGET = 1e-12

# Rates under this are drawn on the floor, because the model does not resolve them.
FLOOR = 1e-20


def main(source, target):
    with np.load(source) as run:
        missing = [key for key in KEYS if key not in run.files]
        if missing:
            raise ValueError(f"{source} lacks {', '.join(missing)}")
        phases, rates, ui = run["phase_s"], run["ber"], float(run["ui"])
        samples, code, corner = np.atleast_1d(run["sample_phase_s"]), int(run["code"]), str(run["corner"])
        jitter = float(run["rj_s"]) if "rj_s" in run.files else None
    if phases.shape != rates.shape or phases.ndim != 1 or len(phases) < 2:
        raise ValueError(f"{source}: phase_s and ber must be equal 1-D arrays")
    if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(rates)) and ui > 0):
        raise ValueError(f"{source} holds NaN, infinite or non-positive values")

    figure, axes = plt.subplots(figsize=(6.0, 4.0), dpi=100)
    axes.plot(phases / ui, np.log10(np.clip(rates, FLOOR, None)), color="tab:blue", linewidth=1.5)
    axes.axhline(np.log10(TARGET), color="black", linestyle="--", linewidth=0.8, label="1e-12")

    # trained phases, even bank first
    for bank, (phase, colour) in enumerate(zip(samples, ["tab:red", "tab:green"])):
        axes.axvline(phase / ui, color=colour, linewidth=1.0, label=f"{['even', 'odd'][bank]} bank trained phase")

    axes.set_ylim(np.log10(FLOOR), 0)
    axes.set_xlabel("sampling phase from the start of the bit (UI)")
    axes.set_ylabel("log10 BER")
    axes.set_title(f"Model bathtub, bw_code {code}, {corner}", fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8, loc="best")
    assumption = "Gaussian noise" + (f" and {jitter * 1e12:.1f} ps rms random jitter" if jitter is not None else
                                     " and random jitter")
    figure.text(0.01, 0.01, f"Estimate from the peak-distortion model with {assumption}, not a measured rate.",
                fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(target)
    plt.close(figure)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: bathtub.py IN.npz OUT.png")
    main(*sys.argv[1:])
