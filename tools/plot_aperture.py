#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_aperture.py    step against event time at the gate edges
# ----------------------------------------------------------------------------
# Reads the open and close tables that the model bench measured on the
# transistors at each corner: plot_aperture.py OUT.png TITLE RUNS
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_hot", "fs_hot"]


def read_edge(path, name):
    with open(path) as text:
        lines = [line.split() for line in text if line.strip()]
    for index, fields in enumerate(lines):
        if fields[0] == name:
            rows = int(fields[1])
            table = [(float(a), float(b)) for a, b in lines[index + 1:index + 1 + rows]]
            if len(table) != rows:
                raise SystemExit(f"plot_aperture: {path}: {name} table cut short")
            return table
    raise SystemExit(f"plot_aperture: {path}: no {name} table")


def main():
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_aperture.py OUT.png TITLE RUNS")
    out, title, runs = sys.argv[1:]
    figure, axes = plt.subplots(1, 2, figsize=(7, 3.2), sharey=True)
    for corner in CORNERS:
        path = os.path.join(runs, corner, "tables.txt")
        if not os.path.exists(path):
            raise SystemExit(f"plot_aperture: {path} is missing")
        for axis, name in zip(axes, ("open", "close")):
            table = read_edge(path, name)
            axis.plot([t for t, _ in table], [100 * share for _, share in table],
                      "o-", markersize=3, linewidth=1, label=corner)
    # the tables reach 20 ns past the opening and 30 ns before the closing;
    # the plot keeps to the edges themselves
    for axis, edge, window in zip(axes, ("opening", "closing"), ((-1.2, 2.2), (-2.2, 1.2))):
        axis.set_xlim(*window)
        axis.axvline(0, color="grey", linestyle=":", linewidth=1)
        axis.set_xlabel(f"photon time from the {edge} edge (ns)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("step (% of a full step)")
    axes[1].legend(fontsize=7)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=110)


if __name__ == "__main__":
    main()
