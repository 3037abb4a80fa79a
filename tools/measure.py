# ----------------------------------------------------------------------------
# measure.py    step, INL and aperture figures from bench samples
# ----------------------------------------------------------------------------
# Usage: python3 tools/measure.py BENCH
# Run as a bench's post script: reads $SIGNOFF_DIR/BENCH_samples.txt and
# prints the bench's figures as "name = value". Anything missing or garbled
# exits 1 with a message on stderr and prints no figure.
#
# The aperture and edges benches print their reference steps first. Under
# REFERENCE_FLOOR_MV a reference event took no packet and a share of it is
# noise, so those benches then print the references alone and exit 0: the
# reference row fails on its figure, and the share rows find no figure.
import math
import os
import sys

FULL_SCALE_COUNTS  = 48
COUNTED_LOW_MV     = 5
COUNTED_HIGH_MV    = 15
REFERENCE_FLOOR_MV = 0.7

# Column reads. The count read back is referred to fixed levels, since a
# sample run knows no other sample: OUT to VREF through C1/C2 = 2 and a
# follower gain of 0.87, COL to VDD - 0.75 V. Only the spread over samples is
# judged, so these levels move the mean and not the sigma.
COLUMN_COUNTS      = [0, 1, 24, 48]
FOLLOWER_GAIN      = 0.87
COLUMN_GAIN        = 2 * FOLLOWER_GAIN
COL_ZERO_BELOW_VDD = 0.75
PACKET_FLOOR_MV    = 1


class SampleError(ValueError):
    pass


# ---- figures ---------------------------------------------------------------

def check_finite(values, what, least):
    values = [float(v) for v in values]
    if len(values) < least:
        raise SampleError(f"{what}: {len(values)} samples, at least {least} needed")
    for index, value in enumerate(values):
        if not math.isfinite(value):
            raise SampleError(f"{what}: sample {index} is {value}")
    return values


def fit_line(x, y):
    x_mean = sum(x) / len(x)
    y_mean = sum(y) / len(y)
    sxx = sum((a - x_mean) ** 2 for a in x)
    sxy = sum((a - x_mean) * (b - y_mean) for a, b in zip(x, y))
    if sxx == 0:
        raise SampleError("line fit: every x is the same")
    return x_mean, y_mean, sxy / sxx


def steps_mv(store_v):
    store_v = check_finite(store_v, "steps_mv", 2)
    return [1000 * (store_v[k - 1] - store_v[k]) for k in range(1, len(store_v))]


def inl_pct(col_v, full_scale_counts=FULL_SCALE_COUNTS, counts=None):
    col_v = check_finite(col_v, "inl_pct", 3)
    if counts is None:
        counts = list(range(len(col_v)))
    if len(counts) != len(col_v):
        raise SampleError(f"inl_pct: {len(counts)} counts for {len(col_v)} levels")
    count_mean, col_mean, slope = fit_line(counts, col_v)
    full_scale = abs(slope) * full_scale_counts
    if full_scale == 0:
        raise SampleError("inl_pct: the best-fit line is flat, no full scale")
    residual = max(abs(v - col_mean - slope * (n - count_mean)) for n, v in zip(counts, col_v))
    return 100 * residual / full_scale


def aperture_pct(step_mv, reference_mv):
    step_mv, reference_mv = check_finite([step_mv, reference_mv], "aperture_pct", 2)
    if reference_mv <= 0:
        raise SampleError(f"aperture_pct: reference step of {reference_mv:g} mV, "
                          "a reference event took no packet")
    return 100 * step_mv / reference_mv


def counted(steps, low_mv=COUNTED_LOW_MV, high_mv=COUNTED_HIGH_MV):
    steps = check_finite(steps, "counted", 1)
    return sum(1 for step in steps if low_mv < step < high_mv)


def worst(values):
    return max(abs(v) for v in check_finite(values, "worst", 1))


# ---- sample files ----------------------------------------------------------
# The first line names the columns after a '#'; later '#' lines are comments.

def read_samples(path, columns, rows=None):
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as error:
        raise SampleError(f"{path}: cannot read ({error.strerror})") from None
    if not lines or not lines[0].startswith("#"):
        raise SampleError(f"{path}:1: no header line naming the columns")

    header = lines[0][1:].split()
    for name in columns:
        if name not in header:
            raise SampleError(f"{path}:1: no column {name} (header names {' '.join(header)})")

    table = {name: [] for name in columns}
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split()
        if len(fields) != len(header):
            raise SampleError(f"{path}:{number}: missing column, {len(fields)} fields "
                              f"where the header names {len(header)}")
        for name in columns:
            text = fields[header.index(name)]
            try:
                value = float(text)
            except ValueError:
                raise SampleError(f"{path}:{number}: {name} is not a number: {text!r}") from None
            if not math.isfinite(value):
                raise SampleError(f"{path}:{number}: {name} is {text}")
            table[name].append(value)

    found = len(table[columns[0]])
    if rows is not None and found != rows:
        raise SampleError(f"{path}: {found} samples, the bench writes {rows}")
    return table


# ---- benches ---------------------------------------------------------------
# Each takes the run folder and returns (name, value) pairs in print order.

def count_figures(folder):
    table = read_samples(os.path.join(folder, "count_samples.txt"), ["store_v", "col_v"], 49)
    steps = steps_mv(table["store_v"])
    col_step_mv = 1000 * abs(fit_line(range(49), table["col_v"])[2])
    return ([("step_mv", step) for step in steps]
            + [("inl_pct",       inl_pct(table["col_v"])),
               ("counted",       counted(steps)),
               ("col_step_mv",   col_step_mv),
               ("step_first_mv", steps[0]),
               ("step_last_mv",  steps[-1])])


def core_figures(folder):
    table = read_samples(os.path.join(folder, "core_samples.txt"), ["store_v"], 49)
    steps = steps_mv(table["store_v"])
    return [("step_first_mv", steps[0]),
            ("step_last_mv",  steps[-1]),
            ("step_min_mv",   min(steps)),
            ("step_max_mv",   max(steps)),
            ("inl_pct",       inl_pct(table["store_v"]))]


def mismatch_figures(folder):
    table = read_samples(os.path.join(folder, "mismatch_samples.txt"), ["events", "store_v"], 2)
    events = table["events"][1] - table["events"][0]
    if events <= 0:
        raise SampleError(f"{events:g} events between the two reads")
    return [("step_mv", steps_mv(table["store_v"])[0] / events)]


def reference_figures(references):
    figures = [("ref_step_mv", step) for step in references]
    if min(references) < REFERENCE_FLOOR_MV:
        figures.append(f"# no shares: a reference step of {min(references):.6g} mV, "
                       f"under {REFERENCE_FLOOR_MV:g} mV, took no packet")
        return figures, False
    return figures, True


def aperture_figures(folder):
    # windows: reference, inside, reference, before, reference, after, reference
    table = read_samples(os.path.join(folder, "aperture_samples.txt"), ["store_v"], 8)
    steps = steps_mv(table["store_v"])
    figures, usable = reference_figures(steps[0::2])
    if not usable:
        return figures
    reference = [(steps[k - 1] + steps[k + 1]) / 2 for k in (1, 3, 5)]
    return figures + [("inside_pct",  aperture_pct(steps[1], reference[0])),
                      ("outside_pct", abs(aperture_pct(steps[3], reference[1]))),
                      ("outside_pct", abs(aperture_pct(steps[5], reference[2])))]


def event_steps(table):
    return [steps_mv(pair)[0] for pair in zip(table["store_before_v"], table["store_after_v"])]


def edges_figures(folder):
    # events: prime, then reference and test in turn, a reference last; tests
    # inside opening, inside closing, before opening, after closing
    table = read_samples(os.path.join(folder, "edges_samples.txt"),
                         ["store_before_v", "store_after_v"], 10)
    steps = event_steps(table)
    references = steps[1::2]
    figures, usable = reference_figures(references)
    if not usable:
        return figures
    if min(references) < 0.95 * max(references):
        raise SampleError("the reference steps differ by more than 5% "
                          f"({min(references):g} to {max(references):g} mV)")
    share = [aperture_pct(steps[2 * k + 2], (references[k] + references[k + 1]) / 2)
             for k in range(4)]
    return figures + [("inside_pct",  share[0]),
                      ("inside_pct",  share[1]),
                      ("outside_pct", abs(share[2])),
                      ("outside_pct", abs(share[3]))]


def pair_figures(folder):
    # reads: before the reference, after it, after event a, after event b
    table = read_samples(os.path.join(folder, "pair_samples.txt"), ["store_v"], 4)
    reference, step_a, step_b = steps_mv(table["store_v"])
    return [("error_pct",   abs(aperture_pct(step_a, reference) - 100)),
            ("error_pct",   abs(aperture_pct(step_b, reference) - 100)),
            ("ref_step_mv", reference)]


def interval_figures(folder):
    # Events 2j and 2j+1 are a and b of pair j+1, and a of an even pair lies
    # outside the gate. The step falls by about 0.1% a count, so each tested
    # step is judged against a line through the six lone steps (events 0, 4,
    # ..., 20) over STORE before the event.
    table = read_samples(os.path.join(folder, "interval_samples.txt"),
                         ["store_before_v", "store_after_v"], 21)
    steps = event_steps(table)
    level = [1000 * v for v in table["store_before_v"]]

    lone_level = level[0::4]
    lone_step  = steps[0::4]
    if min(lone_step) < 1:
        raise SampleError(f"a lone event took no packet ({min(lone_step):g} mV)")
    level_mean, step_mean, slope = fit_line(lone_level, lone_step)
    lone_resid_pct = 100 * max(abs(s - step_mean - slope * (v - level_mean))
                               for v, s in zip(lone_level, lone_step)) / step_mean
    if lone_resid_pct > 0.5:
        raise SampleError(f"the lone steps lie {lone_resid_pct:g} % off their line, "
                          "no common reference")

    def share(event):
        return aperture_pct(steps[event], step_mean + slope * (level[event] - level_mean))

    deviation = [share(2 * j + 1) - 100 for j in range(10)]
    outside   = [share(4 * j + 2) for j in range(5)]

    notes = ["# signed deviation (%), previous event in the gate / outside it"]
    for j, gap in enumerate(["20ns", "60ns", "200ns", "1us", "10us"]):
        notes.append(f"# {gap} {deviation[2 * j]:.6g} / {deviation[2 * j + 1]:.6g}")
    figures = ([("deviation_pct", abs(d)) for d in deviation[2:]]
               + [("deviation_20ns_pct", abs(deviation[0])),
                  ("deviation_20ns_pct", abs(deviation[1])),
                  ("lone_step_mv",       lone_step[0]),
                  ("lone_slope_pct",     100 * slope),
                  ("lone_resid_pct",     lone_resid_pct),
                  ("outside_step_pct",   worst(outside))])
    return notes + figures


def column_figures(folder):
    names = ["count", "store_before_v", "store_after_v", "col_signal_v", "col_reset_v",
             "out_clamp_v", "out_v", "out_final_v"]
    table = read_samples(os.path.join(folder, "column_samples.txt"), names, len(COLUMN_COUNTS))
    if table["count"] != COLUMN_COUNTS:
        raise SampleError(f"frames of {table['count']} counts, the bench reads {COLUMN_COUNTS}")
    out = table["out_v"]
    out_steps = [1000 * (out[0] - out[k]) / n for k, n in enumerate(COLUMN_COUNTS) if n > 0]
    store_steps = [1000 * (b - a) / n for b, a, n in
                   zip(table["store_before_v"], table["store_after_v"], COLUMN_COUNTS) if n > 0]
    if min(out_steps) < PACKET_FLOOR_MV or min(store_steps) < PACKET_FLOOR_MV:
        raise SampleError(f"no packet: OUT steps {out_steps}, STORE steps {store_steps} (mV)")
    out_step = out_steps[-1]
    cds = [r - s for r, s in zip(table["col_reset_v"], table["col_signal_v"])]
    gain = (out[0] - out[-1]) / (cds[-1] - cds[0])
    settle = [100 * abs(v - f) / out_step * 1000 for v, f in zip(out, table["out_final_v"])]
    return ([("out_step_mv", step) for step in out_steps]
            + [("out_inl_pct", inl_pct(out, counts=COLUMN_COUNTS))]
            + [("out_settle_pct", value) for value in settle]
            + [("store_step_mv", step) for step in store_steps]
            + [("column_gain",  gain),
               ("out_zero_mv",  1000 * (out[0] - table["out_clamp_v"][0])),
               ("out_clamp_v",  table["out_clamp_v"][0]),
               ("out_full_v",   out[-1])])


def cds_figures(folder):
    names = ["events", "store_before_v", "store_after_v", "col_signal_v", "col_reset_v",
             "out_v", "vref_v", "vdd_v"]
    row = {name: values[0] for name, values in
           read_samples(os.path.join(folder, "cds_samples.txt"), names, 1).items()}
    events = row["events"]
    if events <= 0:
        raise SampleError(f"{events:g} events in the frame")
    step = (row["store_before_v"] - row["store_after_v"]) / events
    if 1000 * step < PACKET_FLOOR_MV:
        raise SampleError(f"no packet: a mean step of {1000 * step:g} mV")
    count_out = (row["vref_v"] - row["out_v"]) / (COLUMN_GAIN * step)
    count_col = (row["vdd_v"] - COL_ZERO_BELOW_VDD - row["col_signal_v"]) / (FOLLOWER_GAIN * step)
    return [("count_error_out", count_out - events),
            ("count_error_col", count_col - events),
            ("step_mv",         1000 * step),
            ("cds_mv",          1000 * (row["col_reset_v"] - row["col_signal_v"]))]


BENCHES = {
    "column":   column_figures,
    "cds":      cds_figures,
    "count":    count_figures,
    "core":     core_figures,
    "mismatch": mismatch_figures,
    "aperture": aperture_figures,
    "edges":    edges_figures,
    "pair":     pair_figures,
    "interval": interval_figures,
}


# ---- command line ----------------------------------------------------------

def format_line(item):
    if isinstance(item, str):
        return item
    name, value = item
    if isinstance(value, int):
        return f"{name} = {value}"
    return f"{name} = {value:.6g}"


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 tools/measure.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("measure: SIGNOFF_DIR is not set, no run folder to read", file=sys.stderr)
        return 1
    try:
        lines = [format_line(item) for item in BENCHES[argv[1]](folder)]
    except ValueError as error:
        print(f"measure: {argv[1]}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
