# ----------------------------------------------------------------------------
# plot_column.py    OUT against the count, and one CDS read
# ----------------------------------------------------------------------------
# Usage: python3 tools/plot_column.py OUT.png TITLE RUN_DIR=LABEL ...
# Each RUN_DIR is a column bench run folder (benches/column.sp); the read's
# waveforms come from the first one, its 48-count frame.
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

FRAME_US  = 16.6
LAST      = 3
READ_US   = (11.2, 16.4)
SIGNALS   = ["sel", "clamp", "rst", "col", "out"]


def numbers(path, columns):
    rows = []
    with open(path) as f:
        for line in f:
            if line.startswith("#") or not line.strip():
                continue
            fields = [float(x) for x in line.split()]
            if len(fields) != columns:
                sys.exit(f"plot_column: {path}: {len(fields)} fields where {columns} were written")
            rows.append(fields)
    if not rows:
        sys.exit(f"plot_column: {path} holds no rows")
    return rows


def main():
    if len(sys.argv) < 4:
        sys.exit("usage: python3 tools/plot_column.py OUT.png TITLE RUN_DIR=LABEL ...")
    out, title, sources = sys.argv[1], sys.argv[2], sys.argv[3:]
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(9, 3.4), dpi=90)

    # ---- OUT against the count
    for source in sources:
        folder, _, label = source.partition("=")
        rows = numbers(os.path.join(folder, "column_samples.txt"), 8)
        counts = [row[0] for row in rows]
        ax1.plot(counts, [row[6] for row in rows], "o-", ms=3, label=label or None)
    ax1.set_xlabel("count")
    ax1.set_ylabel("OUT after CDS (V)")
    ax1.grid(alpha=0.3)
    ax1.legend(fontsize=7)

    # ---- one read, the 48-count frame of the first run
    folder = sources[0].partition("=")[0]
    rows = numbers(os.path.join(folder, "column_read.txt"), 1 + len(SIGNALS))
    t0 = LAST * FRAME_US
    window = [row for row in rows if READ_US[0] <= 1e6 * row[0] - t0 <= READ_US[1]]
    time_us = [1e6 * row[0] - t0 for row in window]
    for index, name in enumerate(SIGNALS, start=1):
        style = "-" if name in ("col", "out") else ":"
        ax2.plot(time_us, [row[index] for row in window], style, label=name.upper())
    ax2.set_xlabel("time in the frame (us)")
    ax2.set_ylabel("V")
    ax2.grid(alpha=0.3)
    ax2.legend(fontsize=7, ncol=3, loc="center left")

    fig.suptitle(title)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    main()
