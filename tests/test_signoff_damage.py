"""Damaged copies (written by the test tool tests/damage.py) go through the same gate command as the
good cell, and fail at the right gate.

For two subjects: the kit's sg13g2_buf_4 (copied under build/ at run time, a known-clean cell) and
the built Pitail cell cml_buf_x1 (a failure, not a skip, if it has not been built).
- the good copy passes drc with exactly limits.drc_errors (= 0) errors, and passes lvs;
- spacing (one Metal1 space just below M1_b): drc fails with limits.drc_errors + 1 errors, M1.b;
- contact (the only Cont of a gate removed), cut (the inner net's wire cut), swap (two input
  labels swapped): lvs fails;
- lefpin (a PIN RECT moved off its shape), lefdrop (a labelled pin's PIN block removed: vbias of
  the Pitail cell, A of the kit cell), lefobs (the OBS removed): lefcheck fails;
- libdelay: one cell_rise value halved in a Liberty copy (the Liberty gate belongs to the views).
Run: $PYTHON_EXE -m unittest discover -s tests -p 'test_signoff*.py'   (from the repo root)
"""
import pathlib
import re
import sys
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "signoff"))
import gatelib as g  # noqa: E402
import testsupport as ts  # noqa: E402

RUNS = ts.ROOT / "build" / "test_signoff" / "damage"


def _errors(line):
    m = re.search(r"(\d+) errors", line)
    return int(m.group(1)) if m else None


class _Damage:
    """Mixin; subclasses set TAG, DROP_PIN and subject()."""
    TAG = None
    DROP_PIN = None

    @classmethod
    def subject(cls, where):
        raise NotImplementedError

    @classmethod
    def setUpClass(cls):
        ts.require_kit()
        cls.dir = ts.fresh(RUNS / cls.TAG)
        cls.s = cls.subject(cls.dir / "subject")
        cls.limit = g.spec.load()["limits"]["drc_errors"]
        s = cls.s
        cls.clean_drc = ts.gate("drc.py", "--gds", s["gds"], "--top", s["top"], "--out", cls.dir / "drc_clean")
        cls.clean_lvs = ts.gate("lvs.py", "--gds", s["gds"], "--cdl", s["cdl"], "--top", s["top"],
                                "--out", cls.dir / "lvs_clean", *s["lvs_args"])
        stem = pathlib.Path(s["gds"]).name.split(".")[0]
        cls.clean_lvsdb = cls.dir / "lvs_clean" / f"{stem}.lvsdb"

    def damage(self, kind, out, *extra):
        s = self.s
        rc, text, line = ts.damage("--kind", kind, "--gds", s["gds"], "--top", s["top"],
                                 "--out", out, *extra)
        self.assertEqual(rc, 0, f"damage {kind} did not apply:\n{text}")
        return out

    def lvs(self, gds, name):
        s = self.s
        return ts.gate("lvs.py", "--gds", gds, "--cdl", s["cdl"], "--top", s["top"], "--out", self.dir / name,
                       *s["lvs_args"])

    # ------------------------------------------------ good copy

    def test_good_copy_passes_drc_at_the_limit(self):
        rc, text, line = self.clean_drc
        self.assertEqual(rc, 0, text)
        self.assertTrue(line.startswith("PASS drc:"), line)
        self.assertEqual(_errors(line), self.limit, f"the good copy is expected to have exactly the limit: {line}")

    def test_good_copy_passes_lvs(self):
        rc, text, line = self.clean_lvs
        self.assertEqual(rc, 0, text)
        self.assertTrue(line.startswith("PASS lvs:"), line)

    # ------------------------------------------------ damaged copies

    def test_spacing_one_past_the_limit_fails_drc(self):
        s = self.s
        bad = self.damage("spacing", self.dir / "spacing.gds", "--count", str(self.limit + 1))
        rc, text, line = ts.gate("drc.py", "--gds", bad, "--top", s["top"], "--out", self.dir / "drc_spacing")
        self.assertEqual(rc, 1, text)
        self.assertTrue(line.startswith("FAIL drc:"), line)
        self.assertIn("M1.b", line)
        self.assertEqual(_errors(line), self.limit + 1, line)

    def test_contact_removed_fails_lvs(self):
        bad = self.damage("contact", self.dir / "contact.gds")
        rc, text, line = self.lvs(bad, "lvs_contact")
        self.assertEqual(rc, 1, text)
        self.assertTrue(line.startswith("FAIL lvs:"), line)

    def test_inner_net_cut_fails_lvs(self):
        self.assertTrue(self.clean_lvsdb.exists(), "the good copy's LVS wrote no lvsdb")
        bad = self.damage("cut", self.dir / "cut.gds", "--net", self.s["inner_net"], "--lvsdb", self.clean_lvsdb)
        rc, text, line = self.lvs(bad, "lvs_cut")
        self.assertEqual(rc, 1, text)
        self.assertTrue(line.startswith("FAIL lvs:"), line)

    def test_swapped_labels_fail_lvs_by_name(self):
        bad = self.damage("swap", self.dir / "swap.gds", "--nets", self.s["swap"])
        rc, text, line = self.lvs(bad, "lvs_swap")
        self.assertEqual(rc, 1, text)
        self.assertTrue(line.startswith("FAIL lvs:"), line)
        self.assertIn("is matched to schematic net", text)

    def test_good_lef_passes_lefcheck(self):
        s = self.s
        rc, text, line = ts.gate("lef_check.py", "--lef", s["lef"], "--gds", s["gds"], "--top", s["top"],
                                 "--out", self.dir / "lef_clean")
        self.assertEqual(rc, 0, text)
        self.assertTrue(line.startswith("PASS lefcheck:"), line)

    def test_pin_moved_off_its_shape_fails_lefcheck(self):
        s = self.s
        bad = self.dir / "lefpin.lef"
        rc, text, _ = ts.damage("--kind", "lefpin", "--lef", s["lef"], "--gds", s["gds"],
                              "--top", s["top"], "--out", bad)
        self.assertEqual(rc, 0, text)
        rc, text, line = ts.gate("lef_check.py", "--lef", bad, "--gds", s["gds"], "--top", s["top"],
                                 "--out", self.dir / "lef_pin")
        self.assertEqual(rc, 1, text)
        self.assertTrue(line.startswith("FAIL lefcheck:"), line)
        self.assertIn("carrying label", line)

    def test_labelled_pin_dropped_from_lef_fails_lefcheck(self):
        s = self.s
        bad = self.dir / "lefdrop.lef"
        rc, text, _ = ts.damage("--kind", "lefdrop", "--pin", self.DROP_PIN, "--lef", s["lef"],
                              "--top", s["top"], "--out", bad)
        self.assertEqual(rc, 0, text)
        self.assertNotRegex(bad.read_text(), rf"\bPIN\s+{self.DROP_PIN}\b")
        rc, text, line = ts.gate("lef_check.py", "--lef", bad, "--gds", s["gds"], "--top", s["top"],
                                 "--out", self.dir / "lef_drop")
        self.assertEqual(rc, 1, text)
        self.assertTrue(line.startswith("FAIL lefcheck:"), line)
        self.assertIn(f"labelled GDS pin '{self.DROP_PIN}'", line)
        self.assertIn("is not a LEF pin", line)

    def test_obs_removed_fails_lefcheck(self):
        s = self.s
        bad = self.dir / "lefobs.lef"
        rc, text, _ = ts.damage("--kind", "lefobs", "--lef", s["lef"], "--top", s["top"], "--out", bad)
        self.assertEqual(rc, 0, text)
        rc, text, line = ts.gate("lef_check.py", "--lef", bad, "--gds", s["gds"], "--top", s["top"],
                                 "--out", self.dir / "lef_obs")
        self.assertEqual(rc, 1, text)
        self.assertTrue(line.startswith("FAIL lefcheck:"), line)
        self.assertIn("OBS missing", line)
        self.assertIn("OBS missing", text)


class KitCellDamage(_Damage, unittest.TestCase):
    TAG = "kit"
    DROP_PIN = "A"

    @classmethod
    def subject(cls, where):
        return ts.kit_subject(where)

    def test_libdelay_halves_one_cell_rise(self):
        lib = g.spec.kit_root() / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
        out = self.dir / "halved.lib"
        rc, text, _ = ts.damage("--kind", "libdelay", "--lib", lib, "--out", out)
        self.assertEqual(rc, 0, text)
        a = lib.read_text().splitlines()
        b = out.read_text().splitlines()
        self.assertEqual(len(a), len(b))
        diff = [(x, y) for x, y in zip(a, b) if x != y]
        self.assertEqual(len(diff), 1, diff)
        na = [float(v) for v in re.findall(r"[-+]?\d*\.\d+(?:[eE][-+]?\d+)?", diff[0][0])]
        nb = [float(v) for v in re.findall(r"[-+]?\d*\.\d+(?:[eE][-+]?\d+)?", diff[0][1])]
        changed = [(x, y) for x, y in zip(na, nb) if x != y]
        self.assertEqual(len(changed), 1, changed)
        self.assertAlmostEqual(changed[0][1], changed[0][0] / 2, delta=1e-6 * changed[0][0])


class PitailCellDamage(_Damage, unittest.TestCase):
    TAG = "cml_buf_x1"
    DROP_PIN = "vbias"

    @classmethod
    def subject(cls, where):
        return ts.cell_subject("cml_buf_x1")


if __name__ == "__main__":
    unittest.main()
