"""The template gate, just past each of its limits: one manufacturing-grid step (5 nm) off the
spec fails, the built cell itself passes. Works on copies of the built cell (run `make` first)."""
import pathlib
import re
import shutil
import subprocess
import sys
import unittest

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "spec"))
sys.path.insert(0, str(ROOT / "signoff"))
import pitail_spec as spec  # noqa: E402
import template  # noqa: E402

CELL = "cml_buf_x1"
OUT = ROOT / "build" / "tests" / "template"
STEP = 5  # nm, the kit's manufacturing grid


def nm(x):
    return int(round(x * 1000))


class TemplateLimits(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        spec.require_kit()
        cls.gds = ROOT / "build" / "cells" / CELL / f"{CELL}.gds"
        cls.lef = ROOT / "build" / "cells" / CELL / f"{CELL}.lef"
        if not cls.gds.exists():
            raise AssertionError(f"{cls.gds} missing: run `make` first")
        OUT.mkdir(parents=True, exist_ok=True)
        cls.tp = spec.load()["template"]

    def copy(self, name, edit):
        ly = db.Layout()
        ly.read(str(self.gds))
        top = ly.cell(CELL)
        edit(ly, top)
        out = OUT / f"{name}.gds"
        ly.write(str(out))
        return str(out)

    def fails(self, gds, lef=None):
        return template.check(gds, CELL, lef or str(self.lef))

    def test_built_cell_passes(self):
        self.assertEqual(self.fails(str(self.gds)), {})

    def move_top(self, layer, select, dx, dy):
        def edit(ly, top):
            li = ly.find_layer(*layer)
            for s in list(top.shapes(li).each()):
                if select(s):
                    s.transform(db.Trans(dx, dy))
        return edit

    def test_bias_rail_one_step_off(self):
        by = nm(self.tp["y_offset"]) + self.tp["bias"]["track"] * nm(self.tp["y_pitch"])
        on_rail = lambda s: (s.is_text() and s.text.string == "vbias") or (  # noqa: E731
            not s.is_text() and s.bbox().center().y == by and s.bbox().left == 0)
        def edit(ly, top):
            for lay in ((30, 0), (30, 2), (30, 25)):
                self.move_top(lay, on_rail, 0, STEP)(ly, top)
        f = self.fails(self.copy("bias_step", edit))
        self.assertIn("bias", f)

    def test_pin_stripe_one_step_off(self):
        axis_x = None
        def edit(ly, top):
            bnd = [s.bbox() for s in top.shapes(ly.find_layer(189, 4)).each()][0]
            x = bnd.width() // 2 + self.tp["pins"]["inp"] * nm(self.tp["x_pitch"])
            sel = lambda s: (s.is_text() and s.text.string == "inp") or (not s.is_text() and s.bbox().center().x == x and s.bbox().height() > 2000)  # noqa: E731
            for lay in ((10, 0), (10, 2), (10, 25)):
                self.move_top(lay, sel, STEP, 0)(ly, top)
        f = self.fails(self.copy("pin_step", edit))
        self.assertIn("pins", f)
        del axis_x

    def test_rail_one_step_narrow(self):
        def edit(ly, top):
            for lay in ((8, 0), (8, 2)):
                li = ly.find_layer(*lay)
                for s in list(top.shapes(li).each()):
                    b = s.bbox()
                    if b.bottom == -nm(self.tp["rails"]["width"]) // 2 and b.left == 0:
                        s.box = db.Box(b.left, b.bottom + STEP, b.right, b.top)
        f = self.fails(self.copy("rail_narrow", edit))
        self.assertIn("rails", f)

    def test_psd_one_step_inside_margin(self):
        m = nm(self.tp["implants"]["psd_edge_margin"])
        def add(at):
            def edit(ly, top):
                top.shapes(ly.layer(14, 0)).insert(db.Box(at, 3000, at + 500, 3400))
            return edit
        self.assertNotIn("psd", self.fails(self.copy("psd_at_margin", add(m))))
        f = self.fails(self.copy("psd_past_margin", add(m - STEP)))
        self.assertIn("psd", f)

    def test_shape_one_step_inside_cell_margin(self):
        m = nm(self.tp["cell_margin"])
        def add(at):
            def edit(ly, top):
                top.shapes(ly.layer(10, 0)).insert(db.Box(at, 3000, at + 200, 4000))
            return edit
        self.assertNotIn("margin", self.fails(self.copy("m2_at_margin", add(m))))
        self.assertIn("margin", self.fails(self.copy("m2_past_margin", add(m - STEP))))

    def test_width_even_sites(self):
        def edit(ly, top):
            li = ly.find_layer(189, 4)
            for s in list(top.shapes(li).each()):
                b = s.bbox()
                s.box = db.Box(b.left, b.bottom, b.right + nm(self.tp["site"]), b.top)
        f = self.fails(self.copy("width_even", edit))
        self.assertIn("outline", f)

    def test_nwell_drawn(self):
        def edit(ly, top):
            top.shapes(ly.layer(31, 0)).insert(db.Box(3000, 3000, 4000, 4000))
        self.assertIn("nwell", self.fails(self.copy("nwell", edit)))

    def test_tap_missing(self):
        def edit(ly, top):
            for inst in list(top.each_inst()):
                if ly.cell(inst.cell_index).name.startswith("ptap1"):
                    inst.delete()
                    break
        self.assertIn("tap", self.fails(self.copy("no_tap", edit)))

    def test_lef_pin_one_step_off(self):
        text = self.lef.read_text()
        lines = text.splitlines()
        i = next(k for k, ln in enumerate(lines) if ln.strip() == "PIN outp")
        j = next(k for k in range(i, len(lines)) if lines[k].strip().startswith("RECT"))
        x0, y0, x1, y1 = (float(v) for v in lines[j].strip().rstrip(";").split()[1:5])
        lines[j] = re.sub(r"RECT .*", f"RECT {x0 + 0.005:g} {y0:g} {x1 + 0.005:g} {y1:g} ;", lines[j])
        bad = OUT / "pin_step.lef"
        bad.write_text("\n".join(lines) + "\n")
        self.assertIn("lef", self.fails(str(self.gds), str(bad)))
        same = OUT / "same.lef"
        shutil.copy(self.lef, same)
        self.assertEqual(self.fails(str(self.gds), str(same)), {})

    def test_gate_exit_code(self):
        bad = self.copy("nwell_cli", lambda ly, top: top.shapes(ly.layer(31, 0)).insert(db.Box(3000, 3000, 4000, 4000)))
        p = subprocess.run([spec.python_exe(), str(ROOT / "signoff" / "template.py"), "--gds", bad, "--top", CELL],
                           capture_output=True, text=True)
        self.assertEqual(p.returncode, 1)
        self.assertIn("FAIL template/nwell", p.stdout)


if __name__ == "__main__":
    unittest.main()
