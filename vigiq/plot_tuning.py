"""Tuning curves of all sixteen band codes from a tuning bench run folder."""

import argparse
import sys
from pathlib import Path

import numpy as np


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="run folder of the tuning bench (holds tuning.csv)")
    parser.add_argument("picture", type=Path)
    parser.add_argument("--title", default="vigiq tuning curves at tt (extracted core, tuning bench)")
    arguments = parser.parse_args(argv)
    curves, locks = arguments.folder / "tuning.csv", arguments.folder / "lock_points.csv"
    for path in (curves, locks):
        if not path.is_file():
            print(f"{path} is missing", file=sys.stderr)
            return 1
    data = np.genfromtxt(curves, delimiter=",", names=True)
    lock = np.genfromtxt(locks, delimiter=",", names=True, ndmin=1)
    if data.size < 32 or set(data.dtype.names) != {"code", "vctrl_v", "frequency_hz"}:
        print(f"{curves} is not a tuning table", file=sys.stderr)
        return 1
    if set(lock.dtype.names or ()) != {"code", "vctrl_v", "kvco_hz_per_v"}:
        print(f"{locks} is not a lock point table", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.8), dpi=100)
    colours = plt.get_cmap("viridis")
    for code in range(16):
        chosen = data["code"] == code
        if not np.any(chosen):
            print(f"{curves} has no points for code {code}", file=sys.stderr)
            return 1
        order = np.argsort(data["vctrl_v"][chosen])
        axes.plot(data["vctrl_v"][chosen][order], data["frequency_hz"][chosen][order] / 1e9, ".-",
                  color=colours(code / 15), linewidth=0.9, markersize=3, label=str(code))
    axes.axhline(4.0, color="grey", linewidth=0.6, linestyle="--")
    for row in lock:
        axes.annotate(f"{row['kvco_hz_per_v'] / 1e6:.0f}", (row["vctrl_v"], 4.0), fontsize=6,
                      textcoords="offset points", xytext=(0, 4), ha="center")
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(arguments.title, fontsize=9)
    axes.legend(title="code", fontsize=6, title_fontsize=7, ncol=2, loc="upper left")
    axes.grid(True, linewidth=0.3)
    figure.text(0.99, 0.01, "labels at 4.0 GHz: Kvco in MHz/V", fontsize=6, ha="right")
    figure.tight_layout()
    arguments.picture.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.picture)
    return 0


if __name__ == "__main__":
    sys.exit(main())
