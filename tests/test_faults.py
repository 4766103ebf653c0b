"""Planted faults: deliberate test bugs, each a patch (tests/faults/<name>.patch) that
tests/patched.py applies to a copy of the source in build/tests/faults/<name>/src, where the engine
is compiled and the cell built; each must fail, and the test names the gate that caught it.

  chain-swap      a two-stage chain with stage 2's inp/inn driven crossed (the output inverts) -> lvs
  cut-tail        the tail net left unrouted (the pair's sources float from the tail drain)    -> lvs
  bias-off-track  the bias rail one Metal3 track off the spec's                                -> template
  cross-outputs   the outputs crossed (outp/outn labels and LEF pins exchanged: an inverting
                  cell) -> lvs, and on its extracted netlist the bench's single-stage function
                  check                                                                       -> bench/function
Each copy is also held to its patch's header: its cell (the engine's cell.json) differs from the
control's where the header says (the tail in pieces, the bias pin one track up, the output pins
exchanged).
The control: an unpatched copy made the same way (the engine compiled there) builds the cell byte
for byte as the main build did, passes lvs and template, and its straight chain passes LVS and DRC.
Damaged copies of views, written by the test tool tests/damage.py (test inputs, not patches): the
cell's LEF made a row cell (CLASS CORE, SITE CoreSite; the spec says BLOCK) -> template; a Liberty
with one delay halved, or every threshold moved by 5 % of the swing -> views_regen.
CI's damaged copies of the cell's GDS and LEF go through their gates in test_signoff_damage.py.
Needs the kit, the engine built (`make`) and cargo; without the kit: `nokit`, failure.
"""
import pathlib
import re
import subprocess
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "spec"))
sys.path.insert(0, str(ROOT / "tests"))
import pitail_spec as spec  # noqa: E402
import patched  # noqa: E402

CELL = "cml_buf_x1"
OUT = ROOT / "build" / "tests" / "faults"
# the two-stage chain's interface: its cell's (inputs of stage 1, outputs of stage 2)
CHAIN_PORTS = "inp inn outp outn vbias VDD VSS"
PY = spec.python_exe()
CDL = ROOT / "cells" / CELL / f"{CELL}.cdl"


def run(args, **kw):
    return subprocess.run([str(a) for a in args], cwd=ROOT, capture_output=True, text=True, **kw)


def gate(name, *args):
    """Run one gate script of this repository; return (passed, last line)."""
    p = run([PY, ROOT / "signoff" / f"{name}.py", *args])
    text = (p.stdout + p.stderr).strip()
    verdict = [ln for ln in text.splitlines() if re.match(rf"(PASS|FAIL) {name}\b", ln)]
    return p.returncode == 0, (verdict[-1] if verdict else text[-300:])


def chain(tree, cellout):
    """The copy's two-stage chain of the cell built in cellout (build_chain.py there)."""
    out = tree.run / "chain"
    tree.klayout("build_chain.py", "build_chain", cell=CELL, cellgds=cellout / f"{CELL}.gds", stages=2, out=out,
                 name=f"{CELL}_chain2")
    return out / f"{CELL}_chain2.gds"


class PlantedFaults(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        spec.require_kit()
        OUT.mkdir(parents=True, exist_ok=True)
        cls.cellgds = ROOT / "build" / "cells" / CELL / f"{CELL}.gds"
        if not cls.cellgds.exists():
            raise AssertionError(f"{cls.cellgds} missing: run `make` first")
        # the chain's netlist: the cell's hand CDL as shipped, then the chain
        chain_cdl = (ROOT / "tests" / "cases" / "chain2" / f"{CELL}_chain2.cdl").read_text()
        cls.chain_cdl = OUT / "chain2.cdl"
        cls.chain_cdl.write_text(CDL.read_text() + chain_cdl)
        cls.control = patched.tree("control", patch=False)
        cls.control_out = cls.control.build_cell(CELL)
        cls.good = patched.cell_json(cls.control_out, CELL)

    def test_control_copy_passes(self):
        """The unpatched copy: the same bytes as the main build, lvs and template pass, and so do
        LVS and DRC of its straight chain."""
        for ext in ("gds", "lef"):
            self.assertEqual((self.control_out / f"{CELL}.{ext}").read_bytes(),
                             (ROOT / "build" / "cells" / CELL / f"{CELL}.{ext}").read_bytes(),
                             f"the unpatched copy's {ext} differs from the main build's")
        gds, lef = self.control_out / f"{CELL}.gds", self.control_out / f"{CELL}.lef"
        ok, line = gate("lvs", "--gds", gds, "--cdl", CDL, "--top", CELL, "--out", OUT / "control" / "lvs")
        self.assertTrue(ok, line)
        ok, line = gate("template", "--gds", gds, "--top", CELL, "--lef", lef)
        self.assertTrue(ok, line)
        cgds = chain(self.control, self.control_out)
        ok, line = gate("lvs", "--gds", cgds, "--cdl", self.chain_cdl, "--top", f"{CELL}_chain2",
                        "--out", OUT / "control" / "lvs_chain", "--ports", CHAIN_PORTS)
        self.assertTrue(ok, line)
        ok, line = gate("drc", "--gds", cgds, "--top", f"{CELL}_chain2", "--out", OUT / "control" / "drc_chain")
        self.assertTrue(ok, line)

    def test_swapped_inputs_in_chain_caught_by_lvs(self):
        t = patched.tree("chain-swap")
        gds = chain(t, t.build_cell(CELL))
        ok, line = gate("lvs", "--gds", gds, "--cdl", self.chain_cdl, "--top", f"{CELL}_chain2",
                        "--out", t.run / "lvs", "--ports", CHAIN_PORTS)
        self.assertFalse(ok, "a crossed stage passed LVS")
        print(f"\nplanted fault chain-swap (stage 2 inp/inn crossed): caught by lvs: {line}")

    def test_cut_tail_caught_by_lvs(self):
        t = patched.tree("cut-tail")
        out = t.build_cell(CELL)
        self.assertEqual(patched.net_pieces(self.good, "tail"), 1)
        self.assertGreater(patched.net_pieces(patched.cell_json(out, CELL), "tail"), 1, "the tail is not cut")
        ok, line = gate("lvs", "--gds", out / f"{CELL}.gds", "--cdl", CDL, "--top", CELL, "--out", t.run / "lvs")
        self.assertFalse(ok, "a cell with its tail cut passed LVS")
        print(f"\nplanted fault cut-tail: caught by lvs: {line}")

    def test_bias_rail_off_track_caught_by_template(self):
        t = patched.tree("bias-off-track")
        out = t.build_cell(CELL)
        good, bad = patched.pins(self.good), patched.pins(patched.cell_json(out, CELL))
        pitch = round(spec.load()["template"]["y_pitch"] * 1000)
        self.assertEqual([r[1] - g[1] for g, r in zip(good["vbias"], bad["vbias"])], [pitch])
        self.assertEqual({k: v for k, v in bad.items() if k != "vbias"}, {k: v for k, v in good.items() if k != "vbias"})
        ok, line = gate("template", "--gds", out / f"{CELL}.gds", "--top", CELL, "--lef", out / f"{CELL}.lef")
        self.assertFalse(ok, "a bias rail off its track passed the template gate")
        p = run([PY, ROOT / "signoff" / "template.py", "--gds", out / f"{CELL}.gds", "--top", CELL])
        self.assertIn("FAIL template: ", p.stdout)
        self.assertIn("template/bias: ", p.stdout.strip().splitlines()[-1])
        print(f"\nplanted fault bias-off-track: caught by template: {p.stdout.splitlines()[0]}")

    def test_lef_of_class_core_caught_by_template(self):
        lef = ROOT / "build" / "cells" / CELL / f"{CELL}.lef"
        out = OUT / "lef_class" / f"{CELL}.lef"
        p = run([PY, ROOT / "tests" / "damage.py", "--kind", "lefclass", "--lef", lef, "--top", CELL,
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
        """The outputs crossed in the layout (tests/faults/cross-outputs.patch: the outp and outn
        labels and LEF pins exchanged, so the cell inverts). LVS against the hand CDL fails;
        extracted and benched, the single-stage function check fails too (two such cells in series
        would look like a buffer: the check decodes the one cell driven by the ideal source)."""
        t = patched.tree("cross-outputs")
        out = t.build_cell(CELL)
        good, bad = patched.pins(self.good), patched.pins(patched.cell_json(out, CELL))
        self.assertEqual((bad["outp"], bad["outn"]), (good["outn"], good["outp"]))
        self.assertEqual({k: v for k, v in bad.items() if not k.startswith("out")},
                         {k: v for k, v in good.items() if not k.startswith("out")})
        gds = out / f"{CELL}.gds"
        ok, line = gate("lvs", "--gds", gds, "--cdl", CDL, "--top", CELL, "--out", t.run / "lvs")
        self.assertFalse(ok, "a cell with its outputs crossed passed LVS")
        print(f"\nplanted fault cross-outputs: caught by lvs: {line}")
        ok, line = gate("pex", "--gds", gds, "--top", CELL, "--out", t.run / "pex", "--mode", "RC", "--cdl", CDL)
        self.assertTrue(ok, line)
        net = next((t.run / "pex").rglob(f"{CELL}_k25d_pex_netlist.spice"))
        p = run([PY, ROOT / "bench" / "run_bench.py", "--netlist", net, "--format", "spice", "--cell", CELL,
                 "--corner", "typ", "--out", OUT / "cross-outputs_bench", "--function-only"])
        self.assertEqual(p.returncode, 2, p.stdout[-2000:] + p.stderr[-2000:])
        verdict = [ln for ln in p.stdout.splitlines() if ln.startswith("FAIL bench/function")]
        self.assertTrue(verdict, "the bench did not name its function check:\n" + p.stdout[-2000:])
        print(f"planted fault cross-outputs: caught by bench/function: {verdict[0]}")

    def test_liberty_delay_halved_caught_by_views_regen(self):
        lib = ROOT / "views" / f"{CELL}_typ.lib"
        bad = OUT / "halved_typ.lib"
        p = run([PY, ROOT / "tests" / "damage.py", "--kind", "libdelay", "--lib", lib, "--out", bad])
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
            p = run([PY, ROOT / "tests" / "damage.py", "--kind", "libthresh", "--lib", lib, "--out", bad,
                     "--shift", str(shift)])
            self.assertEqual(p.returncode, 0, p.stdout + p.stderr)
            ok, line = gate("views_regen", "--lib", bad, "--regenerated", lib)
            self.assertEqual(ok, not caught, line)
            if caught:
                self.assertIn("threshold_pct", line)
                print(f"\ndamaged copy libthresh ({shift:+g} % of the swing): caught by views_regen: {line}")


if __name__ == "__main__":
    unittest.main()
