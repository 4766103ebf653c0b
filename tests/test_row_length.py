"""The stated data rate in a row twice as long as the bench's.

The datasheet's max_rate_gbps is the highest rate at which a row of spec bench.rate_stages (N)
copies carries every bit with every copy's eye at spec bench.eye_min_fraction or more and the
eye's loss a copy over the row's last spec bench.eye_tail_stages copies at spec
bench.eye_loss_max or less (bench/run_bench.py). The README says what follows for a longer row:
the loss has all but stopped, so a row n copies longer keeps about eye_at_max - n x eye_loss.
This test runs the unit cell (spec bias.unit_cell) at the typ corner at its datasheet rate
through a row of 2N copies, with the levels and latencies of make's own bench run of it
(build/bench/pex/<cell>/typ/results.json: the DC and delay rows are not simulated again), and
checks:
- the row's first N copies are the bench's row: each copy's bits right, its eye within
  eye_tail_stages x eye_loss_max of the bench's (what the rule lets a row's tail lose; the two
  decks' solver steps differ);
- the whole row of 2N: every copy's bits right, every eye >= eye_min_fraction, and over the N
  further copies the eye loses eye_loss_max a copy or less on average (chain.tail_loss over N
  copies): the loss has still all but stopped, and copy 2N keeps eye_at_max - N x eye_loss_max.
One ngspice run of a deck no other test or bench runs. Needs make's bench results and the kit.
"""
import json
import pathlib
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "spec"))
import chain  # noqa: E402
import pitail_spec as spec  # noqa: E402
import run_bench  # noqa: E402

S = spec.load()
B = S["bench"]
CELL = S["bias"]["unit_cell"]
CORNER = "typ"
N, TAIL = int(B["rate_stages"]), int(B["eye_tail_stages"])
EYE_MIN, LOSS_MAX = float(B["eye_min_fraction"]), float(B["eye_loss_max"])
OUT = ROOT / "build" / "tests" / "row_length"


class LongRow(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        spec.require_kit()
        res = ROOT / "build" / "bench" / "pex" / CELL / CORNER / "results.json"
        net = ROOT / "build" / "pex" / CELL / f"{CELL}.spice"
        for f in (res, net):
            if not f.is_file():
                raise AssertionError(f"{f} is missing: make runs the benches first")
        cls.res = json.loads(res.read_text())
        cls.rate = cls.res["max_rate_gbps"]
        if not cls.rate:
            raise AssertionError(f"{CELL} {CORNER}: no max rate in {res} ({cls.rate})")
        b = run_bench.Bench(net, CELL, CORNER, OUT, fmt="spice", rate_stages=2 * N)
        b.take_levels(cls.res)
        _, cls.long, _ = b.prbs_one(cls.rate)
        cls.eyes = [s["eye"] for s in cls.long["stage_eyes"]]
        print(f"\n{CELL} {CORNER} at {cls.rate:g} Gb/s, a row of {2 * N}: eyes "
              + " ".join(f"{e:.3f}" for e in cls.eyes))

    def test_the_first_copies_are_the_bench_row(self):
        bench = self.res["rates"][run_bench.rate_tag(self.rate)]["stage_eyes"]
        self.assertEqual(len(bench), N)
        for k in range(N):
            with self.subTest(copy=k + 1):
                self.assertTrue(self.long["stage_eyes"][k]["bits_ok"])
                self.assertLessEqual(abs(self.eyes[k] - bench[k]["eye"]), TAIL * LOSS_MAX,
                                     f"copy {k + 1}: {self.eyes[k]:.4f} here, {bench[k]['eye']:.4f} in the bench")

    def test_every_copy_of_the_long_row_holds(self):
        self.assertEqual(len(self.eyes), 2 * N)
        self.assertTrue(self.long["bits_ok"] and self.long["stage_bits_ok"], self.long)
        self.assertGreaterEqual(min(self.eyes), EYE_MIN)

    def test_the_loss_has_still_stopped_over_n_more_copies(self):
        loss = chain.tail_loss(self.eyes, N)
        self.assertLessEqual(loss, LOSS_MAX, f"copies {N}..{2 * N} lose {loss:.5f} a copy")
        floor = self.res["eye_at_max"] - N * LOSS_MAX
        self.assertGreaterEqual(self.eyes[-1], floor, f"copy {2 * N}: {self.eyes[-1]:.4f} < {floor:.4f}")


if __name__ == "__main__":
    unittest.main()
