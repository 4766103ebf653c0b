"""Tolerances of the view gates, just past and just inside each spec limit (no simulation).

    $PYTHON_EXE -m unittest discover -s tests -p 'test_views*.py'

The committed typ view is damaged in one figure at a time:
  views_regen  (limits.views_rel, limits.views_abs_ps):  a timing figure large enough that the
               relative side rules, one small enough that the 0.5 ps side rules, a capacitance;
               each moved just past / just inside the limit, up and down.
  views_resim  (limits.resim_rel, limits.resim_abs_ps):  the same on the re-simulation check.
  'delay halved' copy: the views_regen gate (command line) exits non-zero.
  power:       views_regen (limits.views_rel) and views_indep (limits.indep_power_rel, against
               the view's own figures standing for the simulation): every leakage figure moved
               just past / just inside the limit, up and down; 'power halved' (damage.py
               --kind libpower) fails the views_regen command line.
  area:        one step of the file's last decimal (1e-6 um2) fails views_regen (area must be
               equal) and views_indep (area = LEF SIZE W x H).
"""
import pathlib
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "signoff"))
import views_lib as vl  # noqa: E402
sys.path.insert(0, str(ROOT / "tests"))
import damage as dmg  # noqa: E402  (tests/damage.py: damaged copies)
import views_resim  # noqa: E402
import views_indep  # noqa: E402

CELL = "cml_buf_x1"
PAST, INSIDE = 1.01, 0.99      # multiples of a limit: just past it, just inside it


def committed(corner="typ"):
    return vl.lib_path(CELL, corner).read_text()


class ViewsTolerance(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.lim = vl.limits()
        cls.text = committed()
        cls.arcs = vl.arc_tables_ps(cls.text, CELL)

    def entry(self, arc, table, i, j):
        return self.arcs[arc][table][2][i][j]

    def big_entry(self, rel, abs_ps):
        """(arc, table, i, j, value) of an entry where the relative side rules."""
        best = None
        for arc, d in self.arcs.items():
            for tab in vl.TIME_TABLES:
                for i, row in enumerate(d[tab][2]):
                    for j, v in enumerate(row):
                        if best is None or v > best[-1]:
                            best = (arc, tab, i, j, v)
        self.assertGreater(best[-1] * rel, abs_ps * 1.05, "no entry where the relative side rules")
        return best

    def small_entry(self, rel, abs_ps):
        best = None
        for arc, d in self.arcs.items():
            for tab in vl.TIME_TABLES:
                for i, row in enumerate(d[tab][2]):
                    for j, v in enumerate(row):
                        if best is None or v < best[-1]:
                            best = (arc, tab, i, j, v)
        self.assertLess(best[-1] * rel, abs_ps * 0.95, "no entry where the absolute side rules")
        return best

    # ------------------------------------------------------------------ views_regen tolerance
    def test_regen_unchanged_passes(self):
        self.assertEqual(vl.compare_libs(self.text, self.text), [])
        self.assertEqual(vl.compare_libs(self.text, vl.dump(vl.liberty.parse(self.text))), [])

    def test_regen_relative_side(self):
        rel, abs_ps = self.lim["views_rel"], self.lim["views_abs_ps"]
        arc, tab, i, j, v = self.big_entry(rel, abs_ps)
        for sign in (+1, -1):
            for k, fails in ((PAST, True), (INSIDE, False)):
                f = 1 + sign * k * rel
                bad = dmg.liberty_text(self.text, CELL, "scale", arc=arc, table=tab, factor=f, entry=(i, j))
                m = vl.compare_libs(self.text, bad)
                with self.subTest(factor=f, value=v):
                    self.assertEqual(bool(m), fails, m)
                    if fails:
                        self.assertEqual(len(m), 1, m)

    def test_regen_absolute_side(self):
        rel, abs_ps = self.lim["views_rel"], self.lim["views_abs_ps"]
        arc, tab, i, j, v = self.small_entry(rel, abs_ps)
        for sign in (+1, -1):
            for k, fails in ((PAST, True), (INSIDE, False)):
                d = sign * k * abs_ps
                bad = dmg.liberty_text(self.text, CELL, "add_ps", arc=arc, table=tab, factor=d, entry=(i, j))
                with self.subTest(delta_ps=d, value=v):
                    self.assertEqual(bool(vl.compare_libs(self.text, bad)), fails)
        # there the relative side alone would be far tighter: a relative change just past it passes
        bad = dmg.liberty_text(self.text, CELL, "scale", arc=arc, table=tab, factor=1 + PAST * rel, entry=(i, j))
        self.assertEqual(vl.compare_libs(self.text, bad), [])

    def test_regen_capacitance(self):
        rel = self.lim["views_rel"]
        for sign in (+1, -1):
            for k, fails in ((PAST, True), (INSIDE, False)):
                f = 1 + sign * k * rel
                bad = dmg.liberty_text(self.text, CELL, "scale_cap", pin="inn", factor=f)
                with self.subTest(factor=f):
                    self.assertEqual(bool(vl.compare_libs(self.text, bad)), fails)

    def test_regen_structure(self):
        self.assertTrue(vl.compare_libs(self.text, self.text.replace("positive_unate", "negative_unate", 1)))
        self.assertTrue(vl.compare_libs(self.text, self.text.replace('related_pin : "inp"', 'related_pin : "inn"', 1)))
        self.assertTrue(vl.compare_libs(self.text, committed("slow")))
        dropped = vl.liberty.parse(self.text)
        pin = vl.liberty.cell(dropped, CELL).one("pin", "outp")
        pin.groups = pin.groups[:1]
        self.assertTrue(vl.compare_libs(self.text, vl.dump(dropped)))

    def test_delay_halved_fails_the_gate(self):
        bad = dmg.liberty_text(self.text, CELL, "scale", arc=("inp", "outp"), table="cell_rise", factor=0.5)
        self.assertGreaterEqual(len(vl.compare_libs(self.text, bad)), 9)
        with tempfile.TemporaryDirectory() as d:
            p = pathlib.Path(d) / "halved.lib"
            p.write_text(bad)
            gate = [sys.executable, str(ROOT / "signoff" / "views_regen.py")]
            r = subprocess.run(gate + ["--lib", str(p), "--regenerated", str(vl.lib_path(CELL, "typ"))],
                               capture_output=True, text=True)
            self.assertNotEqual(r.returncode, 0, r.stdout)
            self.assertIn("FAIL views_regen", r.stdout)
            r = subprocess.run(gate + ["--lib", str(vl.lib_path(CELL, "typ")), "--regenerated",
                                       str(vl.lib_path(CELL, "typ"))], capture_output=True, text=True)
            self.assertEqual(r.returncode, 0, r.stdout + r.stderr)

    # ------------------------------------------------------------------ power and area
    def test_regen_power(self):
        rel = self.lim["views_rel"]
        for sign in (+1, -1):
            for k, fails in ((PAST, True), (INSIDE, False)):
                f = 1 + sign * k * rel
                bad = dmg.liberty_text(self.text, CELL, "scale_power", factor=f)
                m = vl.compare_libs(self.text, bad)
                with self.subTest(factor=f):
                    self.assertEqual(len(m), 3 if fails else 0, m)

    def test_power_halved_fails_the_gate(self):
        gate = [sys.executable, str(ROOT / "signoff" / "views_regen.py")]
        with tempfile.TemporaryDirectory() as d:
            p = pathlib.Path(d) / "halved.lib"
            r = subprocess.run([sys.executable, str(ROOT / "tests" / "damage.py"), "--kind", "libpower",
                                "--lib", str(vl.lib_path(CELL, "typ")), "--out", str(p)],
                               capture_output=True, text=True)
            self.assertEqual(r.returncode, 0, r.stdout + r.stderr)
            r = subprocess.run(gate + ["--lib", str(vl.lib_path(CELL, "typ")), "--regenerated", str(p)],
                               capture_output=True, text=True)
            self.assertNotEqual(r.returncode, 0, r.stdout)
            self.assertIn("FAIL views_regen", r.stdout)
            self.assertIn("leakage", r.stdout)

    def test_regen_area(self):
        a = vl.area_um2(self.text, CELL)
        for step in (+1e-6, -1e-6):
            bad = self.text.replace(f"area : {a:.6f};", f"area : {a + step:.6f};")
            self.assertNotEqual(bad, self.text)
            self.assertEqual(len(vl.compare_libs(self.text, bad)), 1)

    def view_as_sim(self):
        """The view's own figures in the form views_indep.simulate returns (no simulation)."""
        f = views_indep.lib_facts(self.text, CELL)
        tables = {}
        for (rel, pin), d in f["arcs"].items():
            for tab in vl.TIME_TABLES:
                key = "|".join((rel, pin, tab)) if tab.startswith("cell") else "|".join((pin, tab))
                tables[key] = {f"{i},{j}": v for i, row in enumerate(d[tab][2]) for j, v in enumerate(row)}
        p = vl.power_uw(self.text, CELL)
        return {"tables": tables, "senses": {f"{r}|{q}": d["sense"] for (r, q), d in f["arcs"].items()},
                "caps_ff": {pin: c["capacitance"] for pin, c in f["caps"].items()},
                "power_uw": {k: v for k, v in p.items() if k != "cell"},
                "lef_size_um": list(vl.liberty.lef_size(CELL))}

    def test_indep_power(self):
        rel = self.lim["indep_power_rel"]
        sim = self.view_as_sim()
        self.assertEqual(views_indep.check(self.text, CELL, sim)[0], [])
        for sign in (+1, -1):
            for k, fails in ((PAST, True), (INSIDE, False)):
                f = 1 + sign * k * rel
                bad = dmg.liberty_text(self.text, CELL, "scale_power", factor=f)
                m = views_indep.check(bad, CELL, sim)[0]
                with self.subTest(factor=f):
                    self.assertEqual(len(m), 3 if fails else 0, m)

    def test_indep_area(self):
        sim = self.view_as_sim()
        a = vl.area_um2(self.text, CELL)
        for step in (+1e-6, -1e-6):
            bad = self.text.replace(f"area : {a:.6f};", f"area : {a + step:.6f};")
            m = views_indep.check(bad, CELL, sim)[0]
            self.assertEqual(len(m), 1, m)
            self.assertTrue(m[0].startswith("area"), m)

    # ------------------------------------------------------------------ views_resim tolerance
    def resim_case(self, arc, point, tab, damaged_text):
        sim = {t: self.entry(arc, t, *point) for t in vl.TIME_TABLES}
        return views_resim.check(damaged_text, CELL, arc, point, sim)[0]

    def test_resim_relative_side(self):
        rel, abs_ps = self.lim["resim_rel"], self.lim["resim_abs_ps"]
        arc, tab, i, j, v = self.big_entry(rel, abs_ps)
        self.assertEqual(self.resim_case(arc, (i, j), tab, self.text), [])
        for sign in (+1, -1):
            for k, fails in ((PAST, True), (INSIDE, False)):
                f = 1 + sign * k * rel
                bad = dmg.liberty_text(self.text, CELL, "scale", arc=arc, table=tab, factor=f, entry=(i, j))
                with self.subTest(factor=f, value=v):
                    self.assertEqual(bool(self.resim_case(arc, (i, j), tab, bad)), fails)

    def test_resim_absolute_side(self):
        rel, abs_ps = self.lim["resim_rel"], self.lim["resim_abs_ps"]
        arc, tab, i, j, v = self.small_entry(rel, abs_ps)
        for sign in (+1, -1):
            for k, fails in ((PAST, True), (INSIDE, False)):
                d = sign * k * abs_ps
                bad = dmg.liberty_text(self.text, CELL, "add_ps", arc=arc, table=tab, factor=d, entry=(i, j))
                with self.subTest(delta_ps=d, value=v):
                    self.assertEqual(bool(self.resim_case(arc, (i, j), tab, bad)), fails)


if __name__ == "__main__":
    unittest.main()
