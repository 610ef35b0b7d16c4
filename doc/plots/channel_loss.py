"""Loss of the optical path model (VCSEL, 50 m fibre, photodiode transit), from the model, not a measurement."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model.channel import CHANNEL  # noqa: E402

OUTPUT = ROOT / "doc" / "img" / "channel_loss.png"


def loss_db(h):
    return -20 * np.log10(np.abs(h))


def main():
    f = np.logspace(np.log10(10e6), np.log10(5e9), 400)
    parts = [
        (f"VCSEL ({CHANNEL.vcsel_resonance_hz / 1e9:.2f} GHz, Q {CHANNEL.vcsel_q:.2f})", CHANNEL.vcsel(f), "--"),
        (f"fibre ({CHANNEL.fibre_length_m:.0f} m, Gaussian)", CHANNEL.fibre(f), "-."),
        (f"photodiode transit ({CHANNEL.pd_transit_hz / 1e9:.2f} GHz)", CHANNEL.photodiode(f), ":"),
        ("total", CHANNEL.transfer(f), "-"),
    ]

    fig, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for label, h, style in parts:
        axes.semilogx(f / 1e9, loss_db(h), style, linewidth=2.0 if label == "total" else 1.2, label=label)

    # 1 GHz point
    at_1ghz = loss_db(CHANNEL.transfer(1e9))
    axes.plot([1.0], [at_1ghz], "o", color="black")
    axes.annotate(f"{at_1ghz:.2f} dB at 1 GHz", (1.0, at_1ghz), xytext=(0.12, at_1ghz + 6),
                  arrowprops={"arrowstyle": "->"})

    axes.set_xlim(0.01, 5)
    axes.set_ylim(-0.5, loss_db(CHANNEL.transfer(5e9)) + 2)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("loss (dB)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(loc="upper left", fontsize=8)
    fig.text(0.5, 0.01, "Optical path model, drive to photocurrent. Computed from model/channel.py, not measured.",
             ha="center", fontsize=7)
    fig.tight_layout(rect=(0, 0.04, 1, 1))

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(OUTPUT)
    print(f"wrote {OUTPUT.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
