# ----------------------------------------------------------------------------
# characterise.py          transistor tables and replay for the model bench
# ----------------------------------------------------------------------------
import math
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import measure

PIXEL       = "cells/olacount_pixel.spice"
READOUT     = "cells/olacount_readout.spice"
COLUMN      = "cells/olacount_column.spice"
BENCH_PARTS = {
    "pixel":  ["benches/lib/spad.spice", "benches/lib/sources.spice",
               "benches/lib/frame.spice"],
    "column": ["benches/lib/spad.spice", "benches/lib/sources.spice",
               "benches/lib/column_frame.spice"],
    "alone":  ["benches/lib/sources.spice"],
}

# The same init lines as signoff's own runs.
SPICEINIT = [
    "set num_threads=1",
    "set ng_nomodcheck",
    "set norefvalue",
    "set numdgt=10",
    "set ngbehavior=hsa",
]

MAX_PARALLEL  = 2
SENTINEL      = -999
NS_PER_US     = 1000.0

# Every deck of a bench, from whichever thread, takes one of these slots, so
# that at most MAX_PARALLEL ngspice processes run at once; STOP ends them all.
SLOTS = threading.BoundedSemaphore(MAX_PARALLEL)
STOP  = threading.Event()

# meas cannot find a value at the stop time itself, so the replay runs a
# little past its last read.
END_MARGIN_NS = 1.0

# ---- source shapes (ns) ----------------------------------------------------
EDGE_NS         = 0.1
PHOTON_RISE_NS  = 0.02
PHOTON_WIDTH_NS = 0.05

# ---- level runs (ns) -------------------------------------------------------
# One run per STORE level: reset (or .ic), a 2 us hold, a SEL pulse, then one
# event in a reference gate. Every read is made with SEL low. The anode's
# recovery is timed at ANODE_LEVEL_V on its way up and back down; the decks
# probe only the pixel's ports and its nets store, p and p_n, whose names
# survive an extracted tile.
# After SEL's fall the column's sink takes COL down from as high as 1.32 V
# (ff_hot, reset level), and STORE follows COL through the follower's gate
# until COL settles some 0.6 us later. The reads after the pulse wait 1.05 us:
# at 0.55 us the residue read 0.127 mV against a settled 0 (ff_hot).
LEVEL_COUNT     = 8
LEVEL_SPAN_V    = 1.2
RESET_FALL_NS   = 500.0
HOLD_START_NS   = 1500.0
HOLD_END_NS     = 3500.0
SEL_ON_NS       = 3600.0
SEL_OFF_NS      = 4200.0
COL_READ_NS     = 4180.0
SEL_SETTLED_NS  = 5250.0
STEP_BEFORE_NS  = 5290.0
GATE_ON_NS      = 5300.0
PHOTON_NS       = 5320.0
GATE_OFF_NS     = 5350.0
STEP_AFTER_NS   = 5700.0
LEVEL_STOP_NS   = 5710.0
ANODE_LEVEL_V   = 0.5

# ---- aperture runs (ns) ----------------------------------------------------
# Windows 200 ns apart keep each event out of the last one's dead time. The
# first window only primes the pixel; references then alternate with tests,
# so every test sits between two references at its own STORE level. A test
# keeps the reference's distance to the edge that it does not test (20 ns
# after the opening, 30 ns before the closing), so each table holds one edge
# alone and reads 1 at the reference by definition. The extracted tile's
# packet follows the opening edge by up to 2% for some 20 ns (ff_hot), so
# the opening table runs on towards the reference, and past it: an event
# 80 ns or more into a long gate takes 0.3% less than the reference (ss_cold).
# A window that closes before its event's shaper has re-armed leaves the
# gate latch slow to open the next window: 0.2 ns after that opening an
# event takes 0.8% less than after a window closed later (ss_cold, 1.2 us
# apart). The held table is the opening table measured so, each reference
# closing HELD_CLOSE_NS after its photon, inside the dead time at every
# corner.
APERTURE_OFFSETS_NS = {
    "open":  [-1.0, -0.5, -0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3, 0.5, 1.0, 2.0, 3.0, 5.0, 10.0,
              40.0, 80.0],
    "close": [-1.0, -0.5, -0.3, -0.2, -0.1, 0.0, 0.1, 0.2, 0.3, 0.5, 1.0],
    "held":  [-0.2, -0.1, 0.0, 0.1, 0.2, 0.3, 0.5, 1.0, 2.0, 5.0],
}
HELD_CLOSE_NS       = 5.0
FIRST_WINDOW_NS     = 1500.0
WINDOW_NS           = 200.0
READ_LEAD_NS        = 50.0
REFERENCE_GATE_NS   = 50.0
REFERENCE_PHOTON_NS = 20.0


# ============================================================================
# Decks and runs
# ============================================================================

def _holds(text, subckt):
    return re.search(rf"^\s*\.subckt\s+{subckt}\s", text, re.IGNORECASE | re.MULTILINE) is not None


def includes(header, netlist, frame="pixel"):
    """Files a deck includes: the frame's parts, and each cell's own wiring
    where the netlist does not already hold it (the pixel as an extracted
    tile, the column block, the followers of the column's other rows)."""
    with open(netlist) as text:
        cells = text.read()
    parts = list(BENCH_PARTS[frame])
    if frame != "alone" and not _holds(cells, "olacount_pixel"):
        parts.insert(0, PIXEL)
    if frame == "column" and not _holds(cells, "olacount_readout"):
        parts.append(READOUT)
    if not _holds(cells, "olacount_column"):
        parts.append(COLUMN)
    return [os.path.abspath(header), os.path.abspath(netlist)] + \
        [os.path.join(ROOT, part) for part in parts]


def _deck(run_dir, name, header, netlist, title, body, frame="pixel"):
    lines = [f"OLACOUNT model bench: {title}"]
    lines += [f".include {path}" for path in includes(header, netlist, frame)]
    lines += body + [".end", ""]
    path = os.path.join(run_dir, name + ".sp")
    with open(path, "w") as deck:
        deck.write("\n".join(lines))
    return name


def _check_log(run_dir, name, returncode):
    log_path = os.path.join(run_dir, name + ".log")
    with open(log_path) as log:
        text = log.read()
    if returncode != 0:
        raise RuntimeError(f"ngspice failed on {name}.sp (exit {returncode}), see {log_path}")
    for marker in ("simulation(s) aborted", "Timestep too small", "no such vector",
                   "doAnalyses", "could not find a valid modelname"):
        if marker in text:
            raise RuntimeError(f"ngspice on {name}.sp: '{marker}', see {log_path}")
    return text


def _run(run_dir, names):
    """Run the decks, at most two ngspice processes at once; return their logs."""
    with open(os.path.join(run_dir, ".spiceinit"), "w") as init:
        init.write("\n".join(SPICEINIT) + "\n")
    pending = list(names)
    active = {}
    logs = {}
    try:
        while pending or active:
            if STOP.is_set():
                raise RuntimeError(f"runs in {run_dir} stopped")
            while pending and len(active) < MAX_PARALLEL and SLOTS.acquire(blocking=False):
                name = pending.pop(0)
                try:
                    with open(os.path.join(run_dir, name + ".log"), "w") as log:
                        active[name] = subprocess.Popen(
                            ["ngspice", "-b", name + ".sp"], cwd=run_dir,
                            stdout=log, stderr=subprocess.STDOUT)
                except OSError:
                    SLOTS.release()
                    raise
            for name, process in list(active.items()):
                if process.poll() is not None:
                    del active[name]
                    SLOTS.release()
                    logs[name] = _check_log(run_dir, name, process.returncode)
            time.sleep(0.1)
    finally:
        for process in active.values():
            process.kill()
            process.wait()
            SLOTS.release()
    return logs


def _results(log, name, expected):
    """Values printed as r_* by the deck; every expected one must be there and measured."""
    values = {}
    for match in re.finditer(r"^(r_\w+)\s*=\s*(\S+)\s*$", log, re.MULTILINE):
        values[match.group(1)] = float(match.group(2))
    for key in expected:
        if key not in values:
            raise RuntimeError(f"{name}.sp: result {key} was not printed")
        value = values[key]
        if value == SENTINEL or not math.isfinite(value):
            raise RuntimeError(f"{name}.sp: measure {key} failed")
    return values


def _find(key, vector, t_ns):
    return [f"let {key} = {SENTINEL}",
            f"meas tran {key} FIND {vector} AT={t_ns:.6f}n",
            f"print {key}"]


def _store_base(key, t_ns):
    """STORE reads as offsets from a base: meas keeps only 7 digits of a value."""
    return [f"let {key} = {SENTINEL}",
            f"meas tran {key} FIND v(xdut.store) AT={t_ns:.6f}n",
            f"print {key}",
            f"let store_offset = v(xdut.store) - {key}"]


def _peak(key, vector, from_ns, to_ns):
    return [f"let {key} = {SENTINEL}",
            f"meas tran {key} MAX {vector} FROM={from_ns:.6f}n TO={to_ns:.6f}n",
            f"print {key}"]


# ---- PWL sources -----------------------------------------------------------

def _pwl(source, node, points):
    previous = None
    for t_ns, _ in points:
        if previous is not None and t_ns <= previous:
            raise ValueError(f"{source}: PWL point at {t_ns:g} ns does not follow "
                             f"{previous:g} ns (items overlap or lie closer than an edge)")
        previous = t_ns
    lines = [f"{source} {node} 0 PWL("]
    for t_ns, value in points:
        lines.append(f"+ {t_ns:.6f}n {value}")
    lines.append("+ )")
    return lines


def _pulse_points(intervals, high):
    """0/high levels with 100 ps edges centred on each (on, off) pair."""
    half = EDGE_NS / 2
    points = [(0.0, "0")]
    for on_ns, off_ns in sorted(intervals):
        if off_ns <= on_ns:
            raise ValueError(f"pulse from {on_ns:g} to {off_ns:g} ns ends before it starts")
        if on_ns <= half and len(points) == 1:
            points = [(0.0, high)]
        else:
            points += [(on_ns - half, "0"), (on_ns + half, high)]
        points += [(off_ns - half, high), (off_ns + half, "0")]
    return points


def _reset_points(high):
    """RST released as the count bench releases it."""
    return [(0.0, high), (RESET_FALL_NS, high), (RESET_FALL_NS + EDGE_NS, "0")]


def _photon_points(times_ns):
    rise = PHOTON_RISE_NS / 2
    points = [(0.0, "0")]
    for t_ns in sorted(times_ns):
        points += [(t_ns - rise, "0"), (t_ns + rise, "1"),
                   (t_ns + PHOTON_WIDTH_NS, "1"), (t_ns + PHOTON_WIDTH_NS + 2 * rise, "0")]
    return points


# ============================================================================
# Level runs: reset level, step, droop, source follower
# ============================================================================

def vbs_node(netlist):
    """VBS inside the pixel: a flat net of the extracted tile, or the shaper's
    own net in the schematic."""
    with open(netlist) as text:
        flat = re.search(r"\bxsh_vbs\b", text.read(), re.IGNORECASE) is not None
    return "v(xdut.xsh_vbs)" if flat else "v(xdut.xsh.vbs)"


def _level_deck(run_dir, header, netlist):
    # The VBS tie's release leaves VBS a little off VB, which moves T_W by
    # about 1% and decays over milliseconds. Levels below the reset level
    # start by .ic with RST low, so they take VBS as level 0 had it after its
    # real reset, and so share the state of a frame.
    vbs = vbs_node(netlist)
    body = [".param store_level = {vdd}",
            ".param reset_high  = {vdd}",
            ".param vbs_level   = 0.5",
            f".ic v(xdut.store)={{store_level}} {vbs}={{vbs_level}}",
            "",
            "* ---- sources"]
    body += _pwl("VRST", "rsrc", _reset_points("{reset_high}"))
    body += _pwl("VGATE", "gsrc", _pulse_points([(GATE_ON_NS, GATE_OFF_NS)], "{vdd}"))
    body += _pwl("VSEL", "ssrc", _pulse_points([(SEL_ON_NS, SEL_OFF_NS)], "{vdd}"))
    body += _pwl("VPH", "ph", _photon_points([PHOTON_NS]))
    body += ["", ".control"]

    reads = {
        "hold_start": ("store_offset", HOLD_START_NS),
        "hold_end":   ("store_offset", HOLD_END_NS),
        "col":        ("v(col)",       COL_READ_NS),
        "sel_after":  ("store_offset", SEL_SETTLED_NS),
        "before":     ("store_offset", STEP_BEFORE_NS),
        "after":      ("store_offset", STEP_AFTER_NS),
    }
    level_step = LEVEL_SPAN_V / (LEVEL_COUNT - 1)
    expected = ["r_anode_rise", "r_anode_back"]
    for level in range(LEVEL_COUNT):
        body += ["", f"* ---- level {level}"]
        if level == 0:
            # the tie holds VBS at VB through level 0's reset: start it there
            body += ["op",
                     "let vb_dc = v(iref)",
                     "set vbs_dc = \"$&vb_dc\"",
                     "destroy all",
                     "alterparam vbs_level = $vbs_dc",
                     "reset"]
        else:
            body += [f"alterparam store_level = $store_level_{level}",
                     "alterparam reset_high = 0",
                     "alterparam vbs_level = $vbs_after_reset",
                     "reset"]
        body += [f"save v(xdut.store) v(col) v(anode) {vbs}",
                 f"tran 100p {LEVEL_STOP_NS:.6f}n 0 10n"]
        body += _store_base(f"r_base_{level}", HOLD_START_NS)
        for key, (vector, t_ns) in reads.items():
            body += _find(f"r_{key}_{level}", vector, t_ns)
        body += _peak(f"r_peak_{level}", "v(anode)", PHOTON_NS, PHOTON_NS + 10)
        expected += [f"r_{key}_{level}" for key in ["base", "peak", *reads]]

        if level == 0:
            body += _find("r_vbs_0", vbs, STEP_BEFORE_NS)
            body += ["set vbs_after_reset = \"$&r_vbs_0\""]
            expected.append("r_vbs_0")

            # Levels below the reset level follow the measured reset level.
            for lower in range(1, LEVEL_COUNT):
                body += [f"let store_level = r_base_0 + r_hold_start_0 - {lower * level_step:.9g}",
                         f"set store_level_{lower} = \"$&store_level\""]

            # the anode's recovery, the pair sweep's anchor
            body += [f"let r_anode_rise = {SENTINEL}",
                     f"meas tran r_anode_rise WHEN v(anode)={ANODE_LEVEL_V:g} RISE=1 "
                     f"TD={GATE_ON_NS:.6f}n",
                     f"let r_anode_back = {SENTINEL}",
                     f"meas tran r_anode_back WHEN v(anode)={ANODE_LEVEL_V:g} FALL=1 "
                     f"TD={PHOTON_NS + 1:.6f}n",
                     "print r_anode_rise r_anode_back"]
        body.append("destroy all")
    body += [".endc"]
    return _deck(run_dir, "levels", header, netlist, "STORE levels", body), expected


def level_tables(values):
    hold_us = (HOLD_END_NS - HOLD_START_NS) / NS_PER_US
    step, droop, follower = [], [], []
    for level in range(LEVEL_COUNT):
        peak = values[f"r_peak_{level}"]
        if peak < 0.5:
            raise RuntimeError(f"levels.sp: no avalanche at level {level} (anode peak {peak:g} V)")
        base = values[f"r_base_{level}"]
        store = {key: base + values[f"r_{key}_{level}"]
                 for key in ("hold_start", "hold_end", "sel_after", "before", "after")}

        slope = (store["hold_end"] - store["hold_start"]) / hold_us
        droop.append(((store["hold_start"] + store["hold_end"]) / 2, slope))

        residue = (store["sel_after"] - store["hold_end"]
                   - slope * (SEL_SETTLED_NS - HOLD_END_NS) / NS_PER_US)
        follower.append((store["hold_end"], values[f"r_col_{level}"], residue))

        # STORE droops between the two reads too: keep that out of the step
        size = (store["before"] - store["after"]
                + slope * (STEP_AFTER_NS - STEP_BEFORE_NS) / NS_PER_US)
        step.append((store["before"], size))

    reset_v = values["r_base_0"] + values["r_hold_start_0"]
    recovery_ns = (values["r_anode_back"] - values["r_anode_rise"]) * 1e9
    return reset_v, recovery_ns, step, droop, follower


# ============================================================================
# Drift runs: the step against the time since a reset
# ============================================================================
# The VBS tie's release leaves VBS up to 2.1 mV under VB, and the pseudo-
# resistor takes it back over tens of microseconds at 85 C and milliseconds
# when cold; T_W, and with it the step, follows. The step table holds VBS as
# it stands at its own event, 4.82 us after a reset. One run takes a real
# reset and then lone events in reference gates at DRIFT_TIMES_US after RST's
# fall, SEL low, and refers each step to the step table at its own level.
DRIFT_TIMES_US = [1.2, 2.5, (PHOTON_NS - RESET_FALL_NS) / NS_PER_US, 8.0, 13.0, 20.0, 30.0,
                  45.0, 60.0, 80.0]


def drift_photons_ns():
    return [RESET_FALL_NS + t_us * NS_PER_US for t_us in DRIFT_TIMES_US]


def _drift_deck(run_dir, header, netlist):
    photons = drift_photons_ns()
    gate_lead = PHOTON_NS - GATE_ON_NS
    gate_tail = GATE_OFF_NS - PHOTON_NS
    before = PHOTON_NS - STEP_BEFORE_NS
    after = STEP_AFTER_NS - PHOTON_NS
    body = ["* ---- sources",
            "VSEL  ssrc 0 0"]
    body += _pwl("VRST", "rsrc", _reset_points("{vdd}"))
    body += _pwl("VGATE", "gsrc", _pulse_points(
        [(t_ns - gate_lead, t_ns + gate_tail) for t_ns in photons], "{vdd}"))
    body += _pwl("VPH", "ph", _photon_points(photons))
    body += ["", ".control",
             "save v(xdut.store) v(anode)",
             f"tran 100p {photons[-1] + after + 10:.6f}n 0 10n"]
    body += _store_base("r_base", photons[0] - before)
    expected = ["r_base"]
    for index, t_ns in enumerate(photons):
        body += _find(f"r_before_{index}", "store_offset", t_ns - before)
        body += _find(f"r_after_{index}", "store_offset", t_ns + after)
        body += _peak(f"r_peak_{index}", "v(anode)", t_ns, t_ns + 10)
        expected += [f"r_{key}_{index}" for key in ("before", "after", "peak")]
    body += [".endc"]
    return _deck(run_dir, "drift", header, netlist, "steps after a reset", body), expected


def interpolate(table, x):
    """A table's y at x, linear between rows and held flat beyond the end
    rows, as the model reads it."""
    if len(table) == 1:
        return table[0][1]
    rows = sorted(table)
    if x <= rows[0][0]:
        return rows[0][1]
    for (x0, y0), (x1, y1) in zip(rows, rows[1:]):
        if x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    return rows[-1][1]


def drift_table(values, step, droop):
    """The step's relative change against the time since RST fell (us): each
    event's step, the droop between its reads taken out, against the step
    table at its level."""
    span_us = (STEP_AFTER_NS - STEP_BEFORE_NS) / NS_PER_US
    table = []
    for index, t_us in enumerate(DRIFT_TIMES_US):
        peak = values[f"r_peak_{index}"]
        if peak < 0.5:
            raise RuntimeError(f"drift.sp: no avalanche at {t_us:g} us (anode peak {peak:g} V)")
        before = values["r_base"] + values[f"r_before_{index}"]
        after = values["r_base"] + values[f"r_after_{index}"]
        size = before - after + interpolate(droop, before) * span_us
        tabled = interpolate(step, before)
        if tabled <= 0:
            raise RuntimeError(f"drift.sp: the step table holds {tabled:g} V at {before:g} V")
        table.append((t_us, size / tabled - 1))
    return table


# ============================================================================
# Read reset: RST pulsed while SEL is high
# ============================================================================
# The timing of the column bench: SEL 650 ns ahead of a 200 ns reset, SEL's
# fall 550 ns after it. STORE is read twice once SEL is low and COL has
# settled, and the level is carried back to the reset's fall on the droop
# between the two reads. A first read 0.5 us after SEL's fall caught COL's
# tail at ff_hot and put the level 0.9 mV high.
READ_SEL_ON_NS     = 1000.0
READ_RESET_ON_NS   = 1650.0
READ_RESET_OFF_NS  = 1850.0
READ_SEL_OFF_NS    = 2400.0
READ_STORE_NS      = 3450.0
READ_STORE_LATE_NS = 4450.0
READ_STOP_NS       = 4460.0


def _read_reset_deck(run_dir, header, netlist):
    body = ["* ---- sources",
            "VGATE gsrc 0 0",
            "VPH   ph   0 0"]
    body += _pwl("VRST", "rsrc", _pulse_points(
        [(0.0, RESET_FALL_NS), (READ_RESET_ON_NS, READ_RESET_OFF_NS)], "{vdd}"))
    body += _pwl("VSEL", "ssrc", _pulse_points([(READ_SEL_ON_NS, READ_SEL_OFF_NS)], "{vdd}"))
    body += ["", ".control",
             "save v(xdut.store)",
             f"tran 100p {READ_STOP_NS:.6f}n 0 10n"]
    body += _store_base("r_reset_sel", READ_STORE_NS)
    body += _find("r_reset_sel_late", "store_offset", READ_STORE_LATE_NS)
    body += [".endc"]
    expected = ["r_reset_sel", "r_reset_sel_late"]
    return _deck(run_dir, "read_reset", header, netlist, "reset with SEL high", body), expected


def read_reset(values):
    """The SEL-low level that a reset with SEL high leaves, at the reset's fall."""
    slope = values["r_reset_sel_late"] / (READ_STORE_LATE_NS - READ_STORE_NS)
    return values["r_reset_sel"] - slope * (READ_STORE_NS - READ_RESET_OFF_NS)


# ============================================================================
# Column block alone: clamp level and OUT against COL's change
# ============================================================================
# COL comes from a source through 30 kohm, about the follower's own output
# resistance, with the line's 0.3 pF. Each cycle clamps with COL dV below its
# top level, steps COL up to the top as the read reset does, 250 ns after
# CLAMP's fall, and reads OUT 500 ns later, so that OUT is read 750 ns after
# the fall as in the column bench. The top level at the source is VDD - 0.69
# V, which leaves COL near the reset read's level (about VDD - 0.75 V) once
# the sink's 2 uA has crossed the 30 kohm. The table holds OUT against COL's
# change as measured, so the sink's own slope does not enter it.
COLUMN_STEPS_V       = [round(-0.05 + 0.05 * k, 3) for k in range(15)]
COLUMN_DRIVE_R       = "30k"
COLUMN_TOP_BELOW_VDD = 0.69
COLUMN_START_NS      = 500.0
COLUMN_CYCLE_NS      = 2000.0
COLUMN_MOVE_NS       = 100.0
COLUMN_CLAMP_NS      = 1000.0
COLUMN_STEP_NS       = 1250.0
COLUMN_READ_NS       = 1750.0
COLUMN_LEAD_NS       = 50.0


def _levels(changes, start):
    """A level that starts at start and moves with 100 ps edges centred on
    each (time, level) change."""
    half = EDGE_NS / 2
    points = [(0.0, start)]
    for t_ns, level in changes:
        points += [(t_ns - half, points[-1][1]), (t_ns + half, level)]
    return points


def _column_deck(run_dir, header, netlist):
    top = f"{{vdd - {COLUMN_TOP_BELOW_VDD}}}"
    starts = [COLUMN_START_NS + k * COLUMN_CYCLE_NS for k in range(len(COLUMN_STEPS_V))]
    held = [f"{{vdd - {COLUMN_TOP_BELOW_VDD + step:.6g}}}" for step in COLUMN_STEPS_V]
    moves = []
    for k, start in enumerate(starts):
        if k:
            moves.append((start + COLUMN_MOVE_NS, held[k]))
        moves.append((start + COLUMN_STEP_NS, top))
    clamps = [(0.0, starts[0] + COLUMN_CLAMP_NS)]
    clamps += [(start, start + COLUMN_CLAMP_NS) for start in starts[1:]]
    stop_ns = starts[-1] + COLUMN_CYCLE_NS

    body = ["VDD     vdd   0 {vdd}",
            "XCOLUMN col ibias vref clamp out vdd 0 olacount_column",
            "XIBIAS  vdd ibias olacount_ibias",
            "XVREF   vref 0 olacount_vref",
            "CLINE   col 0 0.3p",
            "COUT    out 0 0.5p",
            f"RDRIVE  drive col {COLUMN_DRIVE_R}",
            "RC      csrc clamp 1k",
            "",
            "* ---- sources"]
    body += _pwl("VDRIVE", "drive", _levels(moves, held[0]))
    body += _pwl("VCL", "csrc", _pulse_points(clamps, "{vdd}"))
    body += ["", ".control",
             "save v(col) v(out)",
             f"tran 100p {stop_ns:.6f}n 0 10n"]
    expected = []
    for k, start in enumerate(starts):
        lead = start + COLUMN_CLAMP_NS - COLUMN_LEAD_NS
        body += _find(f"r_held_{k}", "v(col)", lead)
        body += _find(f"r_clamp_{k}", "v(out)", lead)
        body += _find(f"r_col_{k}", "v(col)", start + COLUMN_READ_NS)
        body += _find(f"r_out_{k}", "v(out)", start + COLUMN_READ_NS)
        expected += [f"r_{key}_{k}" for key in ("held", "clamp", "col", "out")]
    body += [".endc"]
    name = _deck(run_dir, "column", header, netlist, "column block, CDS steps", body, "alone")
    return name, expected


def column_table(values):
    """The clamp level (the mean over the cycles) and OUT against COL's change
    from the COL held at CLAMP's fall, in rising change."""
    cycles = len(COLUMN_STEPS_V)
    clamp_v = sum(values[f"r_clamp_{k}"] for k in range(cycles)) / cycles
    table = [(values[f"r_col_{k}"] - values[f"r_held_{k}"], values[f"r_out_{k}"])
             for k in range(cycles)]
    for (dv0, _), (dv1, _) in zip(table, table[1:]):
        if dv1 <= dv0:
            raise RuntimeError(f"column.sp: COL's change {1000 * dv1:.3f} mV does not "
                               f"follow {1000 * dv0:.3f} mV")
    return clamp_v, table


def format_column(clamp_v, table):
    """The column file that model/olacount_column.sv reads."""
    lines = [f"clamp_v {_number(clamp_v)}", f"out {len(table)}"]
    lines += [f"{_number(dv)} {_number(out)}" for dv, out in table]
    return "\n".join(lines) + "\n"


# ============================================================================
# Aperture runs: events about the opening and the closing gate edge
# ============================================================================

def _aperture_deck(run_dir, header, netlist, edge):
    gates, photons = [], []
    offsets = APERTURE_OFFSETS_NS[edge]
    windows = 2 * len(offsets) + 2
    for window in range(windows):
        start = FIRST_WINDOW_NS + window * WINDOW_NS
        test = window >= 2 and window % 2 == 0
        if not test:
            close = REFERENCE_PHOTON_NS + HELD_CLOSE_NS if edge == "held" else REFERENCE_GATE_NS
            gates.append((start, start + close))
            photons.append(start + REFERENCE_PHOTON_NS)
            continue
        photon = start + REFERENCE_PHOTON_NS + offsets[window // 2 - 1]
        if edge in ("open", "held"):
            gates.append((start + REFERENCE_PHOTON_NS,
                          photon + REFERENCE_GATE_NS - REFERENCE_PHOTON_NS))
        else:
            gates.append((photon - REFERENCE_PHOTON_NS, start + REFERENCE_PHOTON_NS))
        photons.append(photon)
    stop_ns = FIRST_WINDOW_NS + windows * WINDOW_NS - READ_LEAD_NS

    body = ["* ---- sources",
            "VSEL  ssrc 0 0"]
    body += _pwl("VRST", "rsrc", _reset_points("{vdd}"))
    body += _pwl("VGATE", "gsrc", _pulse_points(gates, "{vdd}"))
    body += _pwl("VPH", "ph", _photon_points(photons))
    body += ["", ".control",
             "save v(xdut.store) v(anode)",
             f"tran 10p {stop_ns + 10:.6f}n 0 5n"]
    body += _store_base("r_base", FIRST_WINDOW_NS - READ_LEAD_NS)
    expected = ["r_base"]
    for window in range(windows + 1):
        key = f"r_read_{window}"
        body += _find(key, "store_offset",
                      FIRST_WINDOW_NS + window * WINDOW_NS - READ_LEAD_NS)
        expected.append(key)
    for index, t_ns in enumerate(photons):
        key = f"r_peak_{index}"
        body += _peak(key, "v(anode)", t_ns, t_ns + 2)
        expected.append(key)
    body += [".endc"]
    name = _deck(run_dir, f"aperture_{edge}", header, netlist,
                 f"events about the {edge} edge", body)
    return name, expected


def aperture_table(values, name, edge):
    """Share of a packet against the photon's time less the edge's, with the
    reference's own distance to the edge as a row of its own."""
    offsets = APERTURE_OFFSETS_NS[edge]
    windows = 2 * len(offsets) + 2
    for index in range(windows):
        peak = values[f"r_peak_{index}"]
        if peak < 0.5:
            raise RuntimeError(f"{name}.sp: no avalanche in window {index} "
                               f"(anode peak {peak:g} V)")
    reads = [values["r_base"] + values[f"r_read_{window}"] for window in range(windows + 1)]
    steps = measure.steps_mv(reads)
    table = []
    for index, offset in enumerate(offsets):
        window = 2 * index + 2
        reference = (steps[window - 1] + steps[window + 1]) / 2
        table.append((offset, measure.aperture_pct(steps[window], reference) / 100))
    if edge == "close":
        return [(REFERENCE_PHOTON_NS - REFERENCE_GATE_NS, 1.0)] + table
    return sorted(table + [(REFERENCE_PHOTON_NS, 1.0)])


# ============================================================================
# Pair runs: dead time as counting sees it
# ============================================================================
# A second photon counts only once the anode is back below INV1's threshold
# and the shaper has re-armed. Its share of a packet climbs from none to
# whole within a few tenths of a ns, so a coarse sweep about the anode's
# recovery finds the climb and a fine one resolves it. INV1's threshold lies
# from about 0.38 V (ss_cold) to 0.67 V (fs_hot), so the climb comes from
# about 2 ns before (fs_hot) to 6 ns after (ss_cold, extracted tile) the
# anode's fall through 0.5 V, and the coarse sweep spans that at 0.5 ns. The
# dead time is the interval at which the second photon takes half a packet.
# Each pair sits between two lone references, so that its share is taken at
# its own STORE level.
PAIR_OFFSETS_NS = [-6.0, -4.0, -3.0, -2.5, -2.0, -1.5, -1.0, -0.5, 0.0, 0.5, 1.0,
                   1.5, 2.0, 2.5, 3.0, 3.5, 4.0, 4.5, 5.0, 5.5, 6.0, 6.5, 7.0]
FINE_STEP_NS    = 0.025
FINE_MARGIN_NS  = 0.05
# Every pair takes up to two packets and its references one more, so each
# replay holds at most PAIR_GROUP pairs, to keep STORE in its range at
# ss_cold.
PAIR_GROUP      = 12
# a second photon closer than this is the same avalanche
PAIR_LEAST_NS   = 1.0
PAIR_WINDOW_NS  = 300.0
# The coarse sweep ends some 1% short of a whole packet (ss_cold), and the
# model joins the last pair to the lone event linearly: pairs out to 120 ns
# keep a train of events 200 ns apart from taking 0.99 of a packet each.
PAIR_TAIL_NS    = [30.0, 60.0, 120.0]
# Each window opens PAIR_LEAD_NS before its first photon, so a second photon
# sits later in the window than the lone references: its share is taken
# against the opening table's ratio at the two distances, which the model
# applies on its own (0.994 at 120 ns, ss_cold).
PAIR_LEAD_NS    = 10.0
# a lone event takes a whole packet by definition
LONE_INTERVAL_NS = 1000.0


def extra_shares(store_v, tests):
    """Windows alternate lone event and test, a lone one first and last. Each
    test's step beyond one packet, as a share of the mean of the lone steps
    either side."""
    steps = measure.steps_mv(store_v)
    if len(steps) != 2 * tests + 1:
        raise RuntimeError(f"{len(steps)} steps for {tests} tests, {2 * tests + 1} expected")
    shares = []
    for k in range(tests):
        reference = (steps[2 * k] + steps[2 * k + 2]) / 2
        shares.append(measure.aperture_pct(steps[2 * k + 1] - reference, reference) / 100)
    return shares


def _store_reads(folder):
    with open(os.path.join(folder, "transistor_col.txt")) as reads:
        return [float(line.split()[2]) for line in reads if line.strip()]


def _pair_shares(pair_dir, header, netlist, intervals):
    os.makedirs(pair_dir, exist_ok=True)
    lines = ["rst 0 500", f"read {FIRST_WINDOW_NS - READ_LEAD_NS} 0"]
    windows = 2 * len(intervals) + 1
    for window in range(windows):
        start = FIRST_WINDOW_NS + window * PAIR_WINDOW_NS
        second = intervals[window // 2] if window % 2 else None
        stop = start + (second or 0.0) + 20.0
        lines += [f"gate {start - PAIR_LEAD_NS} {stop}", f"photon {start} 0"]
        if second is not None:
            lines.append(f"photon {start + second} 0")
        lines.append(f"read {start + PAIR_WINDOW_NS - READ_LEAD_NS} 0")
    lines.append(f"end {FIRST_WINDOW_NS + windows * PAIR_WINDOW_NS} 0")
    stimulus = os.path.join(pair_dir, "stimulus.txt")
    with open(stimulus, "w") as text:
        text.write("\n".join(lines) + "\n")

    replay(pair_dir, header, netlist, stimulus)
    return extra_shares(_store_reads(pair_dir), len(intervals))


def pair_groups(intervals):
    """The intervals in the fewest replays of at most PAIR_GROUP pairs, as
    even in size as they go, in order."""
    count = -(-len(intervals) // PAIR_GROUP)
    size, extra = divmod(len(intervals), count) if count else (0, 0)
    groups, first = [], 0
    for index in range(count):
        last = first + size + (index < extra)
        groups.append(intervals[first:last])
        first = last
    return groups


def _grouped_shares(run_dir, name, header, netlist, intervals):
    groups = pair_groups(intervals)
    with ThreadPoolExecutor(MAX_PARALLEL) as pool:
        shares = pool.map(lambda item: _pair_shares(
            os.path.join(run_dir, f"{name}_{item[0]}"), header, netlist, item[1]),
            enumerate(groups))
        return [share for group in shares for share in group]


def half_packet(table):
    """First rise of a (time, share) table through half a packet: the rows
    either side and the time interpolated between them, or None."""
    for (t0, x0), (t1, x1) in zip(table, table[1:]):
        if x0 < 0.5 <= x1:
            return t0, t1, t0 + (0.5 - x0) * (t1 - t0) / (x1 - x0)
    return None


def fine_intervals(low, high, coarse):
    """Intervals FINE_STEP_NS apart from a margin below low to one above high,
    less those that a coarse interval already holds."""
    count = int(round((high - low + 2 * FINE_MARGIN_NS) / FINE_STEP_NS)) + 1
    fine = [low - FINE_MARGIN_NS + k * FINE_STEP_NS for k in range(count)]
    return [t for t in fine if min(abs(t - c) for c in coarse) > FINE_STEP_NS / 5]


def in_window(opening, intervals, shares):
    """Pair shares with the opening table's part taken out: each divided by
    the table at the second photon's distance from the window's opening
    against the table at the lone references' distance."""
    if len(shares) != len(intervals):
        raise RuntimeError(f"{len(shares)} pair shares for {len(intervals)} intervals")
    lone = interpolate(opening, PAIR_LEAD_NS)
    return [share * lone / interpolate(opening, PAIR_LEAD_NS + t)
            for t, share in zip(intervals, shares)]


def dead_time(run_dir, header, netlist, recovery_ns, opening):
    """Sweep photon pairs about the anode's recovery; return the counting dead
    time (ns) and the second photon's share of a packet against the interval."""
    coarse = [recovery_ns + offset for offset in PAIR_OFFSETS_NS
              if recovery_ns + offset >= PAIR_LEAST_NS]
    coarse += [t for t in PAIR_TAIL_NS if t > coarse[-1]]
    table = list(zip(coarse, in_window(
        opening, coarse, _grouped_shares(run_dir, "pairs", header, netlist, coarse))))
    found = half_packet(table)
    if found is None:
        raise RuntimeError(f"pairs: the second photon never crosses half a packet between "
                           f"{coarse[0]:g} and {coarse[-1]:g} ns, see {run_dir}/pairs_*")

    fine = fine_intervals(found[0], found[1], coarse)
    table += zip(fine, in_window(
        opening, fine, _grouped_shares(run_dir, "pairs_fine", header, netlist, fine)))
    table.sort()
    with open(os.path.join(run_dir, "pair_shares.txt"), "w") as text:
        text.write("# interval_ns second_share\n")
        text.writelines(f"{_number(t)} {_number(x)}\n" for t, x in table)

    found = half_packet(table)
    if found is None:
        raise RuntimeError(f"pairs: no half-packet crossing after the fine sweep, see {run_dir}")
    return found[2], table + [(LONE_INTERVAL_NS, 1.0)]


# ---- restarts ----------------------------------------------------------------
# A photon in recovery (B, at some age after A) starts the recovery again,
# but not from the very start: the next photon (C) takes half a packet
# sooner after B than after a lone event, by an offset that grows the earlier
# B came. The offset is tabled against B's age, taken as a share of the dead
# time. The anode is back under INV1's threshold 0.7 to 1.3 ns before the
# dead time ends (fs_hot, ss_cold), so the oldest B comes at 0.86 of it, still
# in recovery at every corner.
RESTART_AGES    = [0.14, 0.32, 0.5, 0.68, 0.86]
RESTART_SWEEP_NS = [-0.40, -0.30, -0.25, -0.20, -0.15, -0.10, -0.05, 0.0, 0.05]


def _restart_offset(restart_dir, header, netlist, age_ns, dead_ns):
    os.makedirs(restart_dir, exist_ok=True)
    intervals = [dead_ns + offset for offset in RESTART_SWEEP_NS]
    lines = ["rst 0 500", f"read {FIRST_WINDOW_NS - READ_LEAD_NS} 0"]
    windows = 2 * len(intervals) + 1
    for window in range(windows):
        start = FIRST_WINDOW_NS + window * PAIR_WINDOW_NS
        lines.append(f"photon {start} 0")
        if window % 2:
            second = start + age_ns
            third = second + intervals[window // 2]
            lines += [f"gate {start - PAIR_LEAD_NS} {third + 20.0}",
                      f"photon {second} 0", f"photon {third} 0"]
        else:
            lines.append(f"gate {start - PAIR_LEAD_NS} {start + 20.0}")
        lines.append(f"read {start + PAIR_WINDOW_NS - READ_LEAD_NS} 0")
    lines.append(f"end {FIRST_WINDOW_NS + windows * PAIR_WINDOW_NS} 0")
    stimulus = os.path.join(restart_dir, "stimulus.txt")
    with open(stimulus, "w") as text:
        text.write("\n".join(sorted(lines, key=lambda line: float(line.split()[1]))) + "\n")

    replay(restart_dir, header, netlist, stimulus)
    table = list(zip(intervals, extra_shares(_store_reads(restart_dir), len(intervals))))
    with open(os.path.join(restart_dir, "shares.txt"), "w") as text:
        text.write(f"# third photon after a second at {age_ns:g} ns: interval_ns share\n")
        text.writelines(f"{_number(t)} {_number(x)}\n" for t, x in table)
    found = half_packet(table)
    if found is None:
        raise RuntimeError(f"restart at {age_ns:g} ns: no half-packet crossing from "
                           f"{intervals[0]:g} to {intervals[-1]:g} ns, see {restart_dir}")
    return dead_ns - found[2]


def restarts(run_dir, header, netlist, dead_ns):
    """The recovery offset of a restart against the age at which it came."""
    ages = [fraction * dead_ns for fraction in RESTART_AGES]
    with ThreadPoolExecutor(MAX_PARALLEL) as pool:
        offsets = pool.map(lambda item: _restart_offset(
            os.path.join(run_dir, f"restart_{item[0]}"), header, netlist, item[1], dead_ns),
            enumerate(ages))
        return list(zip(ages, offsets))


# ============================================================================
# Entry points
# ============================================================================

def _number(value):
    return f"{value:.9g}"


def characterise(run_dir, header, netlist):
    """Measure the pixel and the column block at the corner of header and
    netlist; write run_dir/tables.txt and run_dir/column.txt."""
    os.makedirs(run_dir, exist_ok=True)
    level_name, level_keys = _level_deck(run_dir, header, netlist)
    drift_name, drift_keys = _drift_deck(run_dir, header, netlist)
    open_name, open_keys = _aperture_deck(run_dir, header, netlist, "open")
    close_name, close_keys = _aperture_deck(run_dir, header, netlist, "close")
    held_name, held_keys = _aperture_deck(run_dir, header, netlist, "held")
    read_name, read_keys = _read_reset_deck(run_dir, header, netlist)
    column_name, column_keys = _column_deck(run_dir, header, netlist)
    logs = _run(run_dir, [level_name, drift_name, open_name, close_name, held_name,
                          read_name, column_name])

    reset_v, recovery_ns, step, droop, follower = level_tables(
        _results(logs[level_name], level_name, level_keys))
    drift = drift_table(_results(logs[drift_name], drift_name, drift_keys), step, droop)
    reset_sel_v = read_reset(_results(logs[read_name], read_name, read_keys))
    clamp_v, column = column_table(_results(logs[column_name], column_name, column_keys))
    with open(os.path.join(run_dir, "column.txt"), "w") as text:
        text.write(format_column(clamp_v, column))
    opening = aperture_table(_results(logs[open_name], open_name, open_keys), open_name, "open")
    closing = aperture_table(_results(logs[close_name], close_name, close_keys), close_name,
                             "close")
    held = aperture_table(_results(logs[held_name], held_name, held_keys), held_name, "held")

    dead_ns, rearm = dead_time(run_dir, header, netlist, recovery_ns, opening)
    restart = restarts(run_dir, header, netlist, dead_ns)
    with open(os.path.join(run_dir, "recovery_ns.txt"), "w") as note:
        note.write(f"{_number(recovery_ns)}\n")

    tables = {"step": step, "drift": drift, "droop": droop, "sf": follower,
              "open": opening, "held": held, "close": closing, "rearm": rearm,
              "restart": restart}
    with open(os.path.join(run_dir, "tables.txt"), "w") as text:
        text.write(format_tables(reset_v, dead_ns, tables, reset_sel_v))


TABLE_ORDER = ["step", "drift", "droop", "sf", "open", "held", "close", "rearm", "restart"]


def format_tables(reset_v, dead_ns, tables, reset_sel_v):
    """The tables file that model/olacount_pixel.sv reads, in its order."""
    lines = [f"reset_v {_number(reset_v)}", f"reset_sel_v {_number(reset_sel_v)}",
             f"dead_ns {_number(dead_ns)}"]
    for label in TABLE_ORDER:
        rows = tables[label]
        lines.append(f"{label} {len(rows)}")
        lines += [" ".join(_number(value) for value in row) for row in rows]
    return "\n".join(lines) + "\n"


def _stimulus(stimulus_path):
    items = {"rst": [], "gate": [], "sel": [], "photon": [], "read": [], "end": [],
             "clamp": [], "prev": []}
    with open(stimulus_path) as stimulus:
        for number, line in enumerate(stimulus, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 3 or fields[0] not in items:
                raise ValueError(f"{stimulus_path}:{number}: cannot read '{line.strip()}'")
            try:
                times = (float(fields[1]), float(fields[2]))
            except ValueError:
                raise ValueError(f"{stimulus_path}:{number}: bad time in '{line.strip()}'")
            items[fields[0]].append(times)
    if len(items["end"]) != 1:
        raise ValueError(f"{stimulus_path}: needs exactly one 'end' line")
    end_ns = items["end"][0][0]
    late = [t for t, _ in items["read"] if t > end_ns]
    if late:
        raise ValueError(f"{stimulus_path}: read at {late[0]:g} ns after the end at {end_ns:g} ns")
    return items, end_ns


def replay(run_dir, header, netlist, stimulus_path, column=False):
    """Run the stimulus on the pixel; write run_dir/transistor_col.txt (time,
    COL, STORE). With column, run it on the column bench's frame, CLAMP and
    the row before driven too, and write run_dir/transistor_out.txt (time,
    COL, STORE, OUT)."""
    os.makedirs(run_dir, exist_ok=True)
    items, end_ns = _stimulus(stimulus_path)
    reads = sorted(t for t, _ in items["read"])
    if not column and (items["clamp"] or items["prev"]):
        raise ValueError(f"{stimulus_path}: CLAMP and the row before are driven only "
                         f"on the column frame")
    probes = ["col", "store", "out"] if column else ["col", "store"]
    vectors = {"col": "v(col)", "store": "v(xdut.store)", "out": "v(out)"}

    body = ["* ---- sources"]
    body += _pwl("VRST", "rsrc", _pulse_points(items["rst"], "{vdd}"))
    body += _pwl("VGATE", "gsrc", _pulse_points(items["gate"], "{vdd}"))
    body += _pwl("VSEL", "ssrc", _pulse_points(items["sel"], "{vdd}"))
    body += _pwl("VPH", "ph", _photon_points([t for t, _ in items["photon"]]))
    longest = "10n"
    if column:
        body += _pwl("VCL", "csrc", _pulse_points(items["clamp"], "{vdd}"))
        body += _pwl("VSELP", "psrc", _pulse_points(items["prev"], "{vdd}"))
        # The line's 63 other followers take most of the time: KLU solves
        # their matrix faster to the same result, and the longest step is the
        # column bench's own.
        body.append(".option klu")
        longest = "20n"
    body += ["", ".control",
             "save " + " ".join(vectors[probe] for probe in probes),
             f"tran 100p {end_ns + END_MARGIN_NS:.6f}n 0 {longest}"]
    expected = []
    for index, t_ns in enumerate(reads):
        for probe in probes:
            body += _find(f"r_{probe}_{index}", vectors[probe], t_ns)
            expected.append(f"r_{probe}_{index}")
    body += [".endc"]
    name = _deck(run_dir, "replay", header, netlist, "replay of the model stimulus", body,
                 "column" if column else "pixel")
    values = _results(_run(run_dir, [name])[name], name, expected)

    output_name = "transistor_out.txt" if column else "transistor_col.txt"
    with open(os.path.join(run_dir, output_name), "w") as output:
        for index, t_ns in enumerate(reads):
            row = [t_ns] + [values[f"r_{probe}_{index}"] for probe in probes]
            output.write(" ".join(_number(value) for value in row) + "\n")
