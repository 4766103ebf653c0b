"""Planted faults: each must fail, and the test names the gate that caught it.

  swap      a two-stage chain with stage 2's inp/inn driven crossed (the output inverts)  -> lvs
  cut-tail  the tail net left unrouted (the pair's sources float from the tail drain)    -> lvs
  bias      the bias rail one Metal3 track off the spec's                                -> template
  class     the cell's LEF made a row cell (CLASS CORE, SITE CoreSite; the spec says BLOCK) -> template
  cross     the outputs crossed (outp/outn labels and LEF pins exchanged: an inverting cell) -> lvs,
            and on its extracted netlist the bench's single-stage function check          -> bench/function
and, as the control, the straight chain passes LVS and DRC (abutted stages, engine-routed).
CI's damaged copies of the cell's GDS and LEF go through their gates in test_signoff_damage.py;
the damaged Liberty copies (one delay halved, every threshold moved by 5 % of the swing: signoff/damage.py) go
through the views gate here.
Needs the kit and the engine binary (`make` builds it); without the kit: `nokit`, failure.
"""
import pathlib
import re
import shutil
import subprocess
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "spec"))
import pitail_spec as spec  # noqa: E402

CELL = "cml_buf_x1"
OUT = ROOT / "build" / "tests" / "faults"
PY = spec.python_exe()


def run(args, **kw):
    return subprocess.run([str(a) for a in args], cwd=ROOT, capture_output=True, text=True, **kw)


def klayout(script, **rd):
    env = spec.klayout_env(base=OUT / "tmp")  # the kit's KLAYOUT_PATH and a TMPDIR of its own
    args = ["klayout", "-zz", "-r", ROOT / "pcell" / script]
    for k, v in rd.items():
        args += ["-rd", f"{k}={v}"]
    p = subprocess.run([str(a) for a in args], cwd=ROOT, env=env, capture_output=True, text=True)
    if p.returncode != 0:
        raise AssertionError(f"{script} failed: {p.stdout[-1500:]}{p.stderr[-1500:]}")
    return p


def gate(name, *args):
    """Run one gate script; return (passed, last line)."""
    p = run([PY, ROOT / "signoff" / f"{name}.py", *args])
    text = (p.stdout + p.stderr).strip()
    verdict = [ln for ln in text.splitlines() if re.match(rf"(PASS|FAIL) {name}\b", ln)]
    return p.returncode == 0, (verdict[-1] if verdict else text[-300:])


class PlantedFaults(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        spec.require_kit()
        OUT.mkdir(parents=True, exist_ok=True)
        shutil.rmtree(OUT / "tmp", ignore_errors=True)  # the KLayout processes' TMPDIRs of a run before
        cls.cellgds = ROOT / "build" / "cells" / CELL / f"{CELL}.gds"
        if not cls.cellgds.exists():
            raise AssertionError(f"{cls.cellgds} missing: run `make` first")
        # the chain's netlist: the cell's hand CDL as shipped, then the chain
        cdl = (ROOT / "cells" / CELL / f"{CELL}.cdl").read_text()
        chain = (ROOT / "tests" / "cases" / "chain2" / f"{CELL}_chain2.cdl").read_text()
        cls.chain_cdl = OUT / "chain2.cdl"
        cls.chain_cdl.write_text(cdl + chain)

    def chain(self, sub, swap=None):
        out = OUT / sub
        rd = dict(cell=CELL, cellgds=self.cellgds, stages=2, out=out, name=f"{CELL}_chain2")
        if swap:
            rd["swap"] = swap
        klayout("build_chain.py", **rd)
        return out / f"{CELL}_chain2.gds"

    def test_control_straight_chain_passes(self):
        gds = self.chain("chain_straight")
        ok, line = gate("lvs", "--gds", gds, "--cdl", self.chain_cdl, "--top", f"{CELL}_chain2", "--out", OUT / "lvs_straight")
        self.assertTrue(ok, line)
        ok, line = gate("drc", "--gds", gds, "--top", f"{CELL}_chain2", "--out", OUT / "drc_straight")
        self.assertTrue(ok, line)

    def test_swapped_inputs_in_chain_caught_by_lvs(self):
        gds = self.chain("chain_swap", swap=2)
        ok, line = gate("lvs", "--gds", gds, "--cdl", self.chain_cdl, "--top", f"{CELL}_chain2", "--out", OUT / "lvs_swap")
        self.assertFalse(ok, "a crossed stage passed LVS")
        print(f"\nplanted fault swap (stage 2 inp/inn crossed): caught by lvs: {line}")

    def test_cut_tail_caught_by_lvs(self):
        out = OUT / "cut_tail"
        klayout("build_cell.py", cell=CELL, out=out, fault="cut-tail")
        gds = out / f"{CELL}.gds"
        ok, line = gate("lvs", "--gds", gds, "--cdl", ROOT / "cells" / CELL / f"{CELL}.cdl", "--top", CELL, "--out", OUT / "lvs_cut")
        self.assertFalse(ok, "a cell with its tail cut passed LVS")
        print(f"\nplanted fault cut-tail: caught by lvs: {line}")

    def test_bias_rail_off_track_caught_by_template(self):
        out = OUT / "bias_off"
        klayout("build_cell.py", cell=CELL, out=out, fault="bias-off-track")
        ok, line = gate("template", "--gds", out / f"{CELL}.gds", "--top", CELL, "--lef", out / f"{CELL}.lef")
        self.assertFalse(ok, "a bias rail off its track passed the template gate")
        p = run([PY, ROOT / "signoff" / "template.py", "--gds", out / f"{CELL}.gds", "--top", CELL])
        self.assertIn("FAIL template: ", p.stdout)
        self.assertIn("template/bias: ", p.stdout.strip().splitlines()[-1])
        print(f"\nplanted fault bias rail off track: caught by template: {p.stdout.splitlines()[0]}")

    def test_lef_of_class_core_caught_by_template(self):
        lef = ROOT / "build" / "cells" / CELL / f"{CELL}.lef"
        out = OUT / "lef_class" / f"{CELL}.lef"
        p = run([PY, ROOT / "signoff" / "damage.py", "--kind", "lefclass", "--lef", lef, "--top", CELL,
                 "--out", out])
        self.assertEqual(p.returncode, 0, p.stdout + p.stderr)
        self.assertRegex(out.read_text(), r"CLASS CORE ;\n(.*\n)*\s*SITE CoreSite ;")
        ok, line = gate("template", "--gds", self.cellgds, "--top", CELL, "--lef", lef)
        self.assertTrue(ok, line)  # the cell's own LEF, CLASS BLOCK
        ok, line = gate("template", "--gds", self.cellgds, "--top", CELL, "--lef", out)
        self.assertFalse(ok, "a LEF of CLASS CORE passed the template gate")
        self.assertTrue(line.startswith("FAIL template: "), line)
        self.assertIn("template/lef: LEF CLASS CORE is not BLOCK", line)
        print(f"\ndamaged LEF class CORE: caught by template: {line}")
        # each term alone: the class without the site, the site without the class
        text = out.read_text()
        for name, variant, said in (
                ("class_only", re.sub(r"\n\s*SITE CoreSite ;", "", text), "LEF CLASS CORE is not BLOCK"),
                ("site_only", text.replace("CLASS CORE ;", "CLASS BLOCK ;"), "LEF SITE CoreSite is not None")):
            one = OUT / "lef_class" / f"{CELL}_{name}.lef"
            one.write_text(variant)
            ok, line = gate("template", "--gds", self.cellgds, "--top", CELL, "--lef", one)
            self.assertFalse(ok, f"{name} passed the template gate")
            self.assertTrue(line.startswith("FAIL template: "), line)
            self.assertIn(f"template/lef: {said}", line)

    def test_crossed_outputs_caught_by_lvs_and_bench_function(self):
        """The outputs crossed in the layout (engine fault cross-outputs: the outp and outn labels
        and LEF pins exchanged, so the cell inverts). LVS against the hand CDL fails; extracted
        and benched, the single-stage function check fails too (two such cells in series would
        look like a buffer: the check decodes the one cell driven by the ideal source)."""
        out = OUT / "cross_outputs"
        klayout("build_cell.py", cell=CELL, out=out, fault="cross-outputs")
        gds = out / f"{CELL}.gds"
        cdl = ROOT / "cells" / CELL / f"{CELL}.cdl"
        ok, line = gate("lvs", "--gds", gds, "--cdl", cdl, "--top", CELL, "--out", OUT / "lvs_cross")
        self.assertFalse(ok, "a cell with its outputs crossed passed LVS")
        print(f"\nplanted fault cross-outputs: caught by lvs: {line}")
        ok, line = gate("pex", "--gds", gds, "--top", CELL, "--out", OUT / "pex_cross", "--mode", "RC", "--cdl", cdl)
        self.assertTrue(ok, line)
        net = next((OUT / "pex_cross").rglob(f"{CELL}_k25d_pex_netlist.spice"))
        p = run([PY, ROOT / "bench" / "run_bench.py", "--netlist", net, "--format", "spice", "--cell", CELL,
                 "--corner", "typ", "--out", OUT / "bench_cross", "--function-only"])
        self.assertEqual(p.returncode, 2, p.stdout[-2000:] + p.stderr[-2000:])
        verdict = [ln for ln in p.stdout.splitlines() if ln.startswith("FAIL bench/function")]
        self.assertTrue(verdict, "the bench did not name its function check:\n" + p.stdout[-2000:])
        print(f"planted fault cross-outputs: caught by bench/function: {verdict[0]}")

    def test_liberty_delay_halved_caught_by_views_regen(self):
        lib = ROOT / "views" / f"{CELL}_typ.lib"
        bad = OUT / "halved_typ.lib"
        p = run([PY, ROOT / "signoff" / "damage.py", "--kind", "libdelay", "--lib", lib, "--out", bad])
        self.assertEqual(p.returncode, 0, p.stdout + p.stderr)
        ok, line = gate("views_regen", "--lib", bad, "--regenerated", lib)
        self.assertFalse(ok, "a Liberty with a delay halved passed the views gate")
        ok2, line2 = gate("views_regen", "--lib", lib, "--regenerated", lib)
        self.assertTrue(ok2, line2)
        print(f"\ndamaged copy libdelay: caught by views_regen: {line}")

    def test_liberty_thresholds_moved_caught_by_views_regen(self):
        """Every threshold moved by 5 % of the swing, the tables kept: caught by views_regen (the
        thresholds are compared within views_rel), and so is 0.3 % (1.5 % of the lowest, 20 %)
        either way; 0.1 % either way (0.5 % of it, inside views_rel) passes."""
        lib = ROOT / "views" / f"{CELL}_typ.lib"
        for shift, caught in ((5.0, True), (0.3, True), (-0.3, True), (0.1, False), (-0.1, False)):
            bad = OUT / f"thresh_{shift:g}_typ.lib"
            p = run([PY, ROOT / "signoff" / "damage.py", "--kind", "libthresh", "--lib", lib, "--out", bad,
                     "--shift", str(shift)])
            self.assertEqual(p.returncode, 0, p.stdout + p.stderr)
            ok, line = gate("views_regen", "--lib", bad, "--regenerated", lib)
            self.assertEqual(ok, not caught, line)
            if caught:
                self.assertIn("threshold_pct", line)
                print(f"\ndamaged copy libthresh ({shift:+g} % of the swing): caught by views_regen: {line}")


if __name__ == "__main__":
    unittest.main()
