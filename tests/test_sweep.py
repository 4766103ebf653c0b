"""The sweep's own tests (tests/sweep.py; `make sweep` runs the sweep itself, in `make test`).

- the draw: a fixed count (at least 8) of sets for every primitive and every recipe cell, the same
  sets on every run, each value inside the range `pitail params` states, lengths on the grid, even
  finger counts, each finger width (w / ng) on the grid;
- the CDL written from the parameters: at the defaults it states the hand CDL's devices and sizes
  (cells/<cell>/<cell>.cdl, tests/cases/prims/<prim>.cdl); a set's sizes land on the right devices;
- a small run through the same machinery: a drawn set comes out clean, a set off the finger range
  is refused with nothing written, and a set checked against a CDL with a wrong size fails (LVS).
Run: $PYTHON_EXE -m unittest tests.test_sweep   (from the repo root)
"""
import pathlib
import sys
import unittest

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "signoff"))
sys.path.insert(0, str(HERE))
import gatelib as g  # noqa: E402
import prims  # noqa: E402
import sweep  # noqa: E402
import testsupport as ts  # noqa: E402

RUNS = ts.ROOT / "build" / "test_sweep"


def _sizes(path):
    """{device: {w, l, ng: nm or int}} of a CDL file."""
    out = {}
    for line in sweep._cdl_lines(path):
        dev = sweep._device(line)
        if dev:
            kv = dict(t.split("=", 1) for t in line.split() if "=" in t)
            out[dev[0]] = {k: (int(v) if k == "ng" else prims.nm(v)) for k, v in kv.items() if k in ("w", "l", "ng")}
    return out


class Draw(unittest.TestCase):
    def test_fixed_count_every_cell(self):
        sets = sweep.all_sets()
        self.assertGreaterEqual(sweep.COUNT, 8)
        want = set(g.spec.PRIMITIVES) | set(g.spec.recipes())
        self.assertIn("cml_buf_x1", want)
        for c in want:
            self.assertEqual(sum(1 for cell, _, _ in sets if cell == c), sweep.COUNT, c)

    def test_same_sets_every_run(self):
        self.assertEqual(sweep.all_sets(), sweep.all_sets())

    def test_values_in_range_and_on_grid(self):
        gr = prims.grid_nm()
        for cell, i, vals in sweep.all_sets():
            names = prims.sized(cell)
            self.assertEqual(set(vals), set(names), cell)
            for k, v in vals.items():
                d = names[k]
                x = prims.as_int(d, v)
                with self.subTest(cell=cell, set=i, param=k, value=v):
                    self.assertLessEqual(prims.as_int(d, d["min"]), x)
                    self.assertLessEqual(x, prims.as_int(d, d["max"]))
                    if d["kind"] == "length":
                        self.assertEqual(x % gr, 0)
                    if d.get("even"):
                        self.assertEqual(x % 2, 0)
            for pre, _ in prims.finger_groups(cell):
                w, ng = prims.nm(vals[f"{pre}w"]), int(vals[f"{pre}ng"])
                self.assertEqual(w % (ng * gr), 0, (cell, i, pre, w, ng))

    def test_ranges_are_covered(self):
        """Across all drawn sets of a cell, each parameter reaches both halves of its range."""
        for cell in sweep.cells():
            for k, d in prims.sized(cell).items():
                lo, hi = prims.as_int(d, d["min"]), prims.as_int(d, d["max"])
                xs = [prims.as_int(d, v[k]) for c, _, v in sweep.all_sets() if c == cell]
                with self.subTest(cell=cell, param=k):
                    self.assertTrue(any(x < (lo + hi) / 2 for x in xs) or hi == lo, xs)
                    self.assertTrue(any(x >= (lo + hi) / 2 for x in xs), xs)


class Grid(unittest.TestCase):
    def test_finger_grid(self):
        """--grid pair: every even finger count by each finger width, w = ng x width inside w's range,
        every other size at its default."""
        sets = sweep.grid_sets("pair", which=["cml_buf_x1"])
        self.assertEqual(len(sets), 70)  # 16 counts by 6 widths, less the widths past 32u
        d = prims.defaults("cml_buf_x1")
        widths = {prims.nm(w) for w in sweep.GRID_WIDTHS.split(",")}
        for _, _, vals in sets:
            w, ng = prims.nm(vals["pair_w"]), int(vals["pair_ng"])
            self.assertIn(w // ng, widths)
            self.assertEqual(w % ng, 0)
            self.assertTrue(1200 <= w <= 32000 and ng % 2 == 0, vals)
            self.assertEqual({k: v for k, v in vals.items() if not k.startswith("pair_")},
                             {k: v for k, v in d.items() if k in vals and not k.startswith("pair_")})
        self.assertIn({"pair_w": "6u", "pair_ng": "10"}, [{k: v[k] for k in ("pair_w", "pair_ng")} for _, _, v in sets])

    def test_offered_set_read_from_a_refusal(self):
        self.assertEqual(prims.offered('pitail: pair_w = "10u" with pair_ng = "4": ...: take pair_ng = "8"'), {"pair_ng": "8"})
        self.assertEqual(prims.offered('x: take pair_w = "17.3u", pair_ng = "10"'), {"pair_w": "17.3u", "pair_ng": "10"})
        self.assertIsNone(prims.offered("x: nothing in range fits: no pair_w in 1.2u..32u ..."))
        self.assertIsNone(prims.offered('take pair_ng = "8" and more'))


class Cdl(unittest.TestCase):
    def test_defaults_give_the_hand_cdl(self):
        for cell in sweep.cells():
            if cell in prims.NO_LVS:
                continue
            vals = {k: v for k, v in prims.defaults(cell).items() if k in prims.sized(cell)}
            p = RUNS / "cdl" / f"{cell}.cdl"
            p.parent.mkdir(parents=True, exist_ok=True)
            p.write_text(sweep.cdl_text(cell, vals))
            with self.subTest(cell=cell):
                self.assertEqual(_sizes(p), _sizes(sweep.hand_cdl(cell)))
                self.assertEqual(g.parse_cdl_ports(p, cell), g.parse_cdl_ports(sweep.hand_cdl(cell), cell))

    def test_sizes_land_on_their_devices(self):
        vals = {"tail_w": "12u", "tail_l": "0.5u", "tail_ng": "6", "pair_w": "9.6u", "pair_l": "0.2u",
                "pair_ng": "4", "load_w": "2u", "load_l": "3u"}
        p = RUNS / "cdl" / "cml_buf_x1_sized.cdl"
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(sweep.cdl_text("cml_buf_x1", vals))
        got = _sizes(p)
        self.assertEqual(got["MT"], {"w": 12000, "l": 500, "ng": 6})
        self.assertEqual(got["MN1"], {"w": 9600, "l": 200, "ng": 4})
        self.assertEqual(got["MN2"], {"w": 9600, "l": 200, "ng": 4})
        self.assertEqual(got["RL1"], {"w": 2000, "l": 3000})
        self.assertEqual(got["RL2"], {"w": 2000, "l": 3000})


class SmallRun(unittest.TestCase):
    def test_clean_refused_and_wrong_cdl(self):
        ts.require_kit()
        run = ts.fresh(RUNS / "run")
        cell, _, vals = next(x for x in sweep.all_sets() if x[0] == "diff_pair")
        good = prims.Set("good", cell, vals, cdl=run / "good.cdl")
        good.cdl.write_text(sweep.cdl_text(cell, vals))
        wrong_vals = dict(vals, l=prims.fmt_um(prims.nm(vals["l"]) + prims.grid_nm()))
        wrong = prims.Set("wrong_cdl", cell, vals, cdl=run / "wrong.cdl")
        wrong.cdl.write_text(sweep.cdl_text(cell, wrong_vals))
        refused = prims.Set("refused", "diff_pair", {"w": "4u", "ng": "32"}, cdl=run / "good.cdl")
        prims.run_sets([good, wrong, refused], run)
        self.assertEqual(good.outcome, "clean", good.message)
        self.assertEqual(wrong.outcome, "failed", wrong.message)
        self.assertIn("FAIL lvs", wrong.message)
        self.assertEqual(refused.outcome, "refused", refused.message)
        self.assertFalse((run / "sets" / "refused" / "cell").exists())
        prims.write_tsv(run / "t.tsv", [good, wrong, refused])
        rows = [r.split("\t") for r in (run / "t.tsv").read_text().splitlines()[1:]]
        self.assertEqual([r[3] for r in rows], ["clean", "failed", "refused"])


if __name__ == "__main__":
    unittest.main()
