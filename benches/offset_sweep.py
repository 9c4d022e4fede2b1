#!/usr/bin/env python3
"""Trip points of the offset search over temperature or corners, in both comparison orders.

Usage: offset_sweep.py FOLDER

FOLDER is the --out folder of `signoff sim ... offset`. Each sample's run.log holds
vos_mv (ORDER low), vos_high_mv (ORDER high) and vos_mean_mv. With runs at several
temperatures of one corner, the drift of each sample is the least-squares slope of its
trip points against temperature, in uV/K. A run that printed no trip point is listed as
failed, and the exit status is then 1. A folder with no runs is an error (status 2).
"""

import re
import statistics
import sys
from pathlib import Path

FIGURES = ("vos_mv", "vos_high_mv", "vos_mean_mv")
LABELS = {"vos_mv": "ORDER low", "vos_high_mv": "ORDER high", "vos_mean_mv": "mean of both"}
RUN = re.compile(r"(?P<corner>[a-z_]+?)(?:_temp_(?P<temp>-?[0-9.]+))?_sample_(?P<sample>[0-9]+)$")


class SweepError(Exception):
    pass


def read_runs(folder):
    """{(corner, temp or None, sample): {figure: value} or None for a failed run}."""
    runs = {}
    for log in sorted(Path(folder).glob("spec/offset/*/run.log")):
        match = RUN.match(log.parent.name)
        if not match:
            raise SweepError(f"cannot read the run folder name {log.parent.name}")
        temp = float(match["temp"]) if match["temp"] is not None else None
        values = {}
        for line in log.read_text(errors="replace").splitlines():
            parts = line.split("=")
            if len(parts) == 2 and parts[0].strip() in FIGURES:
                try:
                    values[parts[0].strip()] = float(parts[1])
                except ValueError:
                    raise SweepError(f"{log}: cannot read '{line.strip()}'")
        complete = all(name in values for name in FIGURES)
        runs[(match["corner"], temp, int(match["sample"]))] = values if complete else None
    if not runs:
        raise SweepError(f"no offset runs under {folder}/spec/offset")
    return runs


def slope(points):
    """Least-squares slope of (x, y) points."""
    xs = [x for x, _y in points]
    ys = [y for _x, y in points]
    x_mean, y_mean = statistics.fmean(xs), statistics.fmean(ys)
    spread = sum((x - x_mean) ** 2 for x in xs)
    if spread == 0:
        raise SweepError("the drift needs at least two temperatures")
    return sum((x - x_mean) * (y - y_mean) for x, y in points) / spread


def drifts(runs):
    """{figure: [uV/K of each sample whose runs all completed]}, and the failed samples."""
    temps = sorted({temp for _corner, temp, _sample in runs if temp is not None})
    if len(temps) < 2:
        raise SweepError("the drift needs runs at two temperatures or more")
    samples = sorted({sample for _corner, _temp, sample in runs})
    result = {name: [] for name in FIGURES}
    failed = []
    for sample in samples:
        points = {temp: values for (_corner, temp, s), values in runs.items() if s == sample}
        if sorted(points) != temps or any(values is None for values in points.values()):
            failed.append(sample)
            continue
        for name in FIGURES:
            result[name].append(1e3 * slope([(temp, points[temp][name]) for temp in temps]))
    return temps, result, failed


def sigma(values):
    return statistics.stdev(values) if len(values) > 1 else float("nan")


def report(runs):
    lines = []
    failed = sorted(f"{corner}{'' if temp is None else f' {temp:g} C'} sample {sample}"
                    for (corner, temp, sample), values in runs.items() if values is None)
    groups = sorted({(corner, temp) for corner, temp, _sample in runs}, key=lambda g: (g[0], g[1] or 0))
    for corner, temp in groups:
        done = [values for (c, t, _s), values in runs.items() if (c, t) == (corner, temp) and values]
        where = corner + ("" if temp is None else f" {temp:g} C")
        for name in FIGURES:
            trips = [values[name] for values in done]
            lines.append(f"{where}, {LABELS[name]}: sigma {sigma(trips):.3f} mV, mean {statistics.fmean(trips):+.3f} mV, "
                         f"{len(trips)} samples" if trips else f"{where}, {LABELS[name]}: no sample completed")
    if sum(1 for _c, temp, _s in runs if temp is not None) and len({t for _c, t, _s in runs}) > 1:
        temps, result, _failed = drifts(runs)
        for name in FIGURES:
            values = result[name]
            if not values:
                lines.append(f"drift, {LABELS[name]}: no sample completed at every temperature")
                continue
            worst = max(values, key=abs)
            lines.append(f"drift, {LABELS[name]}: sigma {sigma(values):.2f} uV/K, mean {statistics.fmean(values):+.2f} uV/K, "
                         f"worst {worst:+.2f} uV/K over {len(values)} samples, "
                         f"{'/'.join(f'{t:g}' for t in temps)} C")
    for run in failed:
        lines.append(f"failed: {run}")
    return lines, failed


def main(argv):
    if len(argv) != 1:
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    try:
        lines, failed = report(read_runs(argv[0]))
    except SweepError as error:
        print(f"offset_sweep: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
