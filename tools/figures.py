# ----------------------------------------------------------------------------
# figures.py    design-review figures per corner, from run logs
# ----------------------------------------------------------------------------
# Reads the run logs of the last `make test`; a figure that a log lacks is
# printed as "missing" and the script exits 1, so none is left blank.
# Usage: python3 tools/figures.py [--write doc/figures.md]
import os
import re
import sys

# A bench written CONFIG/BENCH reads that configuration's runs: the core's
# own rows and the blocks' rows are signed off apart from the pixel's.
RUNS    = {"pixel":  "build/signoff/olacount/spec",
           "core":   "build/signoff/olacount_core/spec",
           "blocks": "build/signoff/olacount_blocks/spec"}
CORNERS = ["tt", "ss_cold", "ff_hot", "sf_hot", "fs_hot"]
LARGEST  = "largest"
SMALLEST = "smallest"
RANGE    = "range"

# ---- rows: bench, figure, which value (index or LARGEST), label -----------
# A bench written BENCH:SUFFIX reads the run folder of a row with `at`.
ROWS = [
    ("count",    "step_first_mv",       0,       "DR2, DR9: first step on STORE (mV)"),
    ("count",    "step_last_mv",        0,       "DR2, DR9: 48th step on STORE (mV)"),
    ("count",    "x_swing_mv",          0,       "DR2: X over the packet, first against last event (mV)"),
    ("count",    "x_dip_mv",            0,       "DR14: X's dip at the P/P_N crossing, first event (mV)"),
    ("count",    "anode_peak_v",        0,       "DR12: anode peak at vex 1.5 V (V)"),
    ("count:_vex_1.0", "anode_peak_v",  0,       "DR12: anode peak at vex 1.0 V (V)"),
    ("count:_vex_1.0", "step_last_mv",  0,       "DR12: 48th step at vex 1.0 V (mV)"),
    ("count",    "reset_level_v",       0,       "DR4: STORE after reset (V)"),
    ("count",    "pedestal_mv",         0,       "DR4: reset level above VDD (mV)"),
    ("count",    "sel_jump_mv",         0,       "DR6: STORE with SEL high minus SEL low (mV)"),
    ("count",    "inl_pct",             0,       "INL at COL (% FS)"),
    ("count",    "col_step_mv",         0,       "COL step, best-fit slope (mV)"),
    ("core/core", "sw1_vgs_v",           0,       "DR2: VGS of SW1 in the last packet, needs >= 0.774 V"),
    ("core/core", "sw1_vds_last_v",      0,       "DR2: VDS of SW1 in the last packet (V)"),
    ("core/core", "rstn_done_ns",      0,       "C2: RST low to reset complete (ns)"),
    ("core/core", "droop_steps",       0,       "DR4: droop at 0 counts, ideal pulses, corner's temperature (steps)"),
    ("pulse",    "tw_ns",               0,       "T_W at IREF 0.5 uA (ns)"),
    ("pulse",    "tw_ratio",            0,       "DR1: T_W(0.5 uA) / T_W(1.0 uA)"),
    ("pulse",    "istarve_ratio",       0,       "DR1: I_STARVE(1.0 uA) / I_STARVE(0.5 uA)"),
    ("pulse",    "ramp_share_pct",      0,       "DR1: starved ramp's share of T_W (%)"),
    ("pulse",    "skew_ps",             0,       "P/P_N crossing skew (ps), budget 30"),
    ("blocks/shaper", "b_over_vdd_mv",       0,       "DR15: node B's peak above VDD (mV)"),
    ("blocks/shaper", "deadtime_ns",         0,       "dead time, anode edge to re-arm (ns)"),
    ("blocks/shaper", "quench_peak_ua",      0,       "quench recharge current, peak (uA), budget 40"),
    ("count",    "step_iref_exponent",  0,       "DR18: exponent of the step against IREF"),
    ("blocks/quench",  "irecharge_ua",  0,       "quench current, ANODE at 1.5 V (uA), drawn quench alone"),
    ("blocks/readout", "col_settle_ns", 0,       "COL settling to 0.1 mV after a row change (ns), drawn readout alone"),
    ("aperture", "inside_pct",          0,       "event 1 ns inside a 2 ns gate (% of step)"),
    ("aperture", "outside_pct",         LARGEST, "events 1 ns outside a 2 ns gate, larger (% of step)"),
    ("edges",    "inside_pct",          LARGEST, "DR17: events 0.2 ns inside either edge, larger (% of step)"),
    ("edges",    "outside_pct",         LARGEST, "DR17: events 0.2 ns outside either edge, larger (% of step)"),
    ("interval", "deviation_pct",       LARGEST, "DR11: step 60 ns to 10 us after an event, worst (%)"),
    ("interval", "deviation_20ns_pct",  LARGEST, "DR11: step 20 ns after an event, worst (%)"),
    ("startup",  "settle_us",           0,       "DR13: step settled after power-up (us)"),
    ("core/skew", "skew_change_pct",   0,       "DR14: step change for P_N 20 ps early or late (%)"),
    ("core/skew", "x_dip_mv",            0,       "DR14: X's dip with ideal aligned pulses (mV)"),
    ("droop",    "droop_steps",         0,       "DR4: droop at 0 counts, 85 C (steps)"),
    ("droop",    "droop_steps",         2,       "DR4: droop at 48 counts, 85 C (steps)"),
    ("pair",     "error_pct",           LARGEST, "pair, larger of the two events (%), ss_cold only"),
    ("pair",     "idis_dev_packet_pct", 0,       "DR3: I_DIS deviation in the packet (%), budget 2"),
    ("pair",     "idis_dev_60ns_pct",   0,       "DR3: I_DIS deviation 60 ns later (%), budget 1"),
    ("pair",     "vbs_dev_packet_mv",   0,       "DR11: VBS deviation in the packet (mV)"),
    ("pair",     "vbs_dev_60ns_mv",     0,       "DR11: VBS deviation 60 ns later (mV)"),
    ("power",    "ipix_ua",             0,       "pixel current, 1 MHz events, gate at 50 MHz (uA), tt only"),
    ("model",    "error_mv",            LARGEST, "DR7: model against transistors, COL over 48 counts (mV)"),
    ("model",    "step_residual_pct",   0,       "DR7: model's COL step against transistors', worst (%)"),
    ("model",    "dead_time_ns",        0,       "C1: dead time, pair at half a packet (ns)"),
    ("model",    "anode_recovery_ns",   0,       "C1: anode recovery after one event (ns)"),
    ("model",    "burst_drop_transistor_mv", 0,  "C1: burst at n x tau = 1, STORE drop on transistors (mV)"),
    ("model",    "burst_error_mv",      0,       "C1: burst, model against transistors (mV)"),
    ("model",    "poisson_departure_pct", LARGEST, "model's Poisson trains against exp(-n tau), worst (%)"),
    ("model",    "out_error_mv",        LARGEST, "model's OUT against transistors, column frame (mV)"),
    ("column",   "column_gain",         0,       "DR20: OUT's change over COL's between the two samples"),
    ("column",   "out_zero_mv",         0,       "DR20: OUT at 0 counts above its clamp level (mV)"),
    ("column",   "out_clamp_v",         0,       "OUT's clamp level, VREF 1.3 V plus the offset (V)"),
    ("column",   "out_full_v",          0,       "OUT at 48 counts (V)"),
    ("column",   "store_step_mv",       LARGEST, "STORE's step in the column frame, 48 counts (mV)"),
    ("wait",     "wait_loss_counts",    LARGEST, "STORE's loss while 63 rows are read, 85 C (counts)"),
    ("startup",  "column_settle_us",    0,       "column: clamped OUT within 1 mV after power-up (us)"),
    ("blocks/column_ac",   "dc_gain_db",   0,    "DR30: amplifier's open-loop gain (dB)"),
    ("blocks/column_ac",   "pm_open_deg",  0,    "DR30: phase margin, clamp open (degrees)"),
    ("blocks/column_ac",   "pm_clamp_deg", 0,    "DR30: phase margin, clamp closed (degrees)"),
    ("blocks/column_ac",   "ugf_open_mhz", 0,    "DR30: loop's unity-gain frequency, clamp open (MHz)"),
    ("blocks/column_ac",   "iamp_ua",      0,    "amplifier's current (uA)"),
    ("blocks/column_ac",   "out_noise_uv", 0,    "amplifier's noise at OUT, 1 kHz to 100 MHz, clamp open (uV rms)"),
    ("blocks/column_ac",   "gain_bottom_db", 0,  "DR30: open-loop gain at OUT's lowest level (dB)"),
    ("blocks/column_step", "gain",         0,    "column alone: OUT's change over COL's, 20 mV step"),
    ("blocks/column_step", "settle_ns",    0,    "column alone: OUT within 0.5 mV after a COL step (ns)"),
    ("blocks/column_step", "inject_mv",    0,    "clamp's charge injection at OUT (mV)"),
    ("blocks/column_step", "startup_ns",   0,    "column alone: clamped OUT within 1 mV after power-up (ns)"),
]

# ---- rows per corner: bench, figure, which value, label, limit -------------
SPEC_ROWS = [
    ("count",          "step_mv",         RANGE,    "step on STORE, each of 48 counts (mV)",       "7 to 13"),
    ("count:_vex_1.0", "step_mv",         RANGE,    "step at an excess bias of 1.0 V (mV)",        "7 to 13"),
    ("count",          "counted",         SMALLEST, "events counted of 48",                        "48"),
    ("count:_vex_1.0", "counted",         SMALLEST, "events counted of 48 at 1.0 V",               "48"),
    ("count:_iref_6e-07", "step_mv",      RANGE,    "step with IREF 0.6 uA (mV)",                  "7 to 13"),
    ("count:_iref_6e-07", "counted",      SMALLEST, "events counted of 48, IREF 0.6 uA",           "48"),
    ("count:_iref_4e-07", "step_mv",      RANGE,    "step with IREF 0.4 uA (mV)",                  "7 to 13"),
    ("count:_iref_4e-07", "counted",      SMALLEST, "events counted of 48, IREF 0.4 uA",           "48"),
    ("count",          "inl_pct",         0,        "INL at COL (% FS)",                           "2 (stretch 1)"),
    ("aperture",       "inside_pct",      SMALLEST, "event 1 ns inside a 2 ns gate (% of step)",   "90 min"),
    ("aperture",       "outside_pct",     LARGEST,  "events 1 ns outside, larger (% of step)",     "10"),
    ("edges",          "inside_pct",      SMALLEST, "events 0.2 ns inside an edge (% of step)",    "90 min"),
    ("edges",          "outside_pct",     LARGEST,  "events 0.2 ns outside an edge (% of step)",   "10"),
    ("pair",           "error_pct",       LARGEST,  "two events 60 ns apart (%)",                  "10"),
    ("interval",       "deviation_pct",   LARGEST,  "step 60 ns to 10 us after an event (%)",      "2"),
    ("droop",          "droop_steps",     LARGEST,  "droop over 20 us at 85 C (steps)",            "1"),
    ("power",          "ipix_ua",         0,        "pixel current, gate at 50 MHz (uA)",          "2.5"),
    ("startup",        "settle_us",       0,        "step settled after power-up (us)",            "100"),
    ("core/core",      "rstn_done_ns",    0,        "RST low to reset complete (ns)",              "1000"),
    ("pulse",          "ramp_share_pct",  0,        "starved ramp's share of T_W (%)",             "40 min"),
    ("pulse",          "skew_ps",         0,        "P/P_N crossing skew (ps)",                    "30"),
    ("core/skew",      "skew_change_pct", 0,        "step change for 20 ps of P/P_N skew (%)",     "2"),
    ("model",          "error_mv",        LARGEST,  "model against transistors, COL (mV)",         "5"),
    ("model",          "step_residual_pct", 0,      "model's COL step against transistors' (%)",   "1"),
    ("model",          "burst_error_mv",  0,        "model against transistors, burst (mV)",       "5"),
    ("model",          "dead_time_ns",    0,        "dead time (ns)",                              "5 to 40"),
    ("model",          "poisson_departure_pct", LARGEST, "model against exp(-n tau), worst (%)",   "5"),
    ("model",          "simulators_differ_mv", 0,   "model, Icarus against Verilator (mV)",        "0.001"),
    ("model",          "out_error_mv",    LARGEST,  "model against transistors, OUT (mV)",         "5"),
    ("column",         "out_step_mv",     RANGE,    "OUT's step per count through CDS (mV)",       "12 to 23"),
    ("column",         "out_inl_pct",     0,        "INL at OUT (% FS)",                           "1"),
    ("column",         "out_settle_pct",  LARGEST,  "OUT at its sample against 2 us later (% of a step)", "5"),
    ("wait",           "wait_loss_counts", LARGEST, "loss while 63 rows are read, 85 C (counts)",  "0.5"),
    ("blocks/shaper",      "deadtime_ns",  0,       "anode's rise to re-arm, shaper alone (ns)",   "5 to 40"),
    ("blocks/column_ac",   "dc_gain_db",   0,       "column amplifier's gain (dB)",                "60 min"),
    ("blocks/column_ac",   "pm_open_deg",  0,       "phase margin, clamp open (degrees)",          "60 min"),
    ("blocks/column_ac",   "pm_clamp_deg", 0,       "phase margin, clamp closed (degrees)",        "60 min"),
    ("blocks/column_ac",   "iamp_ua",      0,       "column amplifier's current (uA)",             "20"),
    ("blocks/column_step", "gain",         0,       "column gain, 20 mV step",                     "1.98 to 2.02"),
    ("blocks/column_step", "settle_ns",    0,       "column settling to 0.5 mV (ns)",              "300"),
    ("blocks/column_step", "startup_ns",   0,       "column start-up (ns)",                        "1500"),
]
ONE_CORNER = {"pair": "ss_cold", "power": "tt",
              "count:_iref_6e-07": "ss_cold", "count:_iref_4e-07": "ff_hot"}
# the droop and wait rows run at 85 C at every corner (their run folders say so)
SUFFIX = {"droop": "_temp_85", "wait": "_temp_85"}


def values(bench, corner, name):
    bench, _, suffix = bench.partition(":")
    config, _, bench = bench.rpartition("/")
    suffix = suffix or SUFFIX.get(bench, "")
    folder = os.path.join(RUNS[config or "pixel"], bench, corner + suffix)
    # a deck's figures are in run.log, its post script's (tools/measure.py)
    # in post.log, a command bench's (the model) in command.log
    logs = [log for log in ("run.log", "post.log", "command.log")
            if os.path.exists(os.path.join(folder, log))]
    if not logs:
        return None
    pattern = re.compile(r"^" + re.escape(name) + r" = (\S+)\s*$")
    found = []
    for log in logs:
        if os.path.exists(os.path.join(folder, log)):
            with open(os.path.join(folder, log)) as f:
                found += [float(m.group(1)) for m in map(pattern.match, f) if m]
    return found


def pick(vals, which):
    if not vals:
        return None
    if which == LARGEST:
        return max(vals, key=abs)
    if which == SMALLEST:
        return min(vals)
    if which == RANGE:
        return (min(vals), max(vals))
    return vals[which] if len(vals) > which else None


# One cell a corner; a figure that a log lacks reads "missing".
def corner_cells(bench, name, which):
    cells, missing = [], 0
    only = ONE_CORNER.get(bench, ONE_CORNER.get(bench.partition(":")[0]))
    for corner in CORNERS:
        if only and corner != only:
            cells.append("")
            continue
        value = pick(values(bench, corner, name), which)
        if value is None:
            cells.append("missing")
            missing += 1
        elif which == RANGE:
            cells.append(f"{value[0]:.4g} to {value[1]:.4g}")
        else:
            cells.append(f"{value:.4g}")
    return cells, missing


def main():
    missing = 0
    lines = ["| Figure | bench | " + " | ".join(CORNERS) + " |",
             "|---|---|" + "---|" * len(CORNERS)]
    for bench, name, which, about in ROWS:
        cells, lacking = corner_cells(bench, name, which)
        missing += lacking
        lines.append(f"| {about} | {bench}.{name} | " + " | ".join(cells) + " |")
    table = "\n".join(lines) + "\n"
    print(table)

    lines = ["| Row | limit | bench | source | " + " | ".join(CORNERS) + " |",
             "|---|---|---|---|" + "---|" * len(CORNERS)]
    for bench, name, which, about, limit in SPEC_ROWS:
        cells, lacking = corner_cells(bench, name, which)
        missing += lacking
        source = "model" if bench == "model" else "extracted"
        lines.append(f"| {about} | {limit} | {bench}.{name} | {source} | " + " | ".join(cells) + " |")
    rows_table = "\n".join(lines) + "\n"
    print(rows_table)

    if len(sys.argv) == 3 and sys.argv[1] == "--write":
        with open(sys.argv[2], "w") as f:
            f.write("# Design-review figures per corner\n\n"
                    "Generated by `tools/figures.py --write doc/figures.md` from the run logs\n"
                    "of `make test`; not to be edited by hand. The pixel is its tile\n"
                    "extracted whole; core/ figures are the drawn core alone, blocks/ figures\n"
                    "a drawn block alone.\n\n")
            f.write(table)
            f.write("\n## Rows per corner\n\n"
                    "The figure of each row at each corner, from the same run. The mismatch\n"
                    "rows are statistics over 50 samples, given in signoff's own table.\n\n")
            f.write(rows_table)
    if missing:
        print(f"figures: {missing} figures missing from the run logs", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
