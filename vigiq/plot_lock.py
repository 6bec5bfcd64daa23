"""Lock transient plot from the settling run's lock.csv."""

import argparse
import sys
from pathlib import Path

import numpy as np


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", type=Path, help="lock.csv of a loop bench run")
    parser.add_argument("picture", type=Path)
    parser.add_argument("--title", default="vigiq lock transient, settling run at tt")
    arguments = parser.parse_args(argv)
    if not arguments.table.is_file():
        print(f"{arguments.table} is missing", file=sys.stderr)
        return 1
    data = np.genfromtxt(arguments.table, delimiter=",", names=True)
    if data.size < 2 or set(data.dtype.names) != {"time_s", "phase_error_s", "vctrl_v"}:
        print(f"{arguments.table} is not a lock table", file=sys.stderr)
        return 1

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (phase, control) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=100)
    phase.plot(data["time_s"] * 1e6, data["phase_error_s"] * 1e12, ".-", markersize=2, linewidth=0.8)
    phase.set_ylabel("phase error (ps)")
    phase.grid(alpha=0.3)
    control.plot(data["time_s"] * 1e6, data["vctrl_v"], ".-", markersize=2, linewidth=0.8, color="tab:red")
    control.set_ylabel("vctrl at ref edge (V)")
    control.set_xlabel("time (us)")
    control.grid(alpha=0.3)
    phase.set_title(arguments.title, fontsize=10)
    figure.tight_layout()
    arguments.picture.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.picture)
    return 0


if __name__ == "__main__":
    sys.exit(main())
