"""Plot the count bench's 49 samples: STORE and COL against the count, and
the 48 steps on STORE, for one corner or several. Reads count_samples.txt,
which benches/count.sp writes in each run folder; writes one PNG.

Usage: python3 tools/plot_count.py OUT.png TITLE SAMPLES.txt[=LABEL] ...
"""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_samples(path):
    counts, store, col = [], [], []
    with open(path) as f:
        for line in f:
            if line.startswith("#") or not line.strip():
                continue
            n, s, c = line.split()
            counts.append(int(float(n)))
            store.append(float(s))
            col.append(float(c))
    if len(counts) != 49:
        sys.exit(f"plot_count: expected 49 samples in {path}, found {len(counts)}")
    return counts, store, col


def main():
    if len(sys.argv) < 4:
        sys.exit(__doc__)
    out, title, sources = sys.argv[1], sys.argv[2], sys.argv[3:]
    fig, (ax1, ax2) = plt.subplots(1, 2, figsize=(9, 3.4), dpi=90)
    for src in sources:
        path, _, label = src.partition("=")
        counts, store, col = read_samples(path)
        steps = [1000 * (store[k - 1] - store[k]) for k in range(1, 49)]
        tag = f"{label} " if label else ""
        line = ax1.plot(counts, store, "-", label=f"{tag}STORE")[0]
        ax1.plot(counts, col, "--", color=line.get_color(), label=f"{tag}COL")
        ax2.plot(range(1, 49), steps, ".-", ms=3, color=line.get_color(), label=label or None)
    ax1.set_xlabel("count")
    ax1.set_ylabel("V (COL read with SEL high)")
    ax1.legend(fontsize=7, ncol=2)
    ax1.grid(alpha=0.3)
    ax2.axhspan(7, 13, color="g", alpha=0.08)
    ax2.set_ylim(6, 14)
    ax2.set_xlabel("count")
    ax2.set_ylabel("step on STORE (mV); limit 7 to 13")
    if any("=" in s for s in sources):
        ax2.legend(fontsize=7)
    ax2.grid(alpha=0.3)
    fig.suptitle(title)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    main()
