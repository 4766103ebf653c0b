"""The independent comparisons of run_bench can fail: a factor 2 and a rise/fall swap are caught
(fan-out one and four); the delay methods at a stated polarity; the function check's verdict.

Synthetic waveforms with known, unequal rise and fall delays; no kit needed.
"""
import os
import pathlib
import sys
import unittest

for _v in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_v, "1")
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "spec"))
import measure  # noqa: E402
import prbs  # noqa: E402
import run_bench  # noqa: E402

VDD, SWING = 1.2, 0.4
RISE, FALL = 11.0, 23.0          # ps, deliberately unequal


def edge_wave(t, edges, v0, v1, ramp):
    """Level v0, then at each (time, to_high) a linear ramp of full length ramp centred there."""
    v = np.full_like(t, v0 if not edges or edges[0][1] else v1)
    start = v.copy()
    cur = start[0]
    for tc, up in edges:
        target = v1 if up else v0
        x = np.clip((t - (tc - ramp / 2)) / ramp, 0.0, 1.0)
        v = v + (target - cur) * x
        cur = target
    return v


def synthetic(rise=RISE, fall=FALL):
    t = np.arange(0.0, 700.0, 0.25)
    lo, hi = VDD - SWING, VDD
    ein = [(200.0, True), (450.0, False)]
    eout = [(200.0 + rise, True), (450.0 + fall, False)]
    ip = edge_wave(t, ein, lo, hi, 25.0)
    in_ = edge_wave(t, [(a, not u) for a, u in ein], lo, hi, 25.0)
    op = edge_wave(t, eout, lo, hi, 30.0)
    on = edge_wave(t, [(a, not u) for a, u in eout], lo, hi, 30.0)
    return t, ip, in_, op, on


class DelayMethods(unittest.TestCase):
    def test_both_methods_find_the_known_delays(self):
        t, ip, in_, op, on = synthetic()
        d = measure.diff_delays(t, ip, in_, op, on)
        mid = (VDD - SWING / 2, VDD - SWING / 2)
        s = measure.se_delays(t, ip, in_, op, on, mid, mid)
        for m in (d, s):
            self.assertEqual(len(m["rise"]), 1)
            self.assertEqual(len(m["fall"]), 1)
            self.assertAlmostEqual(m["rise"][0], RISE, places=6)
            self.assertAlmostEqual(m["fall"][0], FALL, places=6)

    def test_polarity(self):
        """An inverting stage (outputs crossed): found at polarity -1 (rise = the output's rising
        edge, after the input's fall), by either method; not found at +1; found at 0."""
        t, ip, in_, op, on = synthetic()
        mid = (VDD - SWING / 2, VDD - SWING / 2)
        for m in (measure.diff_delays(t, ip, in_, on, op, -1),
                  measure.se_delays(t, ip, in_, on, op, mid, mid, -1)):
            self.assertAlmostEqual(m["rise"][0], FALL, places=6)
            self.assertAlmostEqual(m["fall"][0], RISE, places=6)
        for m in (measure.diff_delays(t, ip, in_, on, op, 1),
                  measure.se_delays(t, ip, in_, on, op, mid, mid, 1)):
            self.assertEqual((m["rise"], m["fall"]), ([], []))
        for a, b in ((op, on), (on, op)):
            m = measure.diff_delays(t, ip, in_, a, b, 0)
            self.assertEqual(rounded(sorted(m["rise"] + m["fall"])), rounded([RISE, FALL]))
        with self.assertRaises(ValueError):
            measure.diff_delays(t, ip, in_, op, on, 2)

    def test_xcorr_finds_a_shift(self):
        bits = prbs.spec_bits()
        ui = 100.0
        pts = np.array(prbs.pwl_points(bits, ui, 1.0, -1.0, 20.0))
        t = np.arange(0.0, len(bits) * ui, 0.5)
        a = np.interp(t, pts[:, 0], pts[:, 1])
        b = np.interp(t - 17.3, pts[:, 0], pts[:, 1])
        self.assertAlmostEqual(measure.xcorr_delay(t, a, b, 0.5, ui), 17.3, delta=0.3)


def rounded(values):
    """The values rounded to 1e-6 (what the synthetic delays are exact to)."""
    return [round(v, 6) for v in values]


class IndependentChecksFail(unittest.TestCase):
    def setUp(self):
        t, ip, in_, op, on = synthetic()
        mid = (VDD - SWING / 2, VDD - SWING / 2)
        d = measure.diff_delays(t, ip, in_, op, on)
        s = measure.se_delays(t, ip, in_, op, on, mid, mid)
        self.delay = {"rise": d["rise"][0], "fall": d["fall"][0],
                      "mean": 0.5 * (d["rise"][0] + d["fall"][0])}
        self.se = {"rise": s["rise"][0], "fall": s["fall"][0]}
        self.xc = self.delay["mean"]
        self.fo4 = {k: 2.5 * v for k, v in self.delay.items()}
        self.fo4_se = {k: 2.5 * v for k, v in self.se.items()}
        self.swing, self.tail_ua, self.r_d = 0.38, 270.0, 0.38 / 270e-6 * 1.02

    def checks(self, **kw):
        a = dict(swing=self.swing, tail_ua=self.tail_ua, r_d=self.r_d, delay_ps=self.delay,
                 delay_se=self.se, delay_xcorr=self.xc, fo4_ps=self.fo4, fo4_se=self.fo4_se)
        a.update(kw)
        return run_bench.independent_checks(**a)

    def failed(self, checks):
        return [c["what"] for c in checks if not c["ok"]]

    def test_consistent_results_pass(self):
        self.assertEqual(self.failed(self.checks()), [])

    def test_swing_factor_two_caught(self):
        self.assertTrue(self.failed(self.checks(swing=2 * self.swing)))
        self.assertTrue(self.failed(self.checks(swing=self.swing / 2)))
        self.assertTrue(self.failed(self.checks(r_d=2 * self.r_d)))
        self.assertTrue(self.failed(self.checks(tail_ua=2 * self.tail_ua)))

    def test_delay_factor_two_caught(self):
        doubled = {k: 2 * v for k, v in self.delay.items()}
        f = self.failed(self.checks(delay_ps=doubled))
        self.assertIn("delay rise: differential vs single-ended", f)
        self.assertIn("delay fall: differential vs single-ended", f)
        self.assertIn("delay mean: edges vs PRBS cross-correlation", f)
        self.assertTrue(self.failed(self.checks(delay_xcorr=2 * self.xc)))

    def test_fo4_factor_two_and_swap_caught(self):
        f = self.failed(self.checks(fo4_ps={k: 2 * v for k, v in self.fo4.items()}))
        self.assertEqual(f, ["delay fo4 rise: differential vs single-ended",
                             "delay fo4 fall: differential vs single-ended"])
        f = self.failed(self.checks(fo4_ps={"rise": self.fo4["fall"], "fall": self.fo4["rise"],
                                            "mean": self.fo4["mean"]}))
        self.assertIn("delay fo4 rise: differential vs single-ended", f)
        # just past and just inside the limit on the fan-out-four rise
        lim = run_bench.limits.spec_limit("indep_delay_rel").hi
        for where, k in (("past", 1 + lim * (1 + 1e-6)), ("inside", 1 + lim * (1 - 1e-6))):
            fo4 = dict(self.fo4, rise=self.fo4_se["rise"] * k)
            f = self.failed(self.checks(fo4_ps=fo4))
            self.assertEqual(f, ["delay fo4 rise: differential vs single-ended"] if where == "past" else [])

    def test_rise_fall_swap_caught(self):
        swapped = {"rise": self.delay["fall"], "fall": self.delay["rise"], "mean": self.delay["mean"]}
        f = self.failed(self.checks(delay_ps=swapped))
        self.assertIn("delay rise: differential vs single-ended", f)
        self.assertIn("delay fall: differential vs single-ended", f)

    def test_swapped_output_wires_caught(self):
        """outp/outn swapped in the second method's input: its rise becomes the other edge."""
        t, ip, in_, op, on = synthetic()
        mid = (VDD - SWING / 2, VDD - SWING / 2)
        s = measure.se_delays(t, ip, in_, on, op, mid, mid)
        se = {"rise": s["rise"][0] if s["rise"] else float("nan"),
              "fall": s["fall"][0] if s["fall"] else float("nan")}
        self.assertTrue(self.failed(self.checks(delay_se=se)))


class FunctionVerdict(unittest.TestCase):
    """run_bench.function_check: ok only with no wrong one-stage bit; the message says why."""

    def test_verdicts(self):
        ok = run_bench.function_check("c", "non-inverting", 5.0,
                                      {"stage_bits_wrong": 0, "stage_first_wrong": None}, 254)
        self.assertTrue(ok["ok"])
        one = run_bench.function_check("c", "non-inverting", 5.0,
                                       {"stage_bits_wrong": 1, "stage_first_wrong": 17}, 254)
        self.assertFalse(one["ok"])
        self.assertIn("first at bit 17", one["message"])
        inv = run_bench.function_check("c", "non-inverting", 5.0,
                                       {"stage_bits_wrong": 254, "stage_first_wrong": 0}, 254)
        self.assertFalse(inv["ok"])
        self.assertIn("the cell is inverting", inv["message"])


if __name__ == "__main__":
    unittest.main()
