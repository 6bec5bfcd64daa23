"""Phase noise by source from the model bench's phase_noise.csv."""

import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np


def read(path):
    """Offsets (Hz) and L(f) in dBc/Hz of each source, from the bench's table."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    with path.open() as handle:
        rows = list(csv.reader(handle))
    if len(rows) < 3 or rows[0][0] != "offset_hz" or len(rows[0]) < 2:
        raise ValueError(f"{path} is not a phase noise table")
    try:
        data = np.array([[float(value) for value in row] for row in rows[1:]])
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if data.shape[1] != len(rows[0]) or np.any(np.diff(data[:, 0]) <= 0) or not np.all(np.isfinite(data)):
        raise ValueError(f"{path} has ragged rows, unsorted offsets or missing values")
    return data[:, 0], {name: data[:, index] for index, name in enumerate(rows[0][1:], start=1)}


def draw(table, picture, title):
    offsets, sources = read(table)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for name, level in sources.items():
        style = {"color": "black", "linewidth": 1.8} if name == "total" else {"linewidth": 1.0}
        axes.semilogx(offsets, level, label=name, **style)
    axes.set_xlabel("offset from 4.0 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    top = max(level.max() for level in sources.values())
    axes.set_ylim(math.floor(top / 10) * 10 - 70, math.ceil(top / 10) * 10 + 5)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=7, ncol=2)
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    Path(picture).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(picture)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", type=Path, help="phase_noise.csv of a model bench run")
    parser.add_argument("picture", type=Path)
    parser.add_argument("--title", default="vigiq phase noise by source at tt, extracted core (model estimate)")
    arguments = parser.parse_args(argv)
    try:
        draw(arguments.table, arguments.picture, arguments.title)
    except ValueError as error:
        print(error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
