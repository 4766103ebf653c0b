"""The stated data rate in a row twice as long as the bench's.

The datasheet's max_rate_gbps is the highest rate at which a row of spec bench.rate_stages (N)
copies carries every bit with every copy's eye at spec bench.eye_min_fraction or more and the
eye's loss a copy over the row's last spec bench.eye_tail_stages copies at spec
bench.eye_loss_max or less (bench/run_bench.py): a rate stated for a row of N. The README says
what a longer row does: it closes further, slowly. This test runs the unit cell (spec
bias.unit_cell) at the typ corner at its datasheet rate through a row of 2N copies, with the
levels and latencies of make's own bench run of it (build/bench/pex/<cell>/typ/results.json: the
DC and delay rows are not simulated again), and checks that the rate holds there too: every
copy's bits right, every eye >= eye_min_fraction. It prints what the eye lost a copy past copy N.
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

    def test_the_stated_rate_holds_in_a_row_twice_as_long(self):
        self.assertEqual(len(self.eyes), 2 * N)
        for k, st in enumerate(self.long["stage_eyes"]):
            with self.subTest(copy=k + 1):
                self.assertTrue(st["bits_ok"], f"copy {k + 1}: a bit wrong")
                self.assertGreaterEqual(st["eye"], EYE_MIN, f"copy {k + 1}")
        self.assertTrue(self.long["stage_bits_ok"], self.long)
        print(f"\n{CELL} {CORNER} at {self.rate:g} Gb/s: eye {self.eyes[N - 1]:.3f} at copy {N}, "
              f"{self.eyes[-1]:.3f} at copy {2 * N}: {chain.tail_loss(self.eyes, N):.5f} of the swing lost a copy "
              f"past copy {N} (the bench's rule allows {LOSS_MAX:g} over its last {TAIL})")


if __name__ == "__main__":
    unittest.main()
