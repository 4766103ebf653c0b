"""Power and area of the committed Liberty views against the bench and the LEF (no ngspice here).

    $PYTHON_EXE -m unittest tests/test_views_power.py

For each cell and corner, views/<cell>_<corner>.lib against
  - the bench's supply current of the same extracted netlist, build/bench/pex/<cell>/<corner>/
    results.json (bench/run_bench.py: the DUT on its own VDD source, driven by a copy of the
    cell): leakage_power when "inp&!inn" vs VDD x dc.tail_state1_ua, "!inp&inn" vs VDD x
    dc.tail_state0_ua, cell_leakage_power vs VDD x their mean, the larger state vs VDD x
    tail_ua; each within limits.indep_power_rel (VDD: spec corners.<corner>.vdd);
  - the committed LEF views/<cell>.lef: area = SIZE W x H (to the file's 6 decimals).
Must fail: power halved (tests/damage.py --kind libpower), area doubled, the two states'
values swapped when they differ by more than the limit (when they do not, a swap is not
measurable: the test says so and checks that the comparison then passes, as it must).
A missing view or bench result fails (it names the command that makes it).

OpenSTA (signoff/views_sta.py's power step, needs `sta`): report_power on two instances of each
committed view gives each state's value and their sum, and the mean at the default activity.
Must fail views_sta: leakage_power_unit 1nW for 1pW (OpenSTA scales by 1000), a `when` naming a
pin the cell has not, a cell_leakage_power that is not the states' mean, no leakage_power.
"""
import json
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
import views_sdc  # noqa: E402
import views_sta  # noqa: E402
import characterize  # noqa: E402  (bench/characterize.py: the input states)

CELLS = ("cml_buf_x1", "cml_buf_x2", "cml_buf_x4")
CORNERS = ("typ", "slow")
BENCH = ROOT / "build" / "bench" / "pex"
AREA_TOL_UM2 = 0.5e-6
DAMAGE = ROOT / "tests" / "damage.py"


def bench_results(cell, corner):
    p = BENCH / cell / corner / "results.json"
    if not p.is_file():
        raise AssertionError(f"no bench result {p}: run bench/run_bench.py --netlist build/pex/{cell}/{cell}.spice "
                             f"--format spice --cell {cell} --corner {corner} --out {p.parent}")
    return json.loads(p.read_text())


def view(cell, corner):
    p = vl.lib_path(cell, corner)
    if not p.is_file():
        raise AssertionError(f"no view {p}: make -f views/views.mk views-lib CELL={cell} CORNER={corner} "
                             f"NETLIST=build/pex/{cell}/{cell}.spice")
    return p.read_text()


def bench_power_uw(res, corner):
    """{when: uW, 'cell': mean, 'max': VDD x tail_ua} from a bench result."""
    vdd = float(vl.spec.corner(corner)["vdd"])
    st = {characterize.WHEN["state1"]: vdd * res["dc"]["tail_state1_ua"],
          characterize.WHEN["state0"]: vdd * res["dc"]["tail_state0_ua"]}
    return {**st, "cell": sum(st.values()) / 2, "max": vdd * res["tail_ua"]}


def misses(lib_text, cell, corner, res, rel=None):
    """Power of a Liberty text vs the bench result, area vs the committed LEF."""
    rel = vl.limits()["indep_power_rel"] if rel is None else rel
    pw = vl.power_uw(lib_text, cell)
    ref = bench_power_uw(res, corner)
    out = []
    if set(pw) != set(ref) - {"max"}:
        return [f"leakage entries {sorted(pw)}, the states are {sorted(set(ref) - {'max'})}"]
    have = {**pw, "max": max(v for k, v in pw.items() if k != "cell")}
    for k, want in ref.items():
        if not vl.within(have[k], want, rel):
            out.append(f"power {k}: {have[k]:.3f} uW in the view, bench {want:.3f} uW (limit {rel:g})")
    w, h = vl.liberty.lef_size(cell)
    a = vl.area_um2(lib_text, cell)
    if abs(a - w * h) > AREA_TOL_UM2:
        out.append(f"area {a} um2 in the view, LEF SIZE {w:g} x {h:g} = {w * h:.6f} um2")
    return out


class PowerAndArea(unittest.TestCase):
    def cases(self):
        for cell in CELLS:
            for corner in CORNERS:
                yield cell, corner, view(cell, corner), bench_results(cell, corner)

    def test_views_match_bench_and_lef(self):
        for cell, corner, text, res in self.cases():
            with self.subTest(cell=cell, corner=corner):
                self.assertEqual(misses(text, cell, corner, res), [])

    def test_power_halved_fails(self):
        with tempfile.TemporaryDirectory() as t:
            for cell, corner, text, res in self.cases():
                with self.subTest(cell=cell, corner=corner):
                    src, bad = pathlib.Path(t) / "in.lib", pathlib.Path(t) / "halved.lib"
                    src.write_text(text)
                    r = subprocess.run([sys.executable, str(DAMAGE), "--kind", "libpower", "--lib", str(src),
                                        "--out", str(bad)], capture_output=True, text=True)
                    self.assertEqual(r.returncode, 0, r.stdout + r.stderr)
                    m = misses(bad.read_text(), cell, corner, res)
                    self.assertEqual(len(m), 4, m)          # both states, the mean, the larger
                    self.assertTrue(all(x.startswith("power") for x in m), m)

    def test_area_doubled_fails(self):
        for cell, corner, text, res in self.cases():
            with self.subTest(cell=cell, corner=corner):
                m = misses(dmg.liberty_text(text, cell, "scale_area", factor=2.0), cell, corner, res)
                self.assertEqual(len(m), 1, m)
                self.assertIn("area", m[0])

    def test_swapped_states(self):
        rel = vl.limits()["indep_power_rel"]
        for cell, corner, text, res in self.cases():
            with self.subTest(cell=cell, corner=corner):
                ref = bench_power_uw(res, corner)
                a, b = (ref[characterize.WHEN[s]] for s in ("state1", "state0"))
                m = misses(dmg.liberty_text(text, cell, "swap_power"), cell, corner, res)
                d = abs(a - b) / max(a, b)
                if d > 2 * rel:
                    self.assertTrue(m, "the states differ, a swap is not caught")
                elif d < rel / 2:
                    print(f"\n{cell} {corner}: the states differ by {d:.2e} relative, inside the limit "
                          f"{rel:g}: a swap is not measurable", file=sys.stderr)
                    self.assertEqual(m, [])


class StaPower(unittest.TestCase):
    def sta(self, text, cell):
        with tempfile.TemporaryDirectory() as t:
            p = pathlib.Path(t) / "v.lib"
            p.write_text(text)
            return views_sta.power_check(p, cell, pathlib.Path(t) / "run", views_sdc.SDC)

    def test_committed_views(self):
        for cell in CELLS:
            for corner in CORNERS:
                with self.subTest(cell=cell, corner=corner):
                    text = view(cell, corner)
                    m, figs = self.sta(text, cell)
                    self.assertEqual(m, [])
                    p = vl.power_uw(text, cell)
                    self.assertGreater(figs["sta_uw"]["total"], 0.0)
                    self.assertAlmostEqual(figs["sta_uw"]["total"], p["inp&!inn"] + p["!inp&inn"],
                                           delta=views_sta.POWER_REL * figs["sta_uw"]["total"])

    def test_damaged_fail(self):
        cell = CELLS[0]
        text = view(cell, "typ")
        c = vl.power_uw(text, cell)["cell"] * 1e6
        lib = vl.liberty.parse(text)
        vl.liberty.cell(lib, cell).groups = [g for g in vl.liberty.cell(lib, cell).groups
                                             if g.type != "leakage_power"]
        cases = {"unit": (text.replace('leakage_power_unit : "1pW"', 'leakage_power_unit : "1nW"'), "report_power"),
                 "when": (text.replace('when : "!inp&inn"', 'when : "!inp&inx"'), "inx"),
                 "mean": (text.replace(f"cell_leakage_power : {c:.0f};", f"cell_leakage_power : {0.9 * c:.0f};"),
                          "default activity"),
                 "dropped": (vl.dump(lib), "whens")}
        for k, (bad, want) in cases.items():
            with self.subTest(case=k):
                self.assertNotEqual(bad, text)
                m, _ = self.sta(bad, cell)
                self.assertTrue(any(want in x for x in m), m)


if __name__ == "__main__":
    unittest.main()
