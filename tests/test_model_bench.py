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
        counted = [t for t in inside if (t - 500.0) % 1000.0 == 0.0]
        self.assertEqual(len(counted), 48)
        # the dead-time photons are the only others inside a gate
        self.assertEqual(sorted(set(inside) - set(counted)),
                         [500.0 + 1000.0 * k + 3.0 for k in range(4, 49, 8)])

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


def level_values():
    values = {"r_anode_rise": 4.6201e-6, "r_anode_back": 4.6301e-6}
    for level in range(characterise.LEVEL_COUNT):
        base = 1.8 - 0.1 * level
        hold_end = 2 * DROOP_V_PER_US
        sel_after = hold_end + DROOP_V_PER_US * 1.05 + RESIDUE_V
        before = sel_after + DROOP_V_PER_US * 0.04
        after = before - STEP_V + DROOP_V_PER_US * 0.41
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
        for level in range(characterise.LEVEL_COUNT):
            base = 1.8 - 0.1 * level
            self.assertAlmostEqual(step[level][0], base - 0.00279, places=9)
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


# The aperture runs: a priming window, then references and tests in turn.
# References rise by 0.1 mV a window, so each test must be judged against
# the mean of its own two neighbours.
SHARES = {
    "open":  [0.0, 0.01, 0.02, 0.05, 0.2, 0.5, 0.8, 0.95, 0.98, 0.99, 1.0, 1.01, 1.02, 1.015,
              1.005],
    "close": [1.02, 1.01, 0.99, 0.98, 0.9, 0.5, 0.2, 0.05, 0.02, 0.01, 0.0],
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
        table = characterise.aperture_table(aperture_values("open"), "open", "open")
        offsets = characterise.APERTURE_OFFSETS_NS["open"]
        self.assertEqual([offset for offset, _ in table], offsets + [20.0])
        for (_, got), want in zip(table, SHARES["open"] + [1.0]):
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
    "droop":   [(1.8, 0.0)],
    "sf":      [(1.8, 1.05, 0.0), (1.0, 0.25, 0.0)],
    "open":    [(-0.1, 0.0), (0.1, 1.0)],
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
                out.write(characterise.format_tables(1.8, 1.5, TABLES))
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


if __name__ == "__main__":
    unittest.main()
