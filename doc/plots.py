#!/usr/bin/env python3
import argparse
import csv
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
SUPPLY = {"tt": 1.2, "ss": 1.0, "ff": 1.32, "sf": 1.0, "fs": 1.0}


def read_values(path):
    # A row that a run left without a value at some corner is kept as None, and only a plot that
    # needs that row stops on it.
    values = defaultdict(dict)
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            value = None if record["value"] == "" else float(record["value"])
            values[record["row"]][record["where"]] = value
    return values


def by_temperature(series, corner):
    points = []
    for where, value in series.items():
        words = where.split()
        if words[0] != corner or len(words) != 2 or not words[1].startswith("temp="):
            continue
        if value is None:
            raise SystemExit(f"no value at {where}")
        points.append((float(words[1].split("=")[1]), value))
    return sorted(points)


def corner_plot(axis, series, ylabel, limit=None, limit_label=None):
    """Plots one line a corner over temperature and returns the highest value plotted."""
    plotted = []
    for corner in CORNERS:
        points = by_temperature(series, corner)
        if not points:
            raise SystemExit(f"no {ylabel} values at {corner}")
        axis.plot([t for t, _ in points], [v for _, v in points], marker="o",
                  label=f"{corner}, {SUPPLY[corner]:g} V")
        plotted += [v for _, v in points]
    if limit is not None:
        axis.axhline(limit, color="black", linestyle="--", linewidth=1, label=limit_label)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel(ylabel)
    axis.grid(True, linewidth=0.3)
    return max(plotted)


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from the values.csv that signoff writes.")
    parser.add_argument("values", help="values.csv of a signoff run")
    parser.add_argument("folder", help="where the PNG files go")
    args = parser.parse_args()
    values = read_values(args.values)
    folder = Path(args.folder)

    # READ ACCESS
    figure, axis = plt.subplots(figsize=(4.8, 3.4))
    corner_plot(axis, values["read_access"], "read access (ns)", 5.0, "limit")
    axis.set_ylim(0, 5.5)
    axis.legend(fontsize=7, loc="lower right")
    figure.tight_layout()
    figure.savefig(folder / "read_access.png", dpi=110)

    # SPLIT AND WRITE
    figure, (left, right) = plt.subplots(1, 2, figsize=(8.0, 3.4))
    highest = corner_plot(left, values["bitline_split"], "bitline split at SAE (mV)", 120.0, "limit")
    left.set_ylim(0, max(500.0, 1.15 * highest))
    corner_plot(right, values["write_time"], "write, WL to all nodes flipped (ns)", 2.0, "limit")
    right.set_ylim(0, 2.2)
    right.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(folder / "split_write.png", dpi=110)

    # UPSET RECOVERY
    figure, axis = plt.subplots(figsize=(4.8, 3.4))
    corner_plot(axis, values["snu_recovery"], "worst recovery (ns)")
    for corner in CORNERS:
        points = by_temperature(values["dnu_recovery_ns"], corner)
        axis.plot([t for t, _ in points], [v for _, v in points], marker="x", linestyle=":", color="grey")
    axis.plot([], [], marker="x", linestyle=":", color="grey", label="protected pairs, 15 fC")
    axis.set_ylim(0, 0.4)
    axis.set_title("single nodes at 30 fC (lines), protected pairs (dotted)", fontsize=8)
    axis.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(folder / "upset_recovery.png", dpi=110)


if __name__ == "__main__":
    main()
