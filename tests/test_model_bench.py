# ----------------------------------------------------------------------------
# test_model_bench.py    known answers for the model bench's arithmetic
# ----------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import bench, characterise  # noqa: E402


# ---- comparison ------------------------------------------------------------
# Transistor reads fall 10 mV a count on COL and STORE; the model's COL is
# off by +0.1, -0.3, +0.2 and 0 mV, so the worst error is 0.3 mV and the
# worst step residual 5% (the second step, 9.5 mV against 10 mV). The second
# model holds the same errors in the other order.

def rows(col_mv, store_mv):
    return [(float(k), c / 1000, s / 1000) for k, (c, s) in enumerate(zip(col_mv, store_mv))]


TRANSISTOR = rows([1000, 990, 980, 970], [1800, 1790, 1780, 1770])
MODEL      = rows([1000.1, 989.7, 980.2, 970], [1800, 1790, 1780, 1770])
REVERSED   = rows([1000, 990.2, 979.7, 970.1], [1800, 1790, 1780, 1770])


class Compare(unittest.TestCase):

    def test_worst_error_and_residual(self):
        error_mv, residual_pct = bench.compare(TRANSISTOR, MODEL)
        self.assertAlmostEqual(error_mv, 0.3, places=6)
        self.assertAlmostEqual(residual_pct, 5.0, places=4)

    def test_worst_in_the_other_order(self):
        error_mv, residual_pct = bench.compare(TRANSISTOR, REVERSED)
        self.assertAlmostEqual(error_mv, 0.3, places=6)
        self.assertAlmostEqual(residual_pct, 5.0, places=4)

    def test_residual_only_where_store_fell(self):
        transistor = TRANSISTOR + rows([970], [1770])[0:1]
        model = MODEL + [(4.0, 0.9702, 1.770)]
        error_mv, residual_pct = bench.compare(transistor, model)
        self.assertAlmostEqual(error_mv, 0.3, places=6)
        self.assertAlmostEqual(residual_pct, 5.0, places=4)

    def test_lengths_differ(self):
        with self.assertRaisesRegex(bench.BenchError, "3 reads against 4"):
            bench.compare(TRANSISTOR, MODEL[:3])

    def test_no_step(self):
        flat = rows([1000, 1000], [1800, 1800])
        with self.assertRaisesRegex(bench.BenchError, "no step"):
            bench.compare(flat, flat)


# ---- compared frame ----------------------------------------------------------

class Frame(unittest.TestCase):

    def setUp(self):
        items = bench.count_frame()
        self.gates = [(t1, t2) for kind, t1, t2 in items if kind == "gate"]
        self.photons = [t1 for kind, t1, _ in items if kind == "photon"]
        self.reads = [t1 for kind, t1, _ in items if kind == "read"]

    def gate_of(self, t):
        nearest = min(self.gates, key=lambda gate: min(abs(t - gate[0]), abs(t - gate[1])))
        return nearest

    def test_reads_and_counts(self):
        self.assertEqual(len(self.reads), 49)
        inside = [t for t in self.photons if any(a < t < b for a, b in self.gates)]
        counted = [t for t in inside if (t - 500.0) % 1200.0 == 0.0]
        self.assertEqual(len(counted), 48)
        # the dead-time photons are the only others inside a gate
        self.assertEqual(sorted(set(inside) - set(counted)),
                         [500.0 + 1200.0 * k + 3.0 for k in range(4, 49, 8)])

    def test_edges_in_two_ns_gates(self):
        inside, outside = [], []
        for t in self.photons:
            opening, closing = self.gate_of(t)
            if closing - opening != 2.0:
                continue
            (inside if opening < t < closing else outside).append(round(t - opening, 6))
        self.assertEqual(sorted(set(inside)), [0.2, 1.0, 1.8])
        self.assertEqual(sorted(set(outside)), [-1.0, -0.2, 2.2, 3.0])
        self.assertEqual(len(inside), 6)
        self.assertEqual(len(outside), 6)


# ---- dead time ---------------------------------------------------------------

class DeadTime(unittest.TestCase):

    def test_half_packet_interpolated(self):
        table = [(9.0, 0.0), (10.0, 0.2), (10.5, 0.8), (11.0, 1.0)]
        self.assertEqual(characterise.half_packet(table)[:2], (10.0, 10.5))
        self.assertAlmostEqual(characterise.half_packet(table)[2], 10.25, places=12)

    def test_half_packet_first_rise(self):
        table = [(1.0, 0.0), (2.0, 1.0), (3.0, 0.0), (4.0, 1.0)]
        self.assertAlmostEqual(characterise.half_packet(table)[2], 1.5, places=12)
        table = [(1.0, 0.1), (2.0, 0.5), (3.0, 1.0)]
        self.assertAlmostEqual(characterise.half_packet(table)[2], 2.0, places=12)

    def test_half_packet_never(self):
        self.assertIsNone(characterise.half_packet([(1.0, 0.0), (2.0, 0.4), (3.0, 0.49)]))
        self.assertIsNone(characterise.half_packet([(1.0, 1.0), (2.0, 0.0)]))

    def test_extra_shares_against_their_own_references(self):
        # lone 10, pair 15, lone 10, pair 20.2, lone 10.2 mV
        steps = [10.0, 15.0, 10.0, 20.2, 10.2]
        store = [1.8]
        for step in steps:
            store.append(store[-1] - step / 1000)
        shares = characterise.extra_shares(store, 2)
        self.assertAlmostEqual(shares[0], 0.5, places=9)
        self.assertAlmostEqual(shares[1], 1.0, places=9)

    def test_extra_shares_wrong_count(self):
        with self.assertRaisesRegex(RuntimeError, "4 steps for 2 tests"):
            characterise.extra_shares([1.8, 1.79, 1.78, 1.77, 1.76], 2)

    def test_fine_intervals(self):
        fine = characterise.fine_intervals(10.3, 10.5, [10.0, 10.5])
        expected = [10.25 + 0.025 * k for k in range(13) if k != 10]
        self.assertEqual(len(fine), 12)
        for got, want in zip(fine, expected):
            self.assertAlmostEqual(got, want, places=9)


# ---- tables ------------------------------------------------------------------
# Level L sits at 1.8 - 0.1 L V and droops 2 mV over the 2 us hold
# (-1 mV/us); a SEL pulse leaves 0.3 mV more than the droop, and an event
# takes 9.4 mV once the droop between the reads is taken out.

DROOP_V_PER_US = -0.001
STEP_V         = 0.0094
RESIDUE_V      = 0.0003


def us_between(start_ns, end_ns):
    return (end_ns - start_ns) / 1000


def level_values():
    values = {"r_anode_rise": 4.6201e-6, "r_anode_back": 4.6301e-6}
    settle_us = us_between(characterise.HOLD_END_NS, characterise.SEL_SETTLED_NS)
    lead_us = us_between(characterise.SEL_SETTLED_NS, characterise.STEP_BEFORE_NS)
    span_us = us_between(characterise.STEP_BEFORE_NS, characterise.STEP_AFTER_NS)
    for level in range(characterise.LEVEL_COUNT):
        base = 1.8 - 0.1 * level
        hold_end = 2 * DROOP_V_PER_US
        sel_after = hold_end + DROOP_V_PER_US * settle_us + RESIDUE_V
        before = sel_after + DROOP_V_PER_US * lead_us
        after = before - STEP_V + DROOP_V_PER_US * span_us
        values.update({f"r_base_{level}": base, f"r_peak_{level}": 1.3,
                       f"r_hold_start_{level}": 0.0, f"r_hold_end_{level}": hold_end,
                       f"r_col_{level}": base - 0.75, f"r_sel_after_{level}": sel_after,
                       f"r_before_{level}": before, f"r_after_{level}": after})
    return values


class LevelTables(unittest.TestCase):

    def test_known_tables(self):
        reset_v, recovery_ns, step, droop, follower = characterise.level_tables(level_values())
        self.assertAlmostEqual(reset_v, 1.8, places=12)
        self.assertAlmostEqual(recovery_ns, 10.0, places=6)
        self.assertEqual(len(step), characterise.LEVEL_COUNT)
        before = -0.002 - 0.001 * us_between(characterise.HOLD_END_NS,
                                             characterise.STEP_BEFORE_NS) + RESIDUE_V
        for level in range(characterise.LEVEL_COUNT):
            base = 1.8 - 0.1 * level
            self.assertAlmostEqual(step[level][0], base + before, places=9)
            self.assertAlmostEqual(step[level][1], STEP_V, places=9)
            self.assertAlmostEqual(droop[level][0], base - 0.001, places=9)
            self.assertAlmostEqual(droop[level][1], DROOP_V_PER_US, places=9)
            self.assertAlmostEqual(follower[level][0], base - 0.002, places=9)
            self.assertAlmostEqual(follower[level][1], base - 0.75, places=9)
            self.assertAlmostEqual(follower[level][2], RESIDUE_V, places=9)

    def test_no_avalanche(self):
        values = level_values()
        values["r_peak_3"] = 0.2
        with self.assertRaisesRegex(RuntimeError, "no avalanche at level 3"):
            characterise.level_tables(values)


# The drift run: ten lone events after a reset, STORE falling from 1.9 V. The
# step table reads 10 mV at 1.9 V and 9.8 mV at 1.7 V, the droop -1 mV/us.
# Each event is given a known change against the table at its own level,
# larger just after the reset and smaller later.

DRIFT_STEP  = [(1.9, 0.0100), (1.7, 0.0098)]
DRIFT_DROOP = [(1.9, -0.001), (1.0, -0.001)]
DRIFT_CHANGE = [0.015, 0.01, 0.0, -0.002, -0.004, -0.006, -0.008, -0.01, -0.011, -0.012]


def drift_values(changes=DRIFT_CHANGE):
    span_us = us_between(characterise.STEP_BEFORE_NS, characterise.STEP_AFTER_NS)
    values = {"r_base": 1.9}
    level = 1.9
    for index, change in enumerate(changes):
        tabled = 0.0100 - 0.0002 * (1.9 - level) / 0.2
        after = level - tabled * (1 + change) + DRIFT_DROOP[0][1] * span_us
        values.update({f"r_before_{index}": level - 1.9, f"r_after_{index}": after - 1.9,
                       f"r_peak_{index}": 1.3})
        level = after - 0.0005
    return values


class DriftTable(unittest.TestCase):

    def test_known_changes_of_both_signs(self):
        table = characterise.drift_table(drift_values(), DRIFT_STEP, DRIFT_DROOP)
        self.assertEqual([t for t, _ in table], characterise.DRIFT_TIMES_US)
        for (_, got), want in zip(table, DRIFT_CHANGE):
            self.assertAlmostEqual(got, want, places=9)
        self.assertGreater(table[0][1], 0)
        self.assertLess(table[-1][1], 0)

    def test_photons_at_the_tabled_times(self):
        photons = characterise.drift_photons_ns()
        self.assertEqual(photons[0], characterise.RESET_FALL_NS + 1200.0)
        self.assertEqual(photons[-1], characterise.RESET_FALL_NS + 80000.0)
        self.assertIn(characterise.PHOTON_NS, photons)

    def test_no_avalanche(self):
        values = drift_values()
        values["r_peak_4"] = 0.3
        with self.assertRaisesRegex(RuntimeError, "no avalanche at 13 us"):
            characterise.drift_table(values, DRIFT_STEP, DRIFT_DROOP)

    def test_missing_read(self):
        values = drift_values()
        del values["r_after_7"]
        with self.assertRaises(KeyError):
            characterise.drift_table(values, DRIFT_STEP, DRIFT_DROOP)

    def test_step_table_without_a_step(self):
        with self.assertRaisesRegex(RuntimeError, "step table holds"):
            characterise.drift_table(drift_values(), [(1.9, 0.0), (1.7, -0.001)], DRIFT_DROOP)

    def test_interpolate_as_the_model(self):
        falling = [(1.9, 0.010), (1.7, 0.0098), (1.5, 0.0090)]
        self.assertAlmostEqual(characterise.interpolate(falling, 1.8), 0.0099, places=12)
        self.assertAlmostEqual(characterise.interpolate(falling, 1.6), 0.0094, places=12)
        self.assertEqual(characterise.interpolate(falling, 2.0), 0.010)
        self.assertEqual(characterise.interpolate(falling, 1.0), 0.0090)
        rising = [(1.2, 0.002), (80.0, -0.01)]
        self.assertAlmostEqual(characterise.interpolate(rising, 40.6), -0.004, places=12)
        self.assertEqual(characterise.interpolate(rising, 0.5), 0.002)
        self.assertEqual(characterise.interpolate([(3.0, 0.5)], 9.0), 0.5)


# The aperture runs: a priming window, then references and tests in turn.
# References rise by 0.1 mV a window, so each test must be judged against
# the mean of its own two neighbours.
SHARES = {
    "open":  [0.0, 0.01, 0.02, 0.05, 0.2, 0.5, 0.8, 0.95, 0.98, 0.99, 1.0, 1.01, 1.02, 1.015,
              1.005, 0.998, 0.996],
    "close": [1.02, 1.01, 0.99, 0.98, 0.9, 0.5, 0.2, 0.05, 0.02, 0.01, 0.0],
    "held":  [0.0, 0.01, 0.5, 0.9, 0.97, 0.99, 1.0, 1.01, 1.02, 1.015],
}


def aperture_values(edge):
    windows = 2 * len(characterise.APERTURE_OFFSETS_NS[edge]) + 2
    steps = [9.0 + 0.1 * window for window in range(windows)]
    for index, share in enumerate(SHARES[edge]):
        window = 2 * index + 2
        steps[window] = share * (steps[window - 1] + steps[window + 1]) / 2
    values = {"r_base": 1.8, "r_read_0": 0.0}
    read = 0.0
    for window, step in enumerate(steps):
        read -= step / 1000
        values[f"r_read_{window + 1}"] = read
        values[f"r_peak_{window}"] = 1.3
    return values


class ApertureTable(unittest.TestCase):

    def test_known_shares_opening(self):
        for edge in ("open", "held"):
            table = characterise.aperture_table(aperture_values(edge), edge, edge)
            rows = sorted(zip(characterise.APERTURE_OFFSETS_NS[edge] + [20.0],
                              SHARES[edge] + [1.0]))
            self.assertEqual([offset for offset, _ in table], [offset for offset, _ in rows])
            for (_, got), (_, want) in zip(table, rows):
                self.assertAlmostEqual(got, want, places=9)

    def test_known_shares_closing(self):
        table = characterise.aperture_table(aperture_values("close"), "close", "close")
        offsets = characterise.APERTURE_OFFSETS_NS["close"]
        self.assertEqual([offset for offset, _ in table], [-30.0] + offsets)
        for (_, got), want in zip(table, [1.0] + SHARES["close"]):
            self.assertAlmostEqual(got, want, places=9)

    def test_no_avalanche(self):
        values = aperture_values("open")
        values["r_peak_5"] = 0.1
        with self.assertRaisesRegex(RuntimeError, "no avalanche in window 5"):
            characterise.aperture_table(values, "open", "open")


# The held deck's references close HELD_CLOSE_NS after their photons, inside
# the dead time; its tests keep the opening deck's gates.

def gate_edges(deck_path):
    """(rise, fall) times in ns of VGATE's pulses, from the deck's PWL."""
    with open(deck_path) as deck:
        text = deck.read()
    block = text.split("VGATE gsrc 0 PWL(")[1].split("+ )")[0]
    points = [line.split()[1:] for line in block.strip().split("\n")]
    levels = [(float(t.rstrip("n")), value) for t, value in points]
    rises = [t + characterise.EDGE_NS / 2 for (t, a), (_, b) in zip(levels, levels[1:])
             if a == "0" and b != "0"]
    falls = [t + characterise.EDGE_NS / 2 for (t, a), (_, b) in zip(levels, levels[1:])
             if a != "0" and b == "0"]
    return list(zip(rises, falls))


class HeldDeck(unittest.TestCase):

    def gates_of(self, edge):
        with tempfile.TemporaryDirectory() as folder:
            netlist = os.path.join(folder, "cells.spice")
            with open(netlist, "w") as out:
                out.write("* leaves\n")
            name, _ = characterise._aperture_deck(folder, os.path.join(folder, "h.spice"),
                                                  netlist, edge)
            return gate_edges(os.path.join(folder, name + ".sp"))

    def test_references_close_inside_the_dead_time(self):
        gates = self.gates_of("held")
        offsets = characterise.APERTURE_OFFSETS_NS["held"]
        self.assertEqual(len(gates), 2 * len(offsets) + 2)
        for window, (rise, fall) in enumerate(gates):
            start = characterise.FIRST_WINDOW_NS + window * characterise.WINDOW_NS
            photon = start + characterise.REFERENCE_PHOTON_NS
            if window >= 2 and window % 2 == 0:
                photon += offsets[window // 2 - 1]
                self.assertAlmostEqual(rise, start + characterise.REFERENCE_PHOTON_NS, places=6)
                self.assertAlmostEqual(fall - photon, 30.0, places=6)
            else:
                self.assertAlmostEqual(rise, start, places=6)
                self.assertAlmostEqual(fall - photon, characterise.HELD_CLOSE_NS, places=6)

    def test_opening_deck_unchanged(self):
        for window, (rise, fall) in enumerate(self.gates_of("open")):
            if window < 2 or window % 2:
                start = characterise.FIRST_WINDOW_NS + window * characterise.WINDOW_NS
                self.assertAlmostEqual(fall - rise, characterise.REFERENCE_GATE_NS, places=6)
                self.assertAlmostEqual(rise, start, places=6)


# ---- pair groups --------------------------------------------------------------

class PairGroups(unittest.TestCase):

    def test_even_groups_in_order(self):
        for count, sizes in ((26, [9, 9, 8]), (12, [12]), (13, [7, 6]), (25, [9, 8, 8]),
                             (1, [1]), (0, [])):
            intervals = [float(k) for k in range(count)]
            with self.subTest(count=count):
                groups = characterise.pair_groups(intervals)
                self.assertEqual([len(group) for group in groups], sizes)
                self.assertEqual([t for group in groups for t in group], intervals)
                self.assertTrue(all(len(group) <= characterise.PAIR_GROUP for group in groups))

    def test_shares_in_their_window(self):
        lead = characterise.PAIR_LEAD_NS
        for end, share in ((0.99, 0.995), (1.02, 1.01)):
            opening = [(lead, 1.0), (lead + 120.0, end)]
            with self.subTest(end=end):
                got = characterise.in_window(opening, [60.0, 120.0, 500.0],
                                             [share, end, 0.5])
                for g, want in zip(got, [1.0, 1.0, 0.5 / end]):
                    self.assertAlmostEqual(g, want, places=12)

    def test_shares_against_too_few_intervals(self):
        with self.assertRaisesRegex(RuntimeError, "3 pair shares for 2 intervals"):
            characterise.in_window([(0.0, 1.0)], [20.0, 30.0], [1.0, 1.0, 1.0])

    def test_tail_beyond_the_coarse_sweep(self):
        self.assertGreater(min(characterise.PAIR_TAIL_NS), 18.0 + max(characterise.PAIR_OFFSETS_NS))
        self.assertLess(max(characterise.PAIR_TAIL_NS) + 20.0,
                        characterise.PAIR_WINDOW_NS - characterise.READ_LEAD_NS)


# ---- pixel subcircuit -----------------------------------------------------------

class Includes(unittest.TestCase):

    def includes_for(self, text):
        with tempfile.TemporaryDirectory() as folder:
            netlist = os.path.join(folder, "cells.spice")
            with open(netlist, "w") as out:
                out.write(text)
            return [os.path.relpath(path, ROOT) for path in
                    characterise.includes(os.path.join(folder, "header.spice"), netlist)[2:]]

    def test_leaves_only(self):
        found = self.includes_for(".subckt olacount_core STORE P P_N VB RST VDD VSS\n.ends\n"
                                  "* olacount_pixel is wired by the benches\n")
        self.assertEqual(found[0], "cells/olacount_pixel.spice")

    def test_extracted_tile(self):
        for line in (".subckt olacount_pixel ANODE GATE RST SEL IREF COL VDD VSS",
                     "  .SUBCKT OLACOUNT_PIXEL ANODE GATE RST SEL IREF COL VDD VSS"):
            found = self.includes_for(f"* tile\n{line}\n.ends\n")
            self.assertNotIn("cells/olacount_pixel.spice", found)
            self.assertEqual(found[0], "benches/lib/spad.spice")

    def test_pixel_named_within_another_cell(self):
        found = self.includes_for(".subckt olacount_pixel_column A B\n.ends\n")
        self.assertEqual(found[0], "cells/olacount_pixel.spice")


# ---- the model on known tables ----------------------------------------------------
# A 10 mV step at every level, COL = STORE - 0.75 V, no droop, the gate's
# aperture from 0 to 1 over 0.2 ns about each edge. A photon inside a gate
# counts; one outside takes nothing; one 0.02 ns before the opening takes
# 0.4 of a packet and is not counted.

TABLES = {
    "step":    [(1.8, 0.01), (1.0, 0.01)],
    "drift":   [(0.0, 0.0)],
    "droop":   [(1.8, 0.0)],
    "sf":      [(1.8, 1.05, 0.0), (1.0, 0.25, 0.0)],
    "open":    [(-0.1, 0.0), (0.1, 1.0)],
    "held":    [(-0.1, 0.0), (0.1, 1.0)],
    "close":   [(-0.1, 1.0), (0.1, 0.0)],
    "rearm":   [(1.0, 0.0), (2.0, 1.0)],
    "restart": [(0.0, 0.0)],
}


class ModelOnTables(unittest.TestCase):

    def test_counts_only_what_the_gate_lets_in(self):
        items = [("rst", 0.0, 100.0),
                 ("gate", 200.0, 220.0), ("photon", 210.0, 0.0),
                 ("photon", 300.0, 0.0),
                 ("gate", 400.0, 402.0), ("photon", 399.98, 0.0),
                 ("gate", 500.0, 520.0), ("photon", 510.0, 0.0),
                 ("read", 150.0, 0.0), ("read", 700.0, 0.0)]
        items.sort(key=lambda item: item[1])
        folder = tempfile.mkdtemp()
        try:
            tables = os.path.join(folder, "tables.txt")
            with open(tables, "w") as out:
                out.write(characterise.format_tables(1.8, 1.5, TABLES, 1.79))
            changes = os.path.join(folder, "changes.txt")
            bench.write_changes(changes, items)
            vvp = os.path.join(folder, "model.vvp")
            subprocess.run(["iverilog", "-g2012", "-o", vvp] + bench.MODEL, check=True)
            reads, packets = bench.simulate(["vvp", "-n", vvp], folder, "model", tables, changes)
        finally:
            shutil.rmtree(folder)
        self.assertEqual(packets, 2)
        self.assertAlmostEqual(reads[0][2], 1.8, places=9)
        self.assertAlmostEqual(1000 * (reads[0][2] - reads[1][2]), 24.0, places=6)


# Dead time 1.5 ns. The first window closes 0.5 ns after its photon, inside
# the dead time, so the next window opens on the held table: 0.2 ns in, its
# photon takes 0.9 of a packet (1.1 with the second table). A window closed
# 10 ns after its photon leaves the opening table, and 0.5 ns in, past the
# held table's last row, the opening table holds as well.

HELD_ITEMS = [("rst", 0.0, 100.0), ("read", 150.0, 0.0),
              ("gate", 200.0, 201.0), ("photon", 200.5, 0.0), ("read", 300.0, 0.0),
              ("gate", 400.0, 402.0), ("photon", 400.2, 0.0), ("read", 450.0, 0.0),
              ("gate", 500.0, 520.0), ("photon", 510.0, 0.0), ("read", 650.0, 0.0),
              ("gate", 700.0, 702.0), ("photon", 700.2, 0.0), ("read", 750.0, 0.0),
              ("gate", 800.0, 801.0), ("photon", 800.5, 0.0), ("read", 850.0, 0.0),
              ("gate", 900.0, 902.0), ("photon", 900.5, 0.0), ("read", 950.0, 0.0)]


class HeldModel(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.mkdtemp()
        cls.vvp = os.path.join(cls.folder, "model.vvp")
        subprocess.run(["iverilog", "-g2012", "-o", cls.vvp] + bench.MODEL, check=True)
        cls.changes = os.path.join(cls.folder, "changes.txt")
        bench.write_changes(cls.changes, sorted(HELD_ITEMS, key=lambda item: item[1]))

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def run_model(self, text):
        tables = os.path.join(self.folder, "tables.txt")
        with open(tables, "w") as out:
            out.write(text)
        return bench.simulate(["vvp", "-n", self.vvp], self.folder, "model", tables,
                              self.changes)

    def test_held_opening_of_both_signs(self):
        for held, share in (([(-0.1, 0.0), (0.1, 0.8), (0.3, 1.0)], 0.9),
                            ([(-0.1, 0.0), (0.1, 1.2), (0.3, 1.0)], 1.1)):
            with self.subTest(share=share):
                text = characterise.format_tables(1.8, 1.5, dict(TABLES, held=held), 1.79)
                reads, packets = self.run_model(text)
                self.assertEqual(packets, 6)
                store = [row[2] for row in reads]
                steps = [1000 * (a - b) for a, b in zip(store, store[1:])]
                for got, want in zip(steps, [10.0, 10 * share, 10.0, 10.0, 10.0, 10.0]):
                    self.assertAlmostEqual(got, want, places=6)

    def test_garbled_held_table(self):
        text = characterise.format_tables(1.8, 1.5, TABLES, 1.79)
        self.assertIn("held 2\n-0.1 0\n0.1 1\nclose 2\n", text)
        for garbled in (text.replace("held 2\n-0.1 0\n0.1 1\n", ""),
                        text.replace("held 2\n-0.1 0\n0.1 1\n", "held 2\n-0.1 0\n0.1 x\n"),
                        text.replace("held 2\n", "held 0\n")):
            with self.subTest(garbled=garbled), \
                    self.assertRaisesRegex(bench.BenchError, "failed"):
                self.run_model(garbled)


# The step is 10% larger 1 us after RST's fall and 10% smaller from 11 us,
# linear between. A read reset starts the time again.

DRIFT_TABLES = dict(TABLES, drift=[(1.0, 0.1), (11.0, -0.1)])
DRIFT_ITEMS = [("rst", 0.0, 100.0), ("read", 1000.0, 0.0),
               ("gate", 1090.0, 1110.0), ("photon", 1100.0, 0.0), ("read", 2000.0, 0.0),
               ("gate", 6090.0, 6110.0), ("photon", 6100.0, 0.0), ("read", 7000.0, 0.0),
               ("gate", 20090.0, 20110.0), ("photon", 20100.0, 0.0), ("read", 21000.0, 0.0),
               ("rst", 30000.0, 30100.0), ("read", 31000.0, 0.0),
               ("gate", 31090.0, 31110.0), ("photon", 31100.0, 0.0), ("read", 32000.0, 0.0),
               ("gate", 33590.0, 33610.0), ("photon", 33600.0, 0.0), ("read", 34000.0, 0.0)]


class DriftModel(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.mkdtemp()
        cls.vvp = os.path.join(cls.folder, "model.vvp")
        subprocess.run(["iverilog", "-g2012", "-o", cls.vvp] + bench.MODEL, check=True)
        cls.changes = os.path.join(cls.folder, "changes.txt")
        bench.write_changes(cls.changes, sorted(DRIFT_ITEMS, key=lambda item: item[1]))

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    def run_model(self, text):
        tables = os.path.join(self.folder, "tables.txt")
        with open(tables, "w") as out:
            out.write(text)
        return bench.simulate(["vvp", "-n", self.vvp], self.folder, "model", tables,
                              self.changes)

    def test_steps_against_the_time_since_reset(self):
        reads, packets = self.run_model(characterise.format_tables(1.8, 1.5, DRIFT_TABLES,
                                                                   1.79))
        self.assertEqual(packets, 5)
        store = [row[2] for row in reads]
        self.assertAlmostEqual(store[0], 1.8, places=9)
        steps = [1000 * (store[k] - store[k + 1]) for k in (0, 1, 2, 4, 5)]
        for got, want in zip(steps, [11.0, 10.0, 9.0, 11.0, 10.5]):
            self.assertAlmostEqual(got, want, places=6)

    def test_tables_without_drift(self):
        text = characterise.format_tables(1.8, 1.5, DRIFT_TABLES, 1.79)
        self.assertIn("step 2\n1.8 0.01\n1 0.01\ndrift 2\n1 0.1\n11 -0.1\ndroop 1\n", text)
        for garbled in (text.replace("drift 2\n1 0.1\n11 -0.1\n", ""),
                        text.replace("11 -0.1\n", "11 x\n"),
                        text.replace("drift 2\n", "drift 0\n")):
            with self.subTest(garbled=garbled[:60]), \
                    self.assertRaisesRegex(bench.BenchError, "failed"):
                self.run_model(garbled)



# ---- column read --------------------------------------------------------------
# OUT on transistors at 1.27, 1.25, 0.85 and 0.43 V; the model is off by
# +0.4, -1.2, +0.8 and 0 mV, so the worst is 1.2 mV. The second model holds
# the same errors in the other order.

def out_rows(out_mv):
    return [(14150.0 + 16600.0 * k, 1.045, 1.806, v / 1000) for k, v in enumerate(out_mv)]


OUT_TRANSISTOR = out_rows([1270, 1250, 850, 430])
OUT_MODEL      = out_rows([1270.4, 1248.8, 850.8, 430])
OUT_REVERSED   = out_rows([1270, 1250.8, 848.8, 430.4])


class CompareOut(unittest.TestCase):

    def test_worst_error(self):
        self.assertAlmostEqual(bench.compare_out(OUT_TRANSISTOR, OUT_MODEL), 1.2, places=6)

    def test_worst_in_the_other_order(self):
        self.assertAlmostEqual(bench.compare_out(OUT_TRANSISTOR, OUT_REVERSED), 1.2, places=6)
        self.assertAlmostEqual(bench.compare_out(OUT_MODEL, OUT_TRANSISTOR), 1.2, places=6)

    def test_out_alone_is_compared(self):
        model = [(t, col + 0.1, store - 0.1, out) for t, col, store, out in OUT_TRANSISTOR]
        self.assertEqual(bench.compare_out(OUT_TRANSISTOR, model), 0.0)

    def test_lengths_differ(self):
        with self.assertRaisesRegex(bench.BenchError, "3 OUT reads against 4"):
            bench.compare_out(OUT_TRANSISTOR, OUT_MODEL[:3])

    def test_times_differ(self):
        shifted = OUT_MODEL[:2] + [(47200.0,) + tuple(OUT_MODEL[2][1:])] + OUT_MODEL[3:]
        with self.assertRaisesRegex(bench.BenchError, "47200 ns against 47350 ns"):
            bench.compare_out(OUT_TRANSISTOR, shifted)

    def test_no_reads(self):
        with self.assertRaisesRegex(bench.BenchError, "no OUT reads"):
            bench.compare_out([], [])


class ColumnFrame(unittest.TestCase):

    def setUp(self):
        self.items = bench.column_frame()

    def of(self, kind):
        return [(t1, t2) for k, t1, t2 in self.items if k == kind]

    def test_four_frames_and_their_counts(self):
        reads = [t for t, _ in self.of("read")]
        self.assertEqual(reads, [14150.0, 30750.0, 47350.0, 63950.0])
        gates = self.of("gate")
        photons = [t for t, _ in self.of("photon")]
        counted = [sum(1 for t in photons if a < t < b) for a, b in gates]
        self.assertEqual(counted, [0, 1, 24, 48])
        self.assertEqual(len(photons), 73)
        self.assertEqual(photons[-1], 49800.0 + 1600.0 + 47 * 200.0)
        self.assertEqual(self.of("end"), [(64000.0, 0.0)])

    def test_read_timing_in_each_frame(self):
        rows = self.of("sel")
        clamps = self.of("clamp")
        resets = self.of("rst")
        for frame, (sel_on, sel_off) in enumerate(rows):
            t0 = 16600.0 * frame
            self.assertEqual((sel_on - t0, sel_off - t0), (12800.0, 16200.0))
            self.assertEqual(clamps[frame][1] - t0, 13400.0)
            self.assertEqual(clamps[frame][0], t0 - 300.0 if frame else 0.0)
            self.assertEqual(resets[2 * frame], (t0, t0 + 500.0))
            self.assertEqual(resets[2 * frame + 1], (t0 + 13450.0, t0 + 13650.0))
            self.assertEqual(self.of("prev")[frame], (t0 + 11400.0, t0 + 12700.0))

    def test_changes_drive_clamp_and_leave_the_row_before(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "changes.txt")
            bench.write_changes(path, self.items)
            with open(path) as text:
                changes = [line.split() for line in text]
        clamp = [(float(t), int(v)) for t, pin, v in changes if pin == "5"]
        self.assertEqual(clamp[:3], [(0.0, 1), (13400.0, 0), (16300.0, 1)])
        self.assertEqual(len(clamp), 8)
        self.assertEqual(sorted({pin for _, pin, _ in changes}), ["0", "1", "2", "3", "4", "5"])
        self.assertFalse(any(float(t) == 11400.0 for t, _, _ in changes))


# ---- read reset and column tables -----------------------------------------------
# STORE 1.7930 V 1.05 us after SEL's fall and 0.2 mV lower 1 us later: back
# at the reset's fall, 1.6 us before the first read, it stood 0.32 mV higher.

class ReadReset(unittest.TestCase):

    def test_level_at_the_reset_fall(self):
        values = {"r_reset_sel": 1.7930, "r_reset_sel_late": -0.0002}
        self.assertAlmostEqual(characterise.read_reset(values), 1.79332, places=9)

    def test_rising_store(self):
        values = {"r_reset_sel": 1.7930, "r_reset_sel_late": 0.0001}
        self.assertAlmostEqual(characterise.read_reset(values), 1.79284, places=9)


# Each cycle holds COL at 1.05 V less the step, with 0.5 mV more as the sink
# leaves it, and reads COL back at 1.0502 V; OUT is 1.25 V less twice the
# change. The clamp level reads 1.2 V plus 0.1 mV a cycle.

def column_values():
    values = {}
    for k, step in enumerate(characterise.COLUMN_STEPS_V):
        held = 1.05 - step + 0.0005
        values.update({f"r_held_{k}": held, f"r_col_{k}": 1.0502,
                       f"r_out_{k}": 1.25 - 2 * (1.0502 - held),
                       f"r_clamp_{k}": 1.2 + 0.0001 * k})
    return values


class ColumnTable(unittest.TestCase):

    def test_known_table(self):
        clamp_v, table = characterise.column_table(column_values())
        steps = characterise.COLUMN_STEPS_V
        self.assertEqual(len(table), 15)
        self.assertEqual((steps[0], steps[-1]), (-0.05, 0.65))
        self.assertAlmostEqual(clamp_v, 1.2007, places=9)
        for (dv, out), step in zip(table, steps):
            self.assertAlmostEqual(dv, step - 0.0003, places=9)
            self.assertAlmostEqual(out, 1.25 - 2 * (step - 0.0003), places=9)

    def test_change_out_of_order(self):
        values = column_values()
        values["r_held_6"] = values["r_held_4"]
        with self.assertRaisesRegex(RuntimeError, "does not follow"):
            characterise.column_table(values)

    def test_missing_read(self):
        values = column_values()
        del values["r_out_9"]
        with self.assertRaises(KeyError):
            characterise.column_table(values)

    def test_file(self):
        text = characterise.format_column(1.2, [(-0.05, 1.35), (0.0, 1.25), (0.65, -0.05)])
        self.assertEqual(text, "clamp_v 1.2\nout 3\n-0.05 1.35\n0 1.25\n0.65 -0.05\n")

    def test_tables_file_holds_the_read_reset(self):
        text = characterise.format_tables(1.8, 10.0, TABLES, 1.79)
        self.assertTrue(text.startswith("reset_v 1.8\nreset_sel_v 1.79\ndead_ns 10\nstep 2\n"))


class ColumnIncludes(unittest.TestCase):

    def includes_for(self, text, frame):
        with tempfile.TemporaryDirectory() as folder:
            netlist = os.path.join(folder, "cells.spice")
            with open(netlist, "w") as out:
                out.write(text)
            return [os.path.relpath(path, ROOT) for path in
                    characterise.includes(os.path.join(folder, "header.spice"), netlist,
                                          frame)[2:]]

    TILE   = ".subckt olacount_pixel ANODE GATE RST SEL IREF COL VDD VSS\n.ends\n"
    COLUMN = ".subckt olacount_column COL IBIAS VREF CLAMP OUT VDD VSS\n.ends\n"
    AMP    = ".subckt olacount_column_amp INN INP OUT IBIAS VDD VSS\n.ends\n"

    def test_tile_and_column(self):
        found = self.includes_for(self.TILE + self.COLUMN, "pixel")
        self.assertEqual(found, ["benches/lib/spad.spice", "benches/lib/sources.spice",
                                 "benches/lib/frame.spice"])

    def test_column_added(self):
        found = self.includes_for(self.TILE + self.AMP, "pixel")
        self.assertEqual(found[-1], "cells/olacount_column.spice")
        self.assertNotIn("cells/olacount_pixel.spice", found)

    def test_column_frame(self):
        found = self.includes_for(self.TILE + self.COLUMN, "column")
        self.assertEqual(found, ["benches/lib/spad.spice", "benches/lib/sources.spice",
                                 "benches/lib/column_frame.spice",
                                 "cells/olacount_readout.spice"])
        readout = ".subckt olacount_readout STORE SEL COL VDD VSS\n.ends\n"
        found = self.includes_for(self.TILE + self.COLUMN + readout, "column")
        self.assertNotIn("cells/olacount_readout.spice", found)

    def test_column_alone(self):
        self.assertEqual(self.includes_for(self.AMP, "alone"),
                         ["benches/lib/sources.spice", "cells/olacount_column.spice"])

    def test_clamp_only_on_the_column_frame(self):
        with tempfile.TemporaryDirectory() as folder:
            stimulus = os.path.join(folder, "stimulus.txt")
            bench.write_stimulus(stimulus, [("clamp", 0.0, 100.0), ("read", 50.0, 0.0),
                                            ("end", 200.0, 0.0)])
            with self.assertRaisesRegex(ValueError, "only on the column frame"):
                characterise.replay(folder, "header.spice", "cells.spice", stimulus)


# ---- the model's column on known tables --------------------------------------------
# COL = STORE - 0.75 V, a 10 mV step, and a residue of 2 mV at SEL's fall. A
# reset with SEL high leaves 1.81 V once SEL is low, so COL reads 1.058 V
# while SEL is still high. OUT is 1.25 V less twice COL's change from the
# clamp's fall, so one event and the read reset give 1.214 V.

READ_TABLES = dict(TABLES, sf=[(1.9, 1.15, 0.002), (1.0, 0.25, 0.002)])
COLUMN_TABLE = [(-0.05, 1.35), (0.0, 1.25), (0.3, 0.65), (0.65, -0.05)]
READ_ITEMS = [("rst", 0.0, 100.0), ("gate", 150.0, 170.0), ("photon", 160.0, 0.0),
              ("read", 190.0, 0.0), ("sel", 200.0, 1000.0), ("clamp", 0.0, 300.0),
              ("read", 350.0, 0.0), ("rst", 400.0, 450.0), ("read", 900.0, 0.0),
              ("read", 1100.0, 0.0)]


class ColumnModel(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.mkdtemp()
        cls.vvp = os.path.join(cls.folder, "model.vvp")
        subprocess.run(["iverilog", "-g2012", "-o", cls.vvp] + bench.MODEL, check=True)
        cls.changes = os.path.join(cls.folder, "changes.txt")
        bench.write_changes(cls.changes, sorted(READ_ITEMS, key=lambda item: item[1]))
        cls.tables = cls.write("tables.txt", characterise.format_tables(1.8, 1.5, READ_TABLES,
                                                                         1.81))

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.folder)

    @classmethod
    def write(cls, name, text):
        path = os.path.join(cls.folder, name)
        with open(path, "w") as out:
            out.write(text)
        return path

    def run_model(self, column_text, tables=None):
        column = self.write("column.txt", column_text)
        return bench.simulate(["vvp", "-n", self.vvp], self.folder, "model",
                              tables or self.tables, self.changes, column)

    def test_known_reads(self):
        reads, packets = self.run_model(characterise.format_column(1.2, COLUMN_TABLE))
        self.assertEqual(packets, 1)
        expected = [(190.0, 0.0, 1.79, 1.2), (350.0, 1.04, 1.79, 1.25),
                    (900.0, 1.058, 1.808, 1.214), (1100.0, 0.0, 1.81, 1.35)]
        self.assertEqual(len(reads), 4)
        for got, want in zip(reads, expected):
            for g, w in zip(got, want):
                self.assertAlmostEqual(g, w, places=6)

    def test_garbled_column_files(self):
        for text in ("clamp 1.2\nout 1\n0 1.25\n",
                     "clamp_v 1.2\nout 2\n0 1.25\n",
                     "clamp_v 1.2\nout 2\n0.1 1.05\n0 1.25\n",
                     "clamp_v 1.2\nout 1\n0 1.25\n0.1 1.05\n",
                     "clamp_v 1.2\nout 0\n",
                     "clamp_v 1.2\nout 2\n0 x\n0.1 1.05\n"):
            with self.subTest(text=text), self.assertRaisesRegex(bench.BenchError, "failed"):
                self.run_model(text)

    def test_missing_column_file(self):
        with self.assertRaisesRegex(bench.BenchError, "failed"):
            bench.simulate(["vvp", "-n", self.vvp], self.folder, "model", self.tables,
                           self.changes, os.path.join(self.folder, "absent.txt"))

    def test_tables_without_read_reset(self):
        text = characterise.format_tables(1.8, 1.5, READ_TABLES, 1.81)
        tables = self.write("old_tables.txt", text.replace("reset_sel_v 1.81\n", ""))
        with self.assertRaisesRegex(bench.BenchError, "failed"):
            self.run_model(characterise.format_column(1.2, COLUMN_TABLE), tables)


if __name__ == "__main__":
    unittest.main()
