# ----------------------------------------------------------------------------
# test_measure.py    known answers and bad inputs for tools/measure.py
# ----------------------------------------------------------------------------
import math
import os
import subprocess
import sys
import unittest

ROOT  = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "tools"))

import measure  # noqa: E402


def run_cli(bench, case):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if case is not None:
        environment["SIGNOFF_DIR"] = os.path.join(CASES, case)
    return subprocess.run([sys.executable, "tools/measure.py", bench], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def figures(output):
    found = {}
    for line in output.splitlines():
        if line.startswith("#"):
            continue
        name, _, value = line.partition(" = ")
        found.setdefault(name, []).append(float(value))
    return found


# ---- steps and counted -----------------------------------------------------

class Steps(unittest.TestCase):

    def test_falling_store_gives_positive_steps(self):
        steps = measure.steps_mv([1.8, 1.79, 1.775])
        self.assertEqual(len(steps), 2)
        self.assertAlmostEqual(steps[0], 10.0, places=9)
        self.assertAlmostEqual(steps[1], 15.0, places=9)

    def test_rising_store_gives_negative_steps(self):
        steps = measure.steps_mv([1.775, 1.79, 1.8])
        self.assertAlmostEqual(steps[0], -15.0, places=9)
        self.assertAlmostEqual(steps[1], -10.0, places=9)

    def test_too_few_samples(self):
        with self.assertRaisesRegex(ValueError, "1 samples, at least 2"):
            measure.steps_mv([1.8])

    def test_not_finite(self):
        with self.assertRaisesRegex(ValueError, "sample 1 is nan"):
            measure.steps_mv([1.8, math.nan, 1.78])

    def test_counted_bounds_are_strict(self):
        steps = [4.99, 5.0, 5.01, 10.0, 14.99, 15.0, 15.01, -10.0]
        self.assertEqual(measure.counted(steps), 3)
        self.assertEqual(measure.counted(steps, low_mv=4, high_mv=16), 7)


# ---- INL -------------------------------------------------------------------
# The least-squares line through k^2 over k = 0..48 has slope 48 and leaves
# 376 at k = 0 and 48, so the INL is 100 * 376 / (48 * 48) = 16.3194 %.

class Inl(unittest.TestCase):

    def test_parabola(self):
        inl = measure.inl_pct([k * k for k in range(49)])
        self.assertAlmostEqual(inl, 100 * 376 / 2304, places=9)

    def test_full_scale_counts(self):
        inl = measure.inl_pct([k * k for k in range(49)], full_scale_counts=24)
        self.assertAlmostEqual(inl, 2 * 100 * 376 / 2304, places=9)

    def test_sign_of_slope_does_not_matter(self):
        inl = measure.inl_pct([-k * k for k in range(49)])
        self.assertAlmostEqual(inl, 100 * 376 / 2304, places=9)

    def test_straight_line(self):
        self.assertAlmostEqual(measure.inl_pct([1.0 - 0.009 * k for k in range(49)]), 0, places=9)

    def test_flat(self):
        with self.assertRaisesRegex(ValueError, "flat"):
            measure.inl_pct([1.0, 1.0, 1.0, 1.0])

    def test_too_few_samples(self):
        with self.assertRaisesRegex(ValueError, "2 samples, at least 3"):
            measure.inl_pct([1.0, 0.99])


# ---- aperture and worst ----------------------------------------------------

class Aperture(unittest.TestCase):

    def test_share_of_reference(self):
        self.assertAlmostEqual(measure.aperture_pct(4.5, 9.0), 50.0, places=9)

    def test_wrong_sign_shows(self):
        self.assertAlmostEqual(measure.aperture_pct(-0.9, 9.0), -10.0, places=9)

    def test_reference_not_positive(self):
        for reference in (0.0, -9.0):
            with self.assertRaisesRegex(ValueError, "reference step"):
                measure.aperture_pct(4.5, reference)

    def test_worst_in_both_orders(self):
        self.assertEqual(measure.worst([0.1, -0.5, 0.3]), 0.5)
        self.assertEqual(measure.worst([0.3, -0.5, 0.1]), 0.5)
        self.assertEqual(measure.worst([0.5, -0.1]), 0.5)
        self.assertEqual(measure.worst([-0.1, 0.5]), 0.5)


# ---- sample files ----------------------------------------------------------

class Files(unittest.TestCase):

    def read_count(self, case):
        path = os.path.join(CASES, case, "count_samples.txt")
        return measure.read_samples(path, ["store_v", "col_v"], 49)

    def test_reads_columns_by_name(self):
        table = self.read_count("count_ramp")
        self.assertEqual(len(table["store_v"]), 49)
        self.assertAlmostEqual(table["col_v"][1], 1.0404924, places=9)

    def test_missing_file(self):
        with self.assertRaisesRegex(ValueError, r"nothing_here\.txt: cannot read"):
            measure.read_samples(os.path.join(CASES, "nothing_here.txt"), ["store_v"])

    def test_missing_column_in_header(self):
        with self.assertRaisesRegex(ValueError, r"count_samples\.txt:1: no column col_v"):
            self.read_count("count_no_col")

    def test_missing_column_in_row(self):
        with self.assertRaisesRegex(ValueError, r"count_samples\.txt:21: missing column"):
            self.read_count("count_short_row")

    def test_text_in_number(self):
        with self.assertRaisesRegex(ValueError, r"count_samples\.txt:12: store_v is not a number"):
            self.read_count("count_garbled")

    def test_not_finite(self):
        with self.assertRaisesRegex(ValueError, r"count_samples\.txt:7: col_v is nan"):
            self.read_count("count_nan")

    def test_truncated(self):
        with self.assertRaisesRegex(ValueError, "30 samples, the bench writes 49"):
            self.read_count("count_truncated")

    def test_extra_row(self):
        with self.assertRaisesRegex(ValueError, "50 samples, the bench writes 49"):
            self.read_count("count_extra_row")


# ---- command line ----------------------------------------------------------

class CommandLine(unittest.TestCase):

    def test_count(self):
        result = run_cli("count", "count_ramp")
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = result.stdout.splitlines()
        steps = [f"step_mv = {9 + 0.01 * k:.6g}" for k in range(48)]
        self.assertEqual(lines[:48], steps)
        self.assertEqual(lines[48:], ["inl_pct = 0.94",
                                      "counted = 48",
                                      "col_step_mv = 9",
                                      "step_first_mv = 9",
                                      "step_last_mv = 9.47"])

    def test_count_missed_and_double_step(self):
        for case in ("count_missed", "count_double"):
            result = run_cli("count", case)
            self.assertEqual(result.returncode, 0, result.stderr)
            self.assertEqual(figures(result.stdout)["counted"], [47], case)

    def test_count_extra_row(self):
        result = run_cli("count", "count_extra_row")
        self.assertEqual(result.returncode, 1)
        self.assertEqual(result.stdout, "")
        self.assertIn("count_samples.txt: 50 samples, the bench writes 49", result.stderr)

    def test_core_min_and_max_in_both_orders(self):
        for case, first, last in [("core_growing", 5, 5.47), ("core_shrinking", 5.47, 5)]:
            result = run_cli("core", case)
            self.assertEqual(result.returncode, 0, result.stderr)
            found = figures(result.stdout)
            self.assertEqual(found["step_first_mv"], [first])
            self.assertEqual(found["step_last_mv"], [last])
            self.assertEqual(found["step_min_mv"], [5])
            self.assertEqual(found["step_max_mv"], [5.47])

    def test_aperture_outside_in_both_orders(self):
        for case, outside in [("aperture_before_larger", [0.5, 0.2]),
                              ("aperture_after_larger", [0.2, 0.5])]:
            result = run_cli("aperture", case)
            self.assertEqual(result.returncode, 0, result.stderr)
            found = figures(result.stdout)
            self.assertEqual(found["inside_pct"], [96])
            self.assertEqual(found["outside_pct"], outside)
            self.assertEqual(found["ref_step_mv"], [9.8, 10.2, 9.8, 10.2])

    def test_aperture_each_test_against_its_own_references(self):
        result = run_cli("aperture", "aperture_references_differ")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.splitlines(),
                         ["ref_step_mv = 9", "ref_step_mv = 10", "ref_step_mv = 11",
                          "ref_step_mv = 12", "inside_pct = 96", "outside_pct = 0.5",
                          "outside_pct = 0.2"])

    def test_aperture_no_packet_prints_references_alone(self):
        result = run_cli("aperture", "aperture_no_packet")
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = result.stdout.splitlines()
        self.assertEqual(lines[:4], ["ref_step_mv = 0.004", "ref_step_mv = 0.002",
                                     "ref_step_mv = -0.001", "ref_step_mv = 0.003"])
        self.assertEqual(len(lines), 5)
        self.assertRegex(lines[4], r"^# no shares: a reference step of -0\.001 mV")

    def test_edges(self):
        result = run_cli("edges", "edges")
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = result.stdout.splitlines()
        self.assertEqual(lines[:5], ["ref_step_mv = 9.8", "ref_step_mv = 10.2",
                                     "ref_step_mv = 10", "ref_step_mv = 9.9",
                                     "ref_step_mv = 10.1"])
        found = figures(result.stdout)
        self.assertEqual(found["inside_pct"], [97, 95])
        self.assertEqual(found["outside_pct"], [1, 0.3])

    def test_edges_no_packet_prints_references_alone(self):
        result = run_cli("edges", "edges_no_packet")
        self.assertEqual(result.returncode, 0, result.stderr)
        found = figures(result.stdout)
        self.assertEqual(found, {"ref_step_mv": [0.002, 0.003, 0.001, -0.002, 0.004]})
        self.assertIn("# no shares: a reference step of -0.002 mV", result.stdout)

    def test_edges_reference_spread(self):
        result = run_cli("edges", "edges_spread")
        self.assertEqual(result.returncode, 1)
        self.assertEqual(result.stdout, "")
        self.assertIn("reference steps differ by more than 5%", result.stderr)

    def test_pair(self):
        result = run_cli("pair", "pair")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.splitlines(),
                         ["error_pct = 1", "error_pct = 2", "ref_step_mv = 10"])

    def test_mismatch(self):
        result = run_cli("mismatch", "mismatch")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.splitlines(), ["step_mv = 9.5"])

    def test_mismatch_events_not_positive(self):
        for case, events in [("mismatch_no_events", "0"), ("mismatch_reversed", "-16")]:
            result = run_cli("mismatch", case)
            self.assertEqual(result.returncode, 1)
            self.assertEqual(result.stdout, "")
            self.assertIn(f"mismatch: {events} events between the two reads", result.stderr)

    def test_interval(self):
        result = run_cli("interval", "interval")
        self.assertEqual(result.returncode, 0, result.stderr)
        found = figures(result.stdout)
        self.assertEqual(found["deviation_pct"], [1, 1.5, 0.2, 0.1, 0.1, 0.05, 0.8, 0.7])
        self.assertEqual(found["deviation_20ns_pct"], [0.5, 0.3])
        self.assertEqual(found["lone_step_mv"], [10.2])
        self.assertEqual(found["lone_slope_pct"], [0.2])
        self.assertLess(found["lone_resid_pct"][0], 1e-9)
        self.assertEqual(found["outside_step_pct"], [0.4])

    def test_interval_lone_event_without_packet(self):
        result = run_cli("interval", "interval_no_packet")
        self.assertEqual(result.returncode, 1)
        self.assertEqual(result.stdout, "")
        self.assertIn("a lone event took no packet (0.5 mV)", result.stderr)

    def test_interval_lone_steps_off_their_line(self):
        result = run_cli("interval", "interval_scattered")
        self.assertEqual(result.returncode, 1)
        self.assertEqual(result.stdout, "")
        self.assertIn("the lone steps lie 0.654366 % off their line", result.stderr)

    def test_column(self):
        result = run_cli("column", "column")
        self.assertEqual(result.returncode, 0, result.stderr)
        found = figures(result.stdout)
        self.assertEqual(found["out_step_mv"], [17.5, 17.4792, 17.5])
        # one read 0.5 mV off the line at 24 counts: 0.728652 x 0.5 mV over
        # 48 x 17.498 mV
        self.assertAlmostEqual(found["out_inl_pct"][0], 0.0433768, places=6)
        self.assertEqual(found["out_settle_pct"], [0, 0.571429, 2, 1.14286])
        self.assertEqual(found["store_step_mv"], [10, 10.05, 10])
        self.assertAlmostEqual(found["column_gain"][0], 0.84 / 0.4176, places=5)
        self.assertEqual(found["out_zero_mv"], [22])
        self.assertEqual(found["out_full_v"], [0.482])

    def test_column_inl_counts_are_the_reads(self):
        # the same levels taken as counts 0 to 3 would bend the line
        levels = [1.322, 1.3045, 0.9025, 0.482]
        self.assertAlmostEqual(measure.inl_pct(levels, counts=[0, 1, 24, 48]), 0.0433768, places=6)
        self.assertGreater(measure.inl_pct(levels), 1)
        with self.assertRaisesRegex(ValueError, "3 counts for 4 levels"):
            measure.inl_pct(levels, counts=[0, 1, 24])

    def test_column_bad_inputs(self):
        for case, message in [("column_wrong_counts", "frames of [0.0, 1.0, 12.0, 48.0] counts"),
                              ("column_truncated", "3 samples, the bench writes 4"),
                              ("column_no_packet", "no packet: OUT steps [0.0, 0.0, 0.0]")]:
            result = run_cli("column", case)
            self.assertEqual(result.returncode, 1, case)
            self.assertEqual(result.stdout, "")
            self.assertIn(message, result.stderr)

    def test_cds(self):
        result = run_cli("cds", "cds")
        self.assertEqual(result.returncode, 0, result.stderr)
        found = figures(result.stdout)
        # OUT reads 15.5 counts and COL 17 against 16 given
        self.assertAlmostEqual(found["count_error_out"][0], -0.5, places=5)
        self.assertAlmostEqual(found["count_error_col"][0], 1.0, places=5)
        self.assertEqual(found["step_mv"], [10])
        self.assertEqual(found["cds_mv"], [127.9])

    def test_cds_bad_inputs(self):
        for case, message in [("cds_no_packet", "no packet: a mean step of 0 mV"),
                              ("cds_no_events", "0 events in the frame")]:
            result = run_cli("cds", case)
            self.assertEqual(result.returncode, 1, case)
            self.assertEqual(result.stdout, "")
            self.assertIn(message, result.stderr)

    def test_garbled_prints_no_figure(self):
        result = run_cli("count", "count_garbled")
        self.assertEqual(result.returncode, 1)
        self.assertEqual(result.stdout, "")
        self.assertIn("count_samples.txt:12: store_v is not a number: '1.7095500000x'",
                      result.stderr)

    def test_missing_file(self):
        result = run_cli("count", "pair")
        self.assertEqual(result.returncode, 1)
        self.assertEqual(result.stdout, "")
        self.assertIn("count_samples.txt: cannot read", result.stderr)

    def test_no_run_folder(self):
        result = run_cli("count", None)
        self.assertEqual(result.returncode, 1)
        self.assertIn("SIGNOFF_DIR is not set", result.stderr)

    def test_unknown_bench(self):
        result = run_cli("nobench", "count_ramp")
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn("usage", result.stderr)


if __name__ == "__main__":
    unittest.main()
