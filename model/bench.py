#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bench.py    model bench: tables, model runs, comparison
# ----------------------------------------------------------------------------
# A command bench of signoff: run from the project's root once per corner,
# with SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set.
import math
import os
import random
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from model import characterise  # noqa: E402

MODEL = [os.path.join(ROOT, "model", "olacount_pixel.sv"),
         os.path.join(ROOT, "model", "olacount_column.sv"),
         os.path.join(ROOT, "model", "olacount_pixel_tb.sv")]
PINS = {"rst": 0, "gate": 1, "sel": 2, "photon": 3, "read": 4, "clamp": 5}


class BenchError(Exception):
    pass


# ---- stimulus -----------------------------------------------------------------
# The count frame of benches/count.sp, with a gate window around each event,
# a photon in the dead time of every eighth event and one outside the gate
# after every eighth. Every eighth event also sits in a 2 ns gate, 1 ns or
# 0.2 ns from an edge, and as many photons fall 1 ns or 0.2 ns outside a
# 2 ns gate of their own, so that the model's aperture meets the transistors
# at the edges on the compared frame.
TEST_GATE_NS     = 2.0
INSIDE_NS        = [1.0, 0.2, 1.8]
OUTSIDE_NS       = [-0.2, 2.2, -1.0, 3.0]
OUTSIDE_GATE_NS  = 300.0
COUNT_PERIOD_NS  = 1200.0


def count_frame(counts=48):
    items = [("rst", 0.0, 500.0)]
    for k in range(counts + 1):
        items.append(("sel", 1000.0 + COUNT_PERIOD_NS * k, 1600.0 + COUNT_PERIOD_NS * k))
        items.append(("read", 1580.0 + COUNT_PERIOD_NS * k, 0.0))
    for k in range(1, counts + 1):
        t = 500.0 + COUNT_PERIOD_NS * k
        if k % 8 == 2:
            opening = t - INSIDE_NS[(k // 8) % len(INSIDE_NS)]
            items.append(("gate", opening, opening + TEST_GATE_NS))
        else:
            items.append(("gate", t - 5.0, t + 15.0))
        items.append(("photon", t, 0.0))
        if k % 8 == 4:
            items.append(("photon", t + 3.0, 0.0))
        if k % 8 == 6:
            opening = t + OUTSIDE_GATE_NS
            items.append(("gate", opening, opening + TEST_GATE_NS))
            items.append(("photon", opening + OUTSIDE_NS[(k // 8) % len(OUTSIDE_NS)], 0.0))
        if k % 8 == 0:
            items.append(("photon", t + 200.0, 0.0))
    items.append(("end", 500.0 + COUNT_PERIOD_NS * (counts + 1), 0.0))
    return sorted(items, key=lambda item: item[1])


# The frames of benches/column.sp: reset, events 200 ns apart in one gate,
# the row before read, then this row's CDS read with a reset while SEL is
# high. OUT is read at its sample time, and the run ends there.
COLUMN_COUNTS     = [0, 1, 24, 48]
COLUMN_FRAME_NS   = 16600.0
RESET_END_NS      = 500.0
GATE_NS           = (1500.0, 11300.0)
FIRST_EVENT_NS    = 1600.0
EVENT_PERIOD_NS   = 200.0
PREVIOUS_ROW_NS   = (11400.0, 12700.0)
ROW_SEL_NS        = (12800.0, 16200.0)
CLAMP_FALL_NS     = 13400.0
CLAMP_RISE_NS     = 16300.0
READ_RESET_NS     = (13450.0, 13650.0)
OUT_SAMPLE_NS     = 14150.0
COLUMN_MARGIN_NS  = 50.0


def column_frame(counts=COLUMN_COUNTS):
    items = []
    for frame, events in enumerate(counts):
        t0 = COLUMN_FRAME_NS * frame
        clamp_on = t0 + CLAMP_RISE_NS - COLUMN_FRAME_NS if frame else 0.0
        items += [("rst", t0, t0 + RESET_END_NS),
                  ("gate", t0 + GATE_NS[0], t0 + GATE_NS[1]),
                  ("prev", t0 + PREVIOUS_ROW_NS[0], t0 + PREVIOUS_ROW_NS[1]),
                  ("sel", t0 + ROW_SEL_NS[0], t0 + ROW_SEL_NS[1]),
                  ("clamp", clamp_on, t0 + CLAMP_FALL_NS),
                  ("rst", t0 + READ_RESET_NS[0], t0 + READ_RESET_NS[1]),
                  ("read", t0 + OUT_SAMPLE_NS, 0.0)]
        items += [("photon", t0 + FIRST_EVENT_NS + EVENT_PERIOD_NS * k, 0.0)
                  for k in range(events)]
    last = COLUMN_FRAME_NS * (len(counts) - 1) + OUT_SAMPLE_NS
    items.append(("end", last + COLUMN_MARGIN_NS, 0.0))
    return sorted(items, key=lambda item: item[1])


def write_stimulus(path, items):
    with open(path, "w") as out:
        for kind, t1, t2 in items:
            out.write(f"{kind} {t1:.4f} {t2:.4f}\n")


# Level changes for the model's testbench. A photon is a 2 ps pulse; one
# within 4 ps of the last is the same avalanche and is dropped. The row
# before has no model: its SEL moves COL only while this row's SEL is low.
def write_changes(path, items):
    changes = []
    photons = []
    for kind, t1, t2 in items:
        if kind in ("rst", "gate", "sel", "clamp"):
            changes += [(t1, PINS[kind], 1), (t2, PINS[kind], 0)]
        elif kind == "photon":
            if photons and t1 - photons[-1] < 0.004:
                continue
            photons.append(t1)
            changes += [(t1, PINS[kind], 1), (t1 + 0.002, PINS[kind], 0)]
        elif kind == "read":
            changes.append((t1, PINS[kind], 0))
    changes.sort(key=lambda change: (change[0], change[1]))
    with open(path, "w") as out:
        for t, pin, value in changes:
            out.write(f"{t:.3f} {pin} {value}\n")


# ---- model runs ------------------------------------------------------------------
def run(command, log_path):
    with open(log_path, "w") as log:
        done = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise BenchError(f"{' '.join(command[:2])} failed, see {log_path}")


def build(run_dir):
    icarus = os.path.join(run_dir, "model.vvp")
    run(["iverilog", "-g2012", "-o", icarus] + MODEL, os.path.join(run_dir, "icarus_build.log"))
    obj = os.path.join(run_dir, "verilator")
    run(["verilator", "--binary", "--timing", "-Wno-fatal", "--build-jobs", "1",
         "--top-module", "olacount_pixel_tb", "-Mdir", obj] + MODEL,
        os.path.join(run_dir, "verilator_build.log"))
    return {"icarus": ["vvp", "-n", icarus],
            "verilator": [os.path.join(obj, "Volacount_pixel_tb")]}


def simulate(command, run_dir, name, tables, changes, column=None):
    """Rows of (time, COL, STORE), or with a column table (time, COL, STORE,
    OUT), and the packets counted."""
    out = os.path.join(run_dir, f"{name}.txt")
    log = os.path.join(run_dir, f"{name}.log")
    plusargs = [f"+tables={tables}", f"+changes={changes}", f"+out={out}"]
    if column:
        plusargs.append(f"+column={column}")
    run(command + plusargs, log)
    packets = None
    with open(log) as text:
        for line in text:
            if line.startswith("packets = "):
                packets = int(line.split()[2])
    if packets is None:
        raise BenchError(f"{log} has no packets line")
    return read_columns(out, 4 if column else 3), packets


def read_columns(path, columns):
    if not os.path.exists(path):
        raise BenchError(f"{path} is missing")
    rows = []
    with open(path) as text:
        for number, line in enumerate(text, 1):
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            try:
                values = [float(field) for field in fields[:columns]]
            except ValueError:
                raise BenchError(f"{path}:{number}: not a number: {line.strip()}")
            if len(values) != columns or not all(math.isfinite(v) for v in values):
                raise BenchError(f"{path}:{number}: needs {columns} numbers: {line.strip()}")
            rows.append(values)
    return rows


def read_dead_ns(tables):
    with open(tables) as text:
        for line in text:
            fields = line.split()
            if fields and fields[0] == "dead_ns":
                return float(fields[1])
    raise BenchError(f"{tables} has no dead_ns")


# ---- Poisson trains ---------------------------------------------------------------
# Gate open throughout. Every photon found in recovery restarts it, a little
# short of a full restart, so the counted rate lies slightly above
# m = n exp(-n tau).
def poisson_train(rate_per_ns, arrivals, seed):
    draw = random.Random(seed)
    items = [("gate", 100.0, 0.0)]
    t = 200.0
    for _ in range(arrivals):
        t += draw.expovariate(rate_per_ns)
        items.append(("photon", t, 0.0))
    items[0] = ("gate", 100.0, t + 100.0)
    items.append(("read", t + 50.0, 0.0))
    return items


# A fixed-seed burst at n x tau = 1 in one long gate, on the transistors and
# on the model: STORE's drop shows whether arrivals in recovery restart it.
def burst(dead_ns, arrivals=60, seed=3):
    draw = random.Random(seed)
    t = 1520.0
    photons = []
    for _ in range(arrivals):
        # two photons closer than the bench's photon pulse are one avalanche
        if not photons or t - photons[-1][1] >= 0.1:
            photons.append(("photon", t, 0.0))
        t += draw.expovariate(1.0 / dead_ns)
    items = [("rst", 0.0, 500.0), ("read", 1450.0, 0.0), ("gate", 1500.0, t + 20.0)]
    items += photons
    items += [("read", t + 500.0, 0.0), ("end", t + 520.0, 0.0)]
    return sorted(items, key=lambda item: item[1])


# ---- comparison ------------------------------------------------------------------
# Rows are (time, COL, STORE). The COL error is the largest over the frame's
# reads; a step's residual is taken where STORE fell by more than 5 mV on the
# transistors, against that step.
STEP_FLOOR_V = 0.005


def compare(transistor, model, name="model"):
    if len(model) != len(transistor):
        raise BenchError(f"{name}: {len(model)} reads against {len(transistor)} on transistors")
    if not transistor:
        raise BenchError(f"{name}: no reads to compare")
    error = max(abs(md[1] - tr[1]) for tr, md in zip(transistor, model))
    residuals = [abs((md0[1] - md1[1]) - (tr0[1] - tr1[1])) / abs(tr0[1] - tr1[1])
                 for tr0, tr1, md0, md1 in zip(transistor, transistor[1:], model, model[1:])
                 if tr0[2] - tr1[2] > STEP_FLOOR_V]
    if not residuals:
        raise BenchError(f"{name}: no step of more than {1000 * STEP_FLOOR_V:g} mV on transistors")
    return 1000 * error, 100 * max(residuals)


# Rows are (time, COL, STORE, OUT), one a frame at OUT's sample time.
def compare_out(transistor, model, name="model"):
    if len(model) != len(transistor):
        raise BenchError(f"{name}: {len(model)} OUT reads against {len(transistor)} on transistors")
    if not transistor:
        raise BenchError(f"{name}: no OUT reads to compare")
    for tr, md in zip(transistor, model):
        if abs(tr[0] - md[0]) > 0.001:
            raise BenchError(f"{name}: OUT read at {md[0]:g} ns against {tr[0]:g} ns on transistors")
    return 1000 * max(abs(md[3] - tr[3]) for tr, md in zip(transistor, model))


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (run_dir and header and netlist):
        raise BenchError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")

    # The column frame on transistors needs no tables and is the bench's
    # longest run, so it runs beside the rest from the start.
    reads = column_frame()
    column_dir = os.path.join(run_dir, "column")
    os.makedirs(column_dir, exist_ok=True)
    column_stimulus = os.path.join(column_dir, "stimulus.txt")
    write_stimulus(column_stimulus, reads)
    with ThreadPoolExecutor(1) as background:
        column_replay = background.submit(characterise.replay, column_dir, header, netlist,
                                          column_stimulus, True)
        try:
            figures(run_dir, header, netlist, reads, column_dir, column_replay)
        finally:
            characterise.STOP.set()


def figures(run_dir, header, netlist, reads, column_dir, column_replay):
    # transistor tables
    characterise.characterise(run_dir, header, netlist)
    tables = os.path.join(run_dir, "tables.txt")
    column = os.path.join(run_dir, "column.txt")
    dead_ns = read_dead_ns(tables)

    # independent count on transistors
    frame = count_frame()
    stimulus = os.path.join(run_dir, "stimulus.txt")
    write_stimulus(stimulus, frame)
    characterise.replay(run_dir, header, netlist, stimulus)
    transistor = read_columns(os.path.join(run_dir, "transistor_col.txt"), 3)

    # the model on the same frame, in both simulators
    changes = os.path.join(run_dir, "count_changes.txt")
    write_changes(changes, frame)
    sims = build(run_dir)
    results = {name: simulate(command, run_dir, f"model_col_{name}", tables, changes, column)
               for name, command in sims.items()}

    for name, (rows, packets) in results.items():
        error_mv, residual_pct = compare(transistor, rows, name)
        with open(os.path.join(run_dir, f"compare_{name}.txt"), "w") as out:
            out.write("# count col_transistor_v col_model_v error_mv\n")
            for count, (tr, md) in enumerate(zip(transistor, rows)):
                out.write(f"{count} {tr[1]:.6f} {md[1]:.6f} {1000 * (md[1] - tr[1]):.3f}\n")
        print(f"error_mv = {error_mv:.4g}")
        print(f"step_residual_pct = {residual_pct:.4g}")
        print(f"packets_{name} = {packets}")

    # the column frame's OUT, in both simulators
    column_replay.result()
    transistor_out = read_columns(os.path.join(column_dir, "transistor_out.txt"), 4)
    column_changes = os.path.join(column_dir, "changes.txt")
    write_changes(column_changes, reads)
    for name, command in sims.items():
        rows, _ = simulate(command, column_dir, f"model_out_{name}", tables, column_changes,
                           column)
        out_error_mv = compare_out(transistor_out, rows, name)
        with open(os.path.join(run_dir, f"compare_column_{name}.txt"), "w") as out:
            out.write("# count col_transistor_v col_model_v out_transistor_v out_model_v "
                      "error_mv\n")
            for count, tr, md in zip(COLUMN_COUNTS, transistor_out, rows):
                out.write(f"{count} {tr[1]:.6f} {md[1]:.6f} {tr[3]:.6f} {md[3]:.6f} "
                          f"{1000 * (md[3] - tr[3]):.3f}\n")
        print(f"out_error_mv = {out_error_mv:.4g}")

    differ = max(abs(a[1] - b[1]) + abs(a[2] - b[2])
                 for a, b in zip(results["icarus"][0], results["verilator"][0]))
    print(f"simulators_differ_mv = {1000 * differ:.4g}")
    print(f"dead_time_ns = {dead_ns:.4g}")
    with open(os.path.join(run_dir, "recovery_ns.txt")) as note:
        print(f"anode_recovery_ns = {float(note.read()):.4g}")

    # burst on both
    items = burst(dead_ns)
    burst_dir = os.path.join(run_dir, "burst")
    os.makedirs(burst_dir, exist_ok=True)
    write_stimulus(os.path.join(burst_dir, "stimulus.txt"), items)
    characterise.replay(burst_dir, header, netlist, os.path.join(burst_dir, "stimulus.txt"))
    on_transistors = read_columns(os.path.join(burst_dir, "transistor_col.txt"), 3)
    write_changes(os.path.join(burst_dir, "changes.txt"), items)
    on_model, packets = simulate(sims["icarus"], burst_dir, "model", tables,
                                 os.path.join(burst_dir, "changes.txt"))
    drop_transistor = on_transistors[0][2] - on_transistors[-1][2]
    drop_model = on_model[0][2] - on_model[-1][2]
    print(f"burst_drop_transistor_mv = {1000 * drop_transistor:.4g}")
    print(f"burst_drop_model_mv = {1000 * drop_model:.4g}")
    print(f"burst_packets_model = {packets}")
    print(f"burst_error_mv = {1000 * abs(drop_model - drop_transistor):.4g}")

    # Poisson trains, fixed seeds
    for index, load in enumerate((0.5, 1.0, 2.0)):
        arrivals = 200000
        items = poisson_train(load / dead_ns, arrivals, seed=7 + index)
        path = os.path.join(run_dir, f"poisson_{index}_changes.txt")
        write_changes(path, items)
        _, packets = simulate(sims["verilator"], run_dir, f"poisson_{index}", tables, path)
        os.remove(path)
        expected = arrivals * math.exp(-load)
        departure = 100 * (packets - expected) / expected
        print(f"poisson_departure_pct = {abs(departure):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, RuntimeError, ValueError, OSError) as error:
        print(f"ERROR: model bench: {error}", file=sys.stderr)
        sys.exit(1)
