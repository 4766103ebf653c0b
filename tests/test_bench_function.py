"""The bench's function check (bench/function) with the kit: one stage's bits at the lowest rate
must equal the source's at the stated polarity.

Must-fail cases, each caught by bench/function (exit 2, `FAIL bench/function: ...`):
  - tests/cases/bench/cml_buf_x1_inverting.cdl: cml_buf_x1 with MN1/MN2 drains exchanged (an
    inverting buffer), stated non-inverting. Two copies of it in the row invert twice, so the
    second copy's eye alone passes: the one-stage bits catch it.
  - the good cml_buf_x1 stated inverting (tests/faults/other-polarity.patch, applied by
    tests/patched.py to a copy of the source whose bench then runs): the check reads the
    statement in cells/cml_buf_x1/datasheet.toml, the only place the bench takes it from.
A polarity no bench knows (tests/faults/unknown-polarity.patch, in a copy the same way) is an
error before any simulation: exit 1, no verdict. The good cell passes, and its bits file holds the
source bits (raw, one a line). The bench takes no option for the polarity (`--polarity` is refused).
Runs `bench/run_bench.py --function-only` on the hand CDL at typ (a few seconds each). Without the
kit: `nokit` and a failure (never a skip).
"""
import json
import pathlib
import shutil
import subprocess
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "spec"))
sys.path.insert(0, str(ROOT / "signoff"))
import pitail_spec as spec  # noqa: E402
import prbs  # noqa: E402
import testsupport as ts  # noqa: E402
sys.path.insert(0, str(ROOT / "tests"))
import patched  # noqa: E402

CELL = "cml_buf_x1"
GOOD = ROOT / "cells" / CELL / f"{CELL}.cdl"
CROSSED = ROOT / "tests" / "cases" / "bench" / f"{CELL}_inverting.cdl"
RUN = ROOT / "build" / "test_bench_function"


def bench(name, netlist, *extra, root=ROOT):
    """bench/run_bench.py --function-only of the repository at root (this one, or a patched
    copy) on netlist: (returncode, output, verdict lines, results or None)."""
    out = (RUN if root == ROOT else root / "build" / "test_bench_function") / name
    p = subprocess.run([ts.python(), str(root / "bench" / "run_bench.py"), "--netlist", str(netlist),
                        "--cell", CELL, "--corner", "typ", "--out", str(out), "--function-only",
                        *extra], cwd=root, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                       text=True, stdin=subprocess.DEVNULL, env=patched.env())
    verdict = [ln for ln in p.stdout.splitlines()
               if ln.startswith(("PASS bench/function", "FAIL bench/function"))]
    res = json.loads((out / "results.json").read_text()) if (out / "results.json").is_file() else None
    return p.returncode, p.stdout, verdict, res


class FunctionCheck(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        ts.require_kit()
        if RUN.exists():
            shutil.rmtree(RUN)
        RUN.mkdir(parents=True)

    def test_good_cell_passes_and_writes_the_source_bits(self):
        rc, out, verdict, res = bench("good", GOOD)
        self.assertEqual(rc, 0, out)
        self.assertEqual(len(verdict), 1, out)
        self.assertTrue(verdict[0].startswith("PASS bench/function"), out)
        self.assertEqual(res["mode"], "function-only")
        r0 = spec.load()["bench"]["rate_lo_gbps"]
        self.assertEqual(list(res["rates"]), [f"{r0:g}"])           # rate_lo only
        bits = (RUN / "good" / f"bits_{r0:g}.txt").read_text().split()
        self.assertEqual(bits, [str(b) for b in prbs.spec_bits()])

    def test_crossed_outputs_fail_bench_function(self):
        rc, out, verdict, res = bench("crossed", CROSSED)
        self.assertEqual(rc, 2, out)
        self.assertEqual(len(verdict), 1, out)
        self.assertTrue(verdict[0].startswith("FAIL bench/function"), out)
        self.assertIn("the cell is inverting", verdict[0])
        r = next(iter(res["rates"].values()))
        self.assertTrue(r["stage_eyes"][1]["bits_ok"],
                        "two crossed stages invert twice: the second copy's bits alone pass")
        self.assertFalse(r["stage_eyes"][0]["bits_ok"])
        self.assertFalse(r["stage_bits_ok"])
        self.assertFalse(r["pass"])
        print(f"\nmust-fail crossed outputs: caught by bench/function: {verdict[0][:100]}")

    def test_stated_polarity_is_read(self):
        t = patched.tree("other-polarity")
        rc, out, verdict, _ = bench("stated_inverting", t.src / "cells" / CELL / f"{CELL}.cdl", root=t.src)
        self.assertEqual(rc, 2, out)
        self.assertTrue(verdict and verdict[0].startswith("FAIL bench/function"), out)
        self.assertIn("stated polarity inverting", verdict[0])
        self.assertIn("the cell is non-inverting", verdict[0])
        print(f"\nmust-fail stated inverting: caught by bench/function: {verdict[0][:100]}")

    def test_unknown_polarity_is_an_error(self):
        t = patched.tree("unknown-polarity")
        rc, out, verdict, _ = bench("unknown", t.src / "cells" / CELL / f"{CELL}.cdl", root=t.src)
        self.assertEqual(rc, 1, out)
        self.assertEqual(verdict, [])
        self.assertIn("polarity 'buffer'", out)

    def test_no_polarity_option(self):
        rc, out, verdict, res = bench("option", GOOD, "--polarity", "inverting")
        self.assertEqual(rc, 2, out)
        self.assertIn("unrecognized arguments: --polarity inverting", out)
        self.assertEqual((verdict, res), ([], None))


if __name__ == "__main__":
    unittest.main()
