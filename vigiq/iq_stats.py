"""Each pair's lag error over the qvco bench's mismatch samples: mean and rms at each corner."""

import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

from vigiq.qvco import PHASES

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "signoff" / "vigiq"
LIMITS = ROOT / "signoff" / "vigiq.limits.toml"
BENCH = "qvco"
PAIRS = {f"lag_error_{lead}_deg": f"{lead} to {lag}" for lead, lag in zip(PHASES, PHASES[1:] + PHASES[:1])}
SAMPLE = re.compile(r"^(?P<corner>\w+)_sample_(?P<number>\d+)$")


class StatisticsError(ValueError):
    """A run folder, log or figure that the statistics can't use."""


def bench_corners(limits=LIMITS, bench=BENCH):
    """Corners of the rows that judge the bench's figures, in the order the rows name them."""
    rows = tomllib.loads(Path(limits).read_text()).get("spec", [])
    corners = []
    for row in rows:
        if str(row.get("figure", "")).startswith(f"{bench}."):
            corners += [corner for corner in row.get("corners", []) if corner not in corners]
    if not corners:
        raise StatisticsError(f"{limits} names no corner for a row of the {bench} bench")
    return corners


def lag_errors(text, source):
    """The four lag errors that one run printed, each exactly once and a finite number."""
    values = []
    for name in PAIRS:
        found = re.findall(rf"(?m)^{name} = (.*?)\s*$", text)
        if len(found) != 1:
            raise StatisticsError(f"{source} prints {name} {len(found)} times, not once")
        try:
            value = float(found[0])
        except ValueError:
            raise StatisticsError(f"{source} gives {name} as '{found[0]}', not a number") from None
        if not math.isfinite(value):
            raise StatisticsError(f"{source} gives {name} as {found[0]}")
        values.append(value)
    return values


def samples(folder, bench=BENCH):
    """Each corner's lag errors, sample by sample, from the command.log of every sample's run folder."""
    runs = Path(folder) / "spec" / bench
    if not runs.is_dir():
        raise StatisticsError(f"{runs} is missing; run signoff first")
    found = {}
    for run in sorted(runs.iterdir()):
        match = SAMPLE.match(run.name)
        if not match:
            continue
        log = run / "command.log"
        if not log.is_file():
            raise StatisticsError(f"{log} is missing")
        found.setdefault(match["corner"], {})[int(match["number"])] = lag_errors(log.read_text(), log)
    for corner, numbered in found.items():
        if sorted(numbered) != list(range(1, len(numbered) + 1)):
            raise StatisticsError(f"the samples at {corner} are {sorted(numbered)}, not 1 to {len(numbered)}")
    return {corner: [numbered[number] for number in sorted(numbered)] for corner, numbered in found.items()}


def statistics(values):
    """Mean and rms of a list of numbers."""
    if not values:
        raise StatisticsError("no samples")
    return sum(values) / len(values), math.sqrt(sum(value * value for value in values) / len(values))


def table(found, corners):
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise StatisticsError(f"no samples of the {BENCH} bench at {', '.join(missing)}")
    lines = ["| Corner | Samples | Pair | Mean (deg) | Rms (deg) |", "|---|---|---|---|---|"]
    for corner in corners:
        runs = found[corner]
        for index, pair in enumerate(PAIRS.values()):
            mean, rms = statistics([run[index] for run in runs])
            lines.append(f"| {corner} | {len(runs)} | {pair} | {mean:+.3f} | {rms:.3f} |")
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=FOLDER, help="signoff's build folder of the run")
    parser.add_argument("--corners", help="comma-separated corners, in place of those of the bench's rows")
    parser.add_argument("--limits", default=LIMITS)
    options = parser.parse_args(arguments)
    try:
        corners = options.corners.split(",") if options.corners else bench_corners(options.limits)
        lines = table(samples(options.folder), corners)
    except (StatisticsError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"iq_stats: {error}", file=sys.stderr)
        return 1
    print(f"Lag error of each pair over the {BENCH} bench's mismatch samples ({options.folder})")
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
