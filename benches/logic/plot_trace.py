import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

STAGES = {1: "calibration", 2: "phase sweep", 3: "thresholds", 4: "mission"}


def plot(trace, output):
    rows = np.genfromtxt(trace, delimiter=",", names=True)
    if rows.size == 0 or "threshold15" not in rows.dtype.names:
        raise SystemExit(f"{trace} is not a training trace")
    word = rows["word"] - rows["word"][0]
    figure, axes = plt.subplots(4, 1, sharex=True, figsize=(9, 8))

    for k in range(4):
        axes[0].step(word, rows[f"trim{k}"] + 32 * rows[f"range{k}"], where="post", label=f"sub-lane {k}")
    axes[0].set_ylabel("32 x range + trim")
    axes[0].legend(loc="upper right", fontsize="small", ncol=4)

    axes[1].step(word, rows["delay"], where="post")
    axes[1].set_ylabel("delay code")

    axes[2].step(word, rows["sync_errors"], where="post")
    axes[2].set_ylabel("PRBS flags a word")

    for h in range(16):
        axes[3].step(word, rows[f"threshold{h}"] / 4, where="post", lw=0.8, color="C1" if h >= 8 else "C0")
    axes[3].set_ylabel("threshold (codes)")
    axes[3].set_xlabel("word (10 ns)")

    state = rows["state"].astype(int)
    changes = np.flatnonzero(np.diff(state)) + 1
    for axis in axes:
        for start in changes:
            axis.axvline(word[start], color="0.7", lw=0.6)
    for start, stop in zip(np.r_[0, changes], np.r_[changes, len(state)]):
        if state[start] in STAGES:
            axes[0].text((word[start] + word[stop - 1]) / 2, axes[0].get_ylim()[1], STAGES[state[start]],
                         ha="center", va="bottom", fontsize="small")
    figure.tight_layout()
    figure.savefig(output, dpi=110)


def main():
    parser = argparse.ArgumentParser(description="Plot a training trace of the logic")
    parser.add_argument("trace", type=Path)
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args()
    plot(arguments.trace, arguments.output)


if __name__ == "__main__":
    main()
