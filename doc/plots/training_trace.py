"""Bandwidth code and trim codes during one training, from the logic bench's trace (CSV)."""

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CYCLE_NS = 4.0


def read_trace(path):
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    if not rows:
        raise ValueError(f"{path} holds no trace rows")
    missing = {"cycle", "bw_code", "trim_even", "trim_odd", "state"} - set(rows[0])
    if missing:
        raise ValueError(f"{path} lacks the columns {sorted(missing)}")
    return rows


def main(source, target):
    rows = read_trace(source)
    time = [int(row["cycle"]) * CYCLE_NS / 1000 for row in rows]
    figure, (codes, trims) = plt.subplots(2, 1, sharex=True, figsize=(5.5, 3.6), dpi=90,
                                          gridspec_kw={"height_ratios": [1, 1.4]})
    codes.step(time, [int(row["bw_code"]) for row in rows], where="post", color="tab:blue")
    codes.set_ylabel("bw_code")
    codes.set_ylim(-0.5, 7.5)
    codes.set_yticks(range(0, 8, 2))
    trims.step(time, [int(row["trim_even"]) for row in rows], where="post", color="tab:green", label="trim_even")
    trims.step(time, [int(row["trim_odd"]) for row in rows], where="post", color="tab:orange", linestyle="--",
               label="trim_odd")
    trims.set_ylabel("trim code")
    trims.set_ylim(-0.5, 15.5)
    trims.set_xlabel("time from start (µs)")
    codes.legend(*trims.get_legend_handles_labels(), fontsize=7, loc="lower left", ncol=2)
    codes.set_title(f"Training, done after {time[-1]:.1f} µs ({int(rows[-1]['cycle']) * 8} UI)", fontsize=9)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: training_trace.py TRACE.csv OUT.png")
    main(sys.argv[1], sys.argv[2])
