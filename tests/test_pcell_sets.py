"""Parameter sets inside the stated ranges build clean or are refused with a set that builds
(case c-pcell-sets, tests/fixtures/c-pcell-sets/: handed over, kept byte-identical).

Each row of sets.tsv is a cml_buf_x1 set (pair_w, pair_ng; every other size at its default) inside
the ranges `pitail params` states. Each is built as a user builds it (pcell/build_cell.py with
-rd params=<toml>), then checked by the kit DRC (`run_drc.py --no_density`, one merged run:
signoff/prims.py) and the kit LVS (signoff/lvs.py) against the hand CDL with MN1/MN2 at the set's
sizes (tests/sweep.py's CDL from the parameters). Every row must come out
- clean: DRC 0 and LVS match; or
- refused: nothing written, exit 1, the engine's message naming the parameters and a value
  (prims.judge_refusal), ending with a set to take, and that set (the row with the changes) itself
  built and clean (prims.run_offers).
Gate: the sweep's judgement (prims.run_sets, prims.run_offers). The fixed sets here are the
case's; the seeded sweep (`make sweep`) draws others.
Needs the kit and the engine binary; without the kit: `nokit`, failure.
Run: PYTHONPATH=tests $PYTHON_EXE -m unittest tests.test_pcell_sets   (from the repo root)
"""
import pathlib
import sys
import unittest

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "signoff"))
sys.path.insert(0, str(HERE))
import prims  # noqa: E402
import sweep  # noqa: E402
import testsupport as ts  # noqa: E402

CASE = HERE / "fixtures" / "c-pcell-sets"
CELL = "cml_buf_x1"
RUN = ts.ROOT / "build" / "test_pcell_sets"


def rows():
    """[(pair_w, pair_ng, what the landed main did)] of the case's sets.tsv."""
    out = []
    for ln in (CASE / "sets.tsv").read_text().splitlines():
        if not ln.strip() or ln.startswith("#"):
            continue
        f = ln.split("\t")
        if len(f) != 3:
            raise AssertionError(f"{CASE / 'sets.tsv'}: a row of {len(f)} fields, not 3: {ln!r}")
        out.append(tuple(f))
    return out


class CaseRows(unittest.TestCase):
    def test_rows_read(self):
        r = rows()
        self.assertEqual(len(r), 12)
        names = prims.sized(CELL)
        for w, ng, _ in r:
            # inside the ranges `pitail params` states, the finger on the grid and in its range
            self.assertTrue(prims.nm(names["pair_w"]["min"]) <= prims.nm(w) <= prims.nm(names["pair_w"]["max"]), w)
            self.assertTrue(int(names["pair_ng"]["min"]) <= int(ng) <= int(names["pair_ng"]["max"]), ng)
            self.assertIn(int(ng), prims.fitting_ngs(CELL, "pair_", "diff_pair", prims.nm(w)), (w, ng))


class CaseSets(unittest.TestCase):
    """Every row of the case: clean, or refused with a set that builds clean."""

    @classmethod
    def setUpClass(cls):
        ts.require_kit()
        run = ts.fresh(RUN)
        cdl_for = sweep.cdl_writer(run)
        cls.sets = []
        for i, (w, ng, seen) in enumerate(rows()):
            vals = {"pair_w": w, "pair_ng": ng}
            s = prims.Set(f"row{i:02d}", CELL, vals, note=f"seen on main: {seen}")
            s.cdl = cdl_for(CELL, vals, s.name)
            cls.sets.append(s)
        prims.run_sets(cls.sets, run, jobs=2)
        cls.offers = prims.run_offers(cls.sets, run, cdl_for, jobs=2)
        prims.write_tsv(run / "sets.tsv", cls.sets + cls.offers)
        for s in cls.sets:
            print(f"  {s.outcome:8s} {s.params_text()}: {s.message}"
                  + (f" -> offered {s.offer.params_text()}: {s.offer.outcome}" if s.offer else ""))

    def test_every_row_clean_or_refused_with_a_set_that_builds(self):
        for s in self.sets:
            with self.subTest(set=s.params_text()):
                self.assertIn(s.outcome, ("clean", "refused"), s.message)
                if s.outcome == "clean":
                    self.assertEqual(s.drc, {}, s.message)
                    self.assertTrue(s.lvs and s.lvs.startswith("PASS lvs"), s.lvs)
                else:
                    # names the parameters it refuses, and offers a set that builds clean
                    self.assertTrue(any(n in s.message for n in ("pair_w", "pair_ng")), s.message)
                    self.assertIsNotNone(s.offer, s.message)
                    self.assertEqual(s.offer.outcome, "clean", s.offer.message)
                    self.assertFalse((RUN / "sets" / s.name / "cell").exists(), "a refused set wrote files")

    def test_no_via_cut_faults(self):
        """The two rows that drew two Via2 cuts overlapping (V2.a) draw none now."""
        for s in self.sets:
            if s.outcome == "clean":
                self.assertFalse({r for r in s.drc if r.startswith(("V1.", "V2."))}, s.params_text())


if __name__ == "__main__":
    unittest.main()
