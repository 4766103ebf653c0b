"""The simulating view gates on the committed views (needs the kit: without it, `nokit` and fail).

- views_indep passes on the committed typ and slow views and fails on damaged copies: a delay,
  a transition or a capacitance times 2 or 1/2, a swapped edge (cell_rise <-> cell_fall,
  rise_transition <-> fall_transition) on every arc, a swapped sense on every arc, the smallest-
  and largest-load entries swapped ("min for max"), a delay halved, the static power times 2 or
  1/2 (tests/damage.py --kind libpower too), the area doubled, the two input states' powers
  swapped (caught when the states differ by more than limits.indep_power_rel; when they do not,
  a swap is not measurable and the test says so);
- views_resim passes on the committed views (middle table point, arc inp->outp);
- views_regen: the typ view regenerated is the committed one.
Every simulation runs on the netlist the committed view names in its header (`Netlist:`).
The independent simulations and the regenerated typ view are `make`'s own (its views_indep and
views_regen gates on the committed views: build/views/<cell>/indep_<cell>_<corner>/indep.json,
build/views/<cell>/regen_<cell>_typ/<cell>_typ.lib), read here, not simulated again; each damaged
copy is checked against them. views_resim runs here (one table point). Run folders:
build/tests_views/.
"""
import json
import os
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
import views_indep  # noqa: E402
import views_resim  # noqa: E402
import views_regen  # noqa: E402
import characterize  # noqa: E402

CELL = "cml_buf_x1"
CORNERS = ("typ", "slow")
RUN = ROOT / "build" / "tests_views"
ARCS = [(r, p) for r, p, _ in characterize.ARCS]


def netlist(corner):
    """The netlist the committed view was made from (its header); it must exist."""
    n = vl.view_netlist(vl.lib_path(CELL, corner))
    if n is None or not pathlib.Path(n).is_file():
        raise AssertionError(f"the {corner} view names netlist {n}, which is not there")
    return n


def made(*parts):
    """A file `make`'s view gates left under build/views/<CELL>/ (they ran on the committed views:
    build/views/<CELL>/checks.ok is newer than them); a failure naming it when it is not there."""
    p = ROOT / "build" / "views" / CELL / pathlib.Path(*parts)
    stamp = ROOT / "build" / "views" / CELL / "checks.ok"
    if not p.is_file() or not stamp.is_file():
        raise AssertionError(f"{p} (or {stamp}) is missing: run `make` first")
    for corner in CORNERS:
        if vl.lib_path(CELL, corner).stat().st_mtime > stamp.stat().st_mtime:
            raise AssertionError(f"{vl.lib_path(CELL, corner)} is newer than make's view gates: run `make`")
    return p


def need_kit():
    try:
        vl.spec.kit_root()
    except vl.spec.NoKit as e:
        print("nokit", file=sys.stderr)
        raise AssertionError(f"nokit: {e}")


class IndependentGate(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        need_kit()
        cls.text, cls.sim = {}, {}
        for corner in CORNERS:
            cls.text[corner] = vl.lib_path(CELL, corner).read_text()
            cls.sim[corner] = json.loads(made(f"indep_{CELL}_{corner}", "indep.json").read_text())

    def misses(self, corner, text):
        return views_indep.check(text, CELL, self.sim[corner])[0]

    def assert_caught(self, corner, kind, want, **kw):
        bad = dmg.liberty_text(self.text[corner], CELL, kind, **kw)
        m = self.misses(corner, bad)
        self.assertTrue(m, f"{corner} {kind} {kw} not caught")
        self.assertTrue(any(want in x for x in m), m)

    def test_committed_views_pass(self):
        for corner in CORNERS:
            with self.subTest(corner=corner):
                self.assertEqual(self.misses(corner, self.text[corner]), [])

    def test_factor_two(self):
        for corner in CORNERS:
            for f in (2.0, 0.5):
                for tab in vl.TIME_TABLES:
                    with self.subTest(corner=corner, factor=f, table=tab):
                        self.assert_caught(corner, "scale", tab, table=tab, factor=f)
                for pin in ("inp", "inn", "vbias"):
                    with self.subTest(corner=corner, factor=f, pin=pin):
                        self.assert_caught(corner, "scale_cap", pin, pin=pin, factor=f)

    def test_one_entry_doubled(self):
        for corner in CORNERS:
            for tab in vl.TIME_TABLES:
                with self.subTest(corner=corner, table=tab):
                    self.assert_caught(corner, "scale", f"{tab}[0][0]", table=tab, factor=2.0, entry=(0, 0))

    def test_swapped_edge(self):
        for corner in CORNERS:
            for arc in ARCS:
                for a, b in (("cell_rise", "cell_fall"), ("rise_transition", "fall_transition")):
                    with self.subTest(corner=corner, arc=arc, tables=a):
                        self.assert_caught(corner, "swap_edges", a, arc=arc, table=a, other=b)

    def test_swapped_sense(self):
        for corner in CORNERS:
            for arc in ARCS:
                with self.subTest(corner=corner, arc=arc):
                    self.assert_caught(corner, "swap_sense", "timing_sense", arc=arc)

    def test_min_for_max(self):
        for corner in CORNERS:
            for tab in vl.TIME_TABLES:
                with self.subTest(corner=corner, table=tab):
                    self.assert_caught(corner, "swap_loads", tab, table=tab)

    def test_delay_halved(self):
        for corner in CORNERS:
            for arc in ARCS:
                with self.subTest(corner=corner, arc=arc):
                    self.assert_caught(corner, "scale", "cell_rise", arc=arc, table="cell_rise", factor=0.5)

    def test_power_factor_two(self):
        for corner in CORNERS:
            for f in (2.0, 0.5):
                with self.subTest(corner=corner, factor=f):
                    bad = dmg.liberty_text(self.text[corner], CELL, "scale_power", factor=f)
                    m = [x for x in self.misses(corner, bad) if "leakage" in x]
                    self.assertEqual(len(m), 3, m)      # cell_leakage_power and both states

    def test_power_halved_by_damage_tool(self):
        with tempfile.TemporaryDirectory() as t:
            for corner in CORNERS:
                with self.subTest(corner=corner):
                    bad = pathlib.Path(t) / f"halved_{corner}.lib"
                    r = subprocess.run([sys.executable, str(ROOT / "tests" / "damage.py"), "--kind", "libpower",
                                        "--lib", str(vl.lib_path(CELL, corner)), "--out", str(bad)],
                                       capture_output=True, text=True)
                    self.assertEqual(r.returncode, 0, r.stdout + r.stderr)
                    m = self.misses(corner, bad.read_text())
                    self.assertEqual(len(m), 3, m)
                    self.assertTrue(all("leakage" in x for x in m), m)

    def test_area_doubled(self):
        for corner in CORNERS:
            with self.subTest(corner=corner):
                m = self.misses(corner, dmg.liberty_text(self.text[corner], CELL, "scale_area", factor=2.0))
                self.assertEqual(len(m), 1, m)
                self.assertTrue(m[0].startswith("area"), m)

    def test_swapped_states(self):
        rel = vl.limits()["indep_power_rel"]
        for corner in CORNERS:
            with self.subTest(corner=corner):
                p = self.sim[corner]["power_uw"]
                a, b = p["inp&!inn"], p["!inp&inn"]
                d = abs(a - b) / max(a, b)
                m = self.misses(corner, dmg.liberty_text(self.text[corner], CELL, "swap_power"))
                if d > 2 * rel:
                    self.assertTrue(any("leakage_power when" in x for x in m), m)
                elif d < rel / 2:
                    print(f"\n{CELL} {corner}: the input states' powers differ by {d:.2e} relative, inside "
                          f"indep_power_rel {rel:g}: a swap is not measurable", file=sys.stderr)
                    self.assertEqual(m, [])


class ResimGate(unittest.TestCase):
    def test_committed_views(self):
        need_kit()
        for corner in CORNERS:
            with self.subTest(corner=corner):
                text = vl.lib_path(CELL, corner).read_text()
                f = views_indep.lib_facts(text, CELL)
                point = (len(f["slews"]) // 2, len(f["loads"]) // 2)
                sim, _ = views_resim.simulate(text, netlist(corner), CELL, corner, RUN / f"resim_{corner}",
                                              ("inp", "outp"), point)
                misses, rows = views_resim.check(text, CELL, ("inp", "outp"), point, sim)
                self.assertEqual(misses, [])
                bad = dmg.liberty_text(text, CELL, "scale", table="cell_rise", factor=0.5)
                self.assertTrue(views_resim.check(bad, CELL, ("inp", "outp"), point, sim)[0])


class RegenGate(unittest.TestCase):
    def test_typ_regenerates(self):
        lib = made(f"regen_{CELL}_typ", f"{CELL}_typ.lib")
        self.assertEqual(views_regen.compare(vl.lib_path(CELL, "typ"), lib), [])
        ch = json.loads(made(f"regen_{CELL}_typ", "char", "char.json").read_text())
        s = vl.spec.load()["bench"]
        self.assertEqual(len(ch["run_s"]["points"]), len(s["slew_index_ps"]) * len(s["load_index_ff"]))
        self.assertEqual((ROOT / ch["netlist"]).resolve(), pathlib.Path(netlist("typ")).resolve())
        bad = dmg.liberty_text(vl.lib_path(CELL, "typ").read_text(), CELL, "scale", table="cell_rise", factor=0.5)
        other = RUN / "regen_typ_damaged.lib"
        other.parent.mkdir(parents=True, exist_ok=True)
        other.write_text(bad)
        self.assertTrue(views_regen.compare(other, lib), "a delay halved passed views_regen")


if __name__ == "__main__":
    unittest.main()


class RegenReuse(unittest.TestCase):
    """views_regen --reuse takes a regenerated view only when it names the same netlist and is
    newer than that netlist and every characterization source; one step past each term (1 s
    older, another netlist) it is made again. No simulation."""

    def setUp(self):
        RUN.mkdir(parents=True, exist_ok=True)
        self.dir = pathlib.Path(tempfile.mkdtemp(prefix="reuse_", dir=RUN))
        self.netlist = self.dir / "c.spice"
        self.netlist.write_text("* netlist\n")
        self.lib = self.dir / "c_typ.lib"
        self.lib.write_text(f"/*\n * Netlist: {self.netlist}\n*/\nlibrary (c_typ) {{ }}\n")
        self.t = max(p.stat().st_mtime for p in views_regen.CHAR_SOURCES) + 10
        os.utime(self.netlist, (self.t - 1, self.t - 1))
        os.utime(self.lib, (self.t, self.t))

    def tearDown(self):
        import shutil
        shutil.rmtree(self.dir, ignore_errors=True)

    def test_reused_when_up_to_date(self):
        self.assertEqual(views_regen.reusable(self.dir, self.netlist, "c", "typ"), self.lib)

    def test_netlist_newer_is_made_again(self):
        os.utime(self.netlist, (self.t + 1, self.t + 1))
        self.assertIsNone(views_regen.reusable(self.dir, self.netlist, "c", "typ"))

    def test_source_newer_is_made_again(self):
        src = min(views_regen.CHAR_SOURCES, key=lambda p: p.stat().st_mtime)
        os.utime(self.lib, (src.stat().st_mtime - 1, src.stat().st_mtime - 1))
        os.utime(self.netlist, (src.stat().st_mtime - 2, src.stat().st_mtime - 2))
        self.assertIsNone(views_regen.reusable(self.dir, self.netlist, "c", "typ"))

    def test_other_netlist_is_made_again(self):
        other = self.dir / "other.spice"
        other.write_text("* other\n")
        os.utime(other, (self.t - 1, self.t - 1))
        self.assertIsNone(views_regen.reusable(self.dir, other, "c", "typ"))

    def test_no_view_is_made_again(self):
        self.lib.unlink()
        self.assertIsNone(views_regen.reusable(self.dir, self.netlist, "c", "typ"))
