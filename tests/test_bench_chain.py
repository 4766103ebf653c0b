"""The chain benches' decisions (bench/chain.py, run_bench.rate_verdict): where a figure has settled
along a row of copies, what the eye loses a copy at the end of a row, the bits each stage must
carry, the fixed-step bisection of the data rate, and one rate's verdict. No kit, no simulation:
the copies' eyes are given.

Each limit one step past on each side: a DC copy's swing change just inside and just past spec
bench.dc_settle_rel; the eye's loss a copy over the row's last spec bench.eye_tail_stages copies
just at and just past spec bench.eye_loss_max; one copy's eye alone just at and just under spec
bench.eye_min_fraction, for a copy at the row's start, middle and end; one copy's bits wrong
while the others are right; the one-stage (function) bits wrong alone. The smallest eye and the
tail's loss on unequal copies in both orders.
Must fail (the bench, its max_rate_gbps unmet): a cell whose eye falls under the spec's fraction
one bisection step below its stated rate.
"""
import pathlib
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "spec"))
import chain  # noqa: E402
import limits  # noqa: E402
import pitail_spec as spec  # noqa: E402
import run_bench  # noqa: E402

B = spec.load()["bench"]
EYE_MIN = float(B["eye_min_fraction"])
LOSS_MAX = float(B["eye_loss_max"])
N, TAIL = int(B["rate_stages"]), int(B["eye_tail_stages"])
LO, HI, STEPS = float(B["row_rate_min_gbps"]), float(B["row_rate_hi_gbps"]), int(B["row_rate_steps"])
GRID = chain.rate_grid(LO, HI, STEPS)
EPS = 1e-6


def eyes(values, wrong_stage=None):
    return [{"stage": k + 1, "eye": v, "bits_ok": k + 1 != wrong_stage} for k, v in enumerate(values)]


def row_losing(last, loss, early=0.0):
    """A row of N copies whose eye loses `loss` a copy (absolute) over its last TAIL copies,
    ending at `last`, and `early` a copy before them."""
    v = [last + loss * (TAIL - j) for j in range(TAIL + 1)]          # copies N - TAIL .. N
    while len(v) < N:
        v.insert(0, v[0] + early)
    return v


class Settle(unittest.TestCase):
    def test_settled_row(self):
        self.assertEqual(chain.settle([0.9, 0.8, 0.79, 0.79, 0.789], 0.05), (3, 0.789))

    def test_read_from_the_settle_stage_on(self):
        k, v = chain.settle([0.95, 0.7, 0.69, 0.7, 0.68], 0.05)
        self.assertEqual(k, 3)
        self.assertEqual(v, 0.68)

    def test_a_late_jump_moves_the_settle_stage(self):
        self.assertEqual(chain.settle([0.8, 0.8, 0.8, 0.6, 0.6], 0.05), (5, 0.6))

    def test_not_settled(self):
        self.assertEqual(chain.settle([0.8, 0.65, 0.49, 0.34, 0.19], 0.05), (None, None))

    def test_limit_one_step_each_side(self):
        REL = 0.05
        base = 0.7
        inside = base * (1 - REL * (1 - EPS))
        past = base * (1 - REL * (1 + EPS))
        self.assertEqual(chain.settle([base, inside], REL)[0], 2)
        self.assertEqual(chain.settle([base, past], REL)[0], None)
        # a rise counts as a change too
        self.assertEqual(chain.settle([base, base * (1 + REL * (1 + EPS))], REL)[0], None)

    def test_dc_limit_one_step_each_side(self):
        """The DC row's swing: spec bench.dc_settle_rel, one step past on each side, one stage
        alone off while the others are still."""
        rel = float(B["dc_settle_rel"])
        s = 0.35
        inside, past = s * (1 - rel * (1 - EPS)), s * (1 - rel * (1 + EPS))
        self.assertEqual(chain.settle([0.37, s, inside, inside, inside], rel), (3, inside))
        self.assertEqual(chain.settle([0.37, s, past, past, past], rel), (4, past))
        self.assertEqual(chain.settle([0.37, s, s, s, s * (1 + rel * (1 - EPS))], rel)[0], 3)
        self.assertEqual(chain.settle([0.37, s, s, s, s * (1 + rel * (1 + EPS))], rel)[0], None)

    def test_bad_input(self):
        with self.assertRaises(ValueError):
            chain.settle([0.5], 0.05)
        with self.assertRaises(ValueError):
            chain.settle([0.5, 0.5], -0.1)


class StageBits(unittest.TestCase):
    def test_polarity_per_stage(self):
        b = [0, 1, 1, 0]
        c = [1, 0, 0, 1]
        self.assertEqual(chain.stage_bits(b, 1, 1), b)
        self.assertEqual(chain.stage_bits(b, 1, 2), b)
        self.assertEqual(chain.stage_bits(b, -1, 1), c)
        self.assertEqual(chain.stage_bits(b, -1, 2), b)
        self.assertEqual(chain.stage_bits(b, -1, 3), c)
        with self.assertRaises(ValueError):
            chain.stage_bits(b, 0, 1)
        with self.assertRaises(ValueError):
            chain.stage_bits(b, 1, 0)


class Bisection(unittest.TestCase):
    def search(self, threshold, first_two=False, lo=LO, hi=HI, steps=STEPS):
        runs = []

        def run(rates):
            runs.append(list(rates))
            return {r: r <= threshold for r in rates}

        mx, trials = chain.bisect_rate(run, lo, hi, steps, first_two)
        return mx, trials, runs

    def test_spec_bracket_resolves_half_a_gigabit(self):
        self.assertLessEqual(GRID, 0.5)
        self.assertLess(LO, HI)

    def test_finds_the_highest_grid_rate_that_passes(self):
        for thr in (LO, LO + 0.3, 5.0, 7.24, 7.25, 9.0, HI - GRID, HI - GRID / 2):
            for two in (False, True):
                mx, trials, runs = self.search(thr, two)
                want = LO + GRID * int((thr - LO) / GRID + 1e-9)
                self.assertAlmostEqual(mx, want, msg=f"threshold {thr}")
                self.assertEqual(len(trials), 1 + STEPS, trials)        # a fixed count of runs
                self.assertEqual(trials[0][0], LO)                      # rate_lo first
                self.assertNotIn(HI, [r for r, _ in trials])            # the top is never run
                if two:
                    self.assertEqual(len(runs[0]), 2)                   # two at once

    def test_lo_failing_is_zero_and_stops(self):
        for two in (False, True):
            mx, trials, _ = self.search(LO - 0.1, two)
            self.assertEqual(mx, 0.0)
            self.assertLessEqual(len(trials), 2)

    def test_everything_passing_is_a_lower_bound(self):
        mx, _, _ = self.search(1e9)
        self.assertAlmostEqual(mx, HI - GRID)

    def test_bad_bracket(self):
        with self.assertRaises(ValueError):
            chain.rate_grid(10.0, 5.0, 3)

    def test_ahead_and_known_change_no_verdict(self):
        """Running each step beside the one that follows if it fails, with some rates already
        known (as the benches' rate_lo): the same max_rate and trials, at most two rates a run,
        no rate run twice, no known rate run again, no more runs than one at a time."""
        known_rate = 5.0
        for thr in (LO - 0.1, LO, LO + 0.3, 4.4, 5.0, 5.6, 6.0, 7.24, 9.0, HI - GRID / 2, 1e9):
            with self.subTest(threshold=thr):
                known = {known_rate: known_rate <= thr}
                base, base_trials, base_runs = self.search(thr)
                runs = []

                def run(rates):
                    runs.append(list(rates))
                    return {r: r <= thr for r in rates}

                mx, trials = chain.bisect_rate(run, LO, HI, STEPS, ahead=True, known=known)
                self.assertEqual(mx, base)
                self.assertEqual(trials, base_trials)
                flat = [r for b in runs for r in b]
                self.assertTrue(all(len(b) <= 2 for b in runs), runs)
                self.assertEqual(len(flat), len(set(flat)), runs)
                self.assertNotIn(known_rate, flat)
                self.assertLessEqual(len(runs), len(base_runs))


class TailLoss(unittest.TestCase):
    def test_loss_over_the_tail(self):
        self.assertAlmostEqual(chain.tail_loss([0.9, 0.8, 0.7, 0.68, 0.66], 2), 0.02)
        self.assertAlmostEqual(chain.tail_loss([0.9, 0.8, 0.7, 0.68, 0.66], 4), 0.06)

    def test_both_orders(self):
        """Falling, the loss is positive; the same copies rising, it is the same size, negative:
        first and last of the tail never change places."""
        self.assertAlmostEqual(chain.tail_loss([0.8, 0.7, 0.6], 2), 0.1)
        self.assertAlmostEqual(chain.tail_loss([0.6, 0.7, 0.8], 2), -0.1)

    def test_bad_input(self):
        with self.assertRaises(ValueError):
            chain.tail_loss([0.5, 0.5], 2)
        with self.assertRaises(ValueError):
            chain.tail_loss([0.5, 0.5], 0)


class RateVerdict(unittest.TestCase):
    def test_open_and_stopped_passes(self):
        v = run_bench.rate_verdict(eyes([0.7] * N), True)
        self.assertTrue(v["pass"], v)
        self.assertTrue(v["stopped"])
        self.assertAlmostEqual(v["eye"], 0.7)
        self.assertAlmostEqual(v["eye_loss"], 0.0)

    def test_loss_limit_each_side(self):
        inside = run_bench.rate_verdict(eyes(row_losing(0.7, LOSS_MAX * (1 - EPS))), True)
        past = run_bench.rate_verdict(eyes(row_losing(0.7, LOSS_MAX * (1 + EPS))), True)
        self.assertTrue(inside["pass"], inside)
        self.assertFalse(past["pass"], past)
        self.assertFalse(past["stopped"])
        self.assertTrue(past["bits_ok"])
        self.assertGreaterEqual(past["eye"], EYE_MIN)

    def test_loss_before_the_tail_is_not_judged(self):
        v = run_bench.rate_verdict(eyes(row_losing(0.7, 0.0, early=0.01)), True)
        self.assertTrue(v["pass"], v)
        self.assertAlmostEqual(v["eye"], 0.7)

    def test_eye_limit_each_side_one_copy_alone(self):
        """Every copy at the fraction passes; one copy alone just under it (at the row's start,
        middle or end: the tail's loss stays far inside its limit) fails on the eye alone."""
        va = run_bench.rate_verdict(eyes([EYE_MIN] * N), True)
        self.assertTrue(va["pass"], va)
        for k in (1, N // 2, N):
            under = [EYE_MIN] * N
            under[k - 1] = EYE_MIN - EPS
            vu = run_bench.rate_verdict(eyes(under), True)
            self.assertFalse(vu["pass"], (k, vu))
            self.assertTrue(vu["stopped"] and vu["bits_ok"], (k, vu))
            self.assertAlmostEqual(vu["eye"], EYE_MIN - EPS)

    def test_smallest_eye_both_orders(self):
        up = [0.6 + 0.01 * k for k in range(N)]
        for row in (up, list(reversed(up))):
            v = run_bench.rate_verdict(eyes(row), True)
            self.assertAlmostEqual(v["eye"], 0.6)

    def test_one_stage_bits_wrong_alone(self):
        for k in range(1, N + 1):
            v = run_bench.rate_verdict(eyes([0.7] * N, wrong_stage=k), True)
            self.assertFalse(v["pass"], f"copy {k}'s bits wrong")
            self.assertFalse(v["bits_ok"])

    def test_function_bits_wrong_alone(self):
        v = run_bench.rate_verdict(eyes([0.7] * N), False)
        self.assertFalse(v["pass"])
        self.assertTrue(v["bits_ok"])


class StatedRate(unittest.TestCase):
    """A cell's eye, flat along the row, as a falling line in the data rate; the bisection
    and the verdict as the bench runs them; the datasheet's stated minimum rate checked."""

    CELL = spec.load()["bias"]["unit_cell"]

    def stated(self, corner):
        lim = [x for x in limits.datasheet_limits(self.CELL, corner) if x.figure == "max_rate_gbps"]
        self.assertEqual(len(lim), 1)
        return lim[0]

    def measure(self, crossing):
        """max_rate_gbps of a cell whose eye is EYE_MIN at `crossing` Gb/s."""
        def run(rates):
            out = {}
            for r in rates:
                e = EYE_MIN - 0.01 * (r - crossing)
                out[r] = run_bench.rate_verdict(eyes([e * 1.01] + [e] * (N - 1)), True)["pass"]
            return out
        return chain.bisect_rate(run, LO, HI, STEPS)[0]

    def test_stated_rates_lie_on_the_bisection_grid(self):
        for cell in spec.recipes():
            for corner in limits.datasheet_corners(cell):
                for lim in limits.datasheet_limits(cell, corner):
                    if lim.figure == "max_rate_gbps":
                        k = (lim.lo - LO) / GRID
                        self.assertAlmostEqual(k, round(k), msg=f"{cell} {corner}: {lim.lo}")

    def test_eye_under_the_fraction_one_step_below_the_stated_rate_is_unmet(self):
        for corner in limits.datasheet_corners(self.CELL):
            lim = self.stated(corner)
            # the eye reaches EYE_MIN just below (stated - one step): stated - step fails too
            mx = self.measure(lim.lo - GRID - EPS)
            self.assertAlmostEqual(mx, lim.lo - 2 * GRID)
            got = limits.check_results({"max_rate_gbps": mx}, [lim])
            self.assertFalse(got[0][2], f"{corner}: {mx} Gb/s against {lim}")
            # the eye under the fraction just past the stated rate: stated - step passes, stated fails
            mx = self.measure(lim.lo - EPS)
            self.assertAlmostEqual(mx, lim.lo - GRID)
            self.assertFalse(limits.check_results({"max_rate_gbps": mx}, [lim])[0][2])
            print(f"\nmust-fail {self.CELL} {corner}: eye under {EYE_MIN} from just below "
                  f"{lim.lo:g} Gb/s -> max rate {mx:g} (one step of {GRID:g} below), stated >= "
                  f"{lim.lo:g}: unmet (bench)")

    def test_eye_at_the_fraction_at_the_stated_rate_is_met(self):
        for corner in limits.datasheet_corners(self.CELL):
            lim = self.stated(corner)
            mx = self.measure(lim.lo + EPS)
            self.assertAlmostEqual(mx, lim.lo)
            self.assertTrue(limits.check_results({"max_rate_gbps": mx}, [lim])[0][2])


if __name__ == "__main__":
    unittest.main()
