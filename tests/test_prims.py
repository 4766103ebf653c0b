"""The primitive gate (signoff/prims.py) and the checks it is made of, on good and bad inputs.

- the gate at the defaults: each primitive built alone, kit DRC 0, kit LVS against
  tests/cases/prims/<prim>.cdl (tap_strip: DRC and abutment only), as `make prims` (part of
  `make`) ran it with the limits: its table build/prims/prims.tsv is read;
- the limit sets: every sized parameter `pitail params` states at its min and at its max;
- must fail: a primitive CDL with a wrong size (LVS), a built diff_pair with a Metal1 spacing cut
  (tests/damage.py: DRC, alone and in the merged DRC run, where the item lands on that set only);
- the refusal judge: a message naming no parameter, a file written, a leftover work folder fail it.
Run: $PYTHON_EXE -m unittest tests.test_prims   (from the repo root)
"""
import pathlib
import sys
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "signoff"))
import gatelib as g  # noqa: E402
import prims  # noqa: E402
import testsupport as ts  # noqa: E402

RUNS = ts.ROOT / "build" / "test_prims"


def setUpModule():
    global DIR, DP
    ts.require_kit()
    DIR = ts.fresh(RUNS)
    s = prims.build(prims.Set("diff_pair.default", "diff_pair"), DIR / "built")
    if s.outcome is not None:
        raise AssertionError(f"diff_pair at its defaults did not build: {s.message}")
    DP = s.build["gds"]


class Gate(unittest.TestCase):
    def test_defaults_pass(self):
        """`make prims` (part of `make`) ran the gate on every set, the defaults among them: its
        table build/prims/prims.tsv is read, not made again."""
        tsv = ts.ROOT / "build" / "prims" / "prims.tsv"
        if not tsv.is_file():
            raise AssertionError(f"{tsv} is missing: run `make` first")
        lines = tsv.read_text().splitlines()
        self.assertEqual(lines[0].split("\t"), ["set", "cell", "params", "outcome", "message"])
        rows = {r[0]: r for r in (ln.split("\t") for ln in lines[1:])}
        for p in g.spec.PRIMITIVES:
            r = rows[f"{p}.default"]
            self.assertEqual(r[3], "clean", r)
            self.assertTrue(r[4].startswith("DRC 0; "), r)
            if p == "tap_strip":
                self.assertIn("no device", r[4])
            else:
                self.assertIn("PASS lvs: netlists match", r[4])
        self.assertFalse([r for r in rows.values() if r[3] not in ("clean", "refused")])

    def test_limit_sets_cover_every_sized_parameter(self):
        for p in g.spec.PRIMITIVES:
            sets, _ = prims.limit_sets(p)
            names = {s.name for s in sets}
            for n in prims.sized(p):
                for end in ("min", "max"):
                    self.assertIn(f"{p}.{n}_{end}", names)
            for s in sets:
                for k, v in s.overrides.items():
                    d = prims.sized(p)[k]
                    self.assertLessEqual(prims.as_int(d, d["min"]), prims.as_int(d, v), (s.name, k, v))
                    self.assertLessEqual(prims.as_int(d, v), prims.as_int(d, d["max"]), (s.name, k, v))


class MustFail(unittest.TestCase):
    def test_wrong_size_in_cdl_fails_lvs(self):
        good = prims.HAND / "diff_pair.cdl"
        bad = DIR / "diff_pair_wrong_w.cdl"
        text = good.read_text()
        self.assertEqual(text.count("MN1 outn inp tail VSS sg13_lv_nmos w=4u "), 1)
        bad.write_text(text.replace("MN1 outn inp tail VSS sg13_lv_nmos w=4u ",
                                    "MN1 outn inp tail VSS sg13_lv_nmos w=4.01u "))
        ports = " ".join(prims.interface("diff_pair"))
        rc, out, line = ts.gate("lvs.py", "--gds", DP, "--cdl", bad, "--top", "diff_pair", "--out", DIR / "lvs_bad",
                                "--ports", ports)
        self.assertEqual(rc, 1, out)
        self.assertTrue(line.startswith("FAIL lvs: netlists don't match"), line)
        rc, out, line = ts.gate("lvs.py", "--gds", DP, "--cdl", good, "--top", "diff_pair", "--out", DIR / "lvs_good",
                                "--ports", ports)
        self.assertEqual(rc, 0, out)

    def test_spacing_cut_fails_drc_alone_and_merged(self):
        dmg = DIR / "damaged" / "diff_pair.gds"
        rc, out, line = ts.damage("--kind", "spacing", "--gds", DP, "--top", "diff_pair", "--out", dmg)
        self.assertEqual(rc, 0, out)
        rc, out, line = ts.gate("drc.py", "--gds", dmg, "--top", "diff_pair", "--out", DIR / "drc_damaged")
        self.assertEqual(rc, 1, out)
        self.assertTrue(line.startswith("FAIL drc: 1 errors (M1.b:1)"), line)
        # in the merged run the item is mapped to the damaged copy, not to the clean one
        run = ts.fresh(DIR / "merged")
        counts, unplaced, _ = prims.drc_merged([("clean", DP, "diff_pair"), ("damaged", dmg, "diff_pair"),
                                                ("clean2", DP, "diff_pair")], run)
        self.assertEqual(unplaced, [])
        self.assertEqual(counts["clean"], {})
        self.assertEqual(counts["clean2"], {})
        self.assertEqual(counts["damaged"], {"M1.b": 1})


class Refusal(unittest.TestCase):
    def setUp(self):
        self.dir = ts.fresh(DIR / "judge")
        self.out, self.tmp = self.dir / "cell", self.dir / "tmp"
        self.tmp.mkdir()

    def test_proper_refusal(self):
        msg = ('pitail: w / ng = 0.125 um per finger (w = "4u", ng = "32") is outside the finger width range '
               '0.6..2.2 um: take ng = "4"')
        self.assertEqual(prims.judge_refusal("diff_pair", msg, self.out, self.tmp), [])

    def test_bad_refusals(self):
        cases = {
            "no parameter": "pitail: route: net outn: no legal path to 3 more terminal group(s)",
            "not the engine": "w = 4u: the kit failed",
            "no value": "pitail: w is out of range",
        }
        for why, msg in cases.items():
            with self.subTest(why=why):
                self.assertNotEqual(prims.judge_refusal("diff_pair", msg, self.out, self.tmp), [], msg)
        good = "pitail: w = \"40u\" is above its max 32u"
        self.out.mkdir()
        (self.out / "diff_pair.gds").write_text("x")
        self.assertTrue(any("written" in w for w in prims.judge_refusal("diff_pair", good, self.out, self.tmp)))
        (self.out / "diff_pair.gds").unlink()
        (self.tmp / "pitail_build_x").mkdir()
        self.assertTrue(any("left behind" in w for w in prims.judge_refusal("diff_pair", good, self.out, self.tmp)))

    def test_a_refused_build_writes_nothing(self):
        s = prims.build(prims.Set("diff_pair.ng_max", "diff_pair", {"ng": "32"}), DIR / "refused")
        self.assertEqual(s.outcome, "refused", s.message)
        self.assertFalse((DIR / "refused" / "diff_pair.ng_max" / "cell").exists())
        self.assertIn("ng", s.message)


if __name__ == "__main__":
    unittest.main()
