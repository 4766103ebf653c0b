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

    def test_pin_stripe_half_pitch_off(self):
        """A pin stripe one half-pitch (0.24 um) off its track, in the GDS and the LEF alike."""
        half = nm(self.tp["x_pitch"]) // 2
        def edit(ly, top):
            bnd = [s.bbox() for s in top.shapes(ly.find_layer(189, 4)).each()][0]
            x = bnd.width() // 2 + self.tp["pins"]["inp"] * nm(self.tp["x_pitch"])
            sel = lambda s: (s.is_text() and s.text.string == "inp") or (not s.is_text() and s.bbox().center().x == x and s.bbox().height() > 2000)  # noqa: E731
            for lay in ((10, 0), (10, 2), (10, 25)):
                self.move_top(lay, sel, half, 0)(ly, top)
        lines = self.lef.read_text().splitlines()
        i = next(k for k, ln in enumerate(lines) if ln.strip() == "PIN inp")
        j = next(k for k in range(i, len(lines)) if lines[k].strip().startswith("RECT"))
        x0, y0, x1, y1 = (float(v) for v in lines[j].strip().rstrip(";").split()[1:5])
        lines[j] = re.sub(r"RECT .*", f"RECT {x0 + half / 1000:g} {y0:g} {x1 + half / 1000:g} {y1:g} ;", lines[j])
        lef = OUT / "pin_half.lef"
        lef.write_text("\n".join(lines) + "\n")
        f = self.fails(self.copy("pin_half", edit), str(lef))
        self.assertIn("pins", f)
        self.assertIn("tech LEF Metal2 track", f["pins"])

    def side_margin(self, key):
        return template.side_margins(self.tp, spec.rules())[key]

    def test_activ_one_step_inside_side_margin(self):
        m = self.side_margin("Activ")
        self.assertGreaterEqual(m, nm(self.tp["kit_reach"]["side"]["NWell"]) + nm(spec.rules()["NW_d"]))
        def add(at):
            def edit(ly, top):
                top.shapes(ly.layer(1, 0)).insert(db.Box(at, 5000, at + 500, 5400))
            return edit
        self.assertNotIn("side", self.fails(self.copy("act_at_margin", add(m))))
        self.assertIn("side", self.fails(self.copy("act_past_margin", add(m - STEP))))
        def add_right(at):
            def edit(ly, top):
                w = [s.bbox() for s in top.shapes(ly.find_layer(189, 4)).each()][0].width()
                top.shapes(ly.layer(1, 0)).insert(db.Box(w - at - 500, 5000, w - at, 5400))
            return edit
        self.assertNotIn("side", self.fails(self.copy("act_at_margin_r", add_right(m))))
        self.assertIn("side", self.fails(self.copy("act_past_margin_r", add_right(m - STEP))))

    def test_psd_one_step_inside_side_margin(self):
        m = self.side_margin("pSD")
        def add(at, right=False):
            def edit(ly, top):
                W = [s.bbox() for s in top.shapes(ly.find_layer(189, 4)).each()][0].width()
                x0 = W - at - 500 if right else at
                top.shapes(ly.layer(14, 0)).insert(db.Box(x0, 3000, x0 + 500, 3400))
            return edit
        self.assertNotIn("side", self.fails(self.copy("psd_at_margin", add(m))))
        self.assertIn("side", self.fails(self.copy("psd_past_margin", add(m - STEP))))
        self.assertIn("side", self.fails(self.copy("psd_past_margin_r", add(m - STEP, True))))

    def test_shape_one_step_inside_cell_margin(self):
        m = nm(self.tp["cell_margin"])
        def add(at):
            def edit(ly, top):
                top.shapes(ly.layer(10, 0)).insert(db.Box(at, 3000, at + 200, 4000))
            return edit
        self.assertNotIn("side", self.fails(self.copy("m2_at_margin", add(m))))
        self.assertIn("side", self.fails(self.copy("m2_past_margin", add(m - STEP))))

    def test_contact_one_step_near_the_vss_line(self):
        m = template.line_margins(self.tp, spec.rules())["Cont"]
        def add(y):
            def edit(ly, top):
                top.shapes(ly.layer(6, 0)).insert(db.Box(3000, y, 3160, y + 160))
            return edit
        self.assertNotIn("line", self.fails(self.copy("cnt_at_line", add(m))))
        self.assertIn("line", self.fails(self.copy("cnt_past_line", add(m - STEP))))
        H = nm(self.tp["height"])
        self.assertIn("line", self.fails(self.copy("cnt_past_top_line", add(H - m - 160 + STEP))))

    def test_tie_contact_missing(self):
        def edit(ly, top):
            li = ly.find_layer(6, 0)
            for s in list(top.shapes(li).each()):
                if s.bbox().center().y == 0:
                    s.delete()
                    break
        self.assertIn("ties", self.fails(self.copy("no_tie_cnt", edit)))

    def test_old_rails_fail(self):
        """VDD on the top edge (template v1): the label on the top rail says VDD."""
        H = nm(self.tp["height"])
        def edit(ly, top):
            li = ly.find_layer(8, 25)
            for s in list(top.shapes(li).each()):
                if s.is_text() and s.text.string == "VSS" and s.text.trans.disp.y == H:
                    s.text = db.Text("VDD", s.text.trans)
        self.assertIn("rails", self.fails(self.copy("old_rails", edit)))

    def test_lef_without_obs(self):
        text = self.lef.read_text()
        i = text.index("    OBS")
        j = text.index("    END\n", i) + len("    END\n")
        bad = OUT / "no_obs.lef"
        bad.write_text(text[:i] + text[j:])
        f = self.fails(str(self.gds), str(bad))
        self.assertIn("lef", f)
        self.assertIn("OBS", f["lef"])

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
        last = p.stdout.strip().splitlines()[-1]
        self.assertTrue(last.startswith("FAIL template: "), last)
        self.assertIn("template/nwell: ", last)


if __name__ == "__main__":
    unittest.main()


class TemplateWiderDrive(unittest.TestCase):
    """cml_buf_x2: its pair reaches past the spec's pin tracks, so the engine moves all four
    stripes outward by one common count of tracks. That passes; one stripe moved a track back
    inward (the others left where they are) fails `pins`."""
    WIDE = "cml_buf_x2"

    @classmethod
    def setUpClass(cls):
        spec.require_kit()
        cls.gds = ROOT / "build" / "cells" / cls.WIDE / f"{cls.WIDE}.gds"
        cls.lef = ROOT / "build" / "cells" / cls.WIDE / f"{cls.WIDE}.lef"
        if not cls.gds.exists():
            raise AssertionError(f"{cls.gds} missing: run `make` first")
        OUT.mkdir(parents=True, exist_ok=True)
        cls.tp = spec.load()["template"]

    def stripe_x(self, ly, top, net):
        texts = [s for s in top.shapes(ly.find_layer(10, 25)).each() if s.is_text() and s.text.string == net]
        return texts[0].text.x

    def test_shifted_pins_pass_and_one_moved_back_fails(self):
        self.assertEqual(template.check(str(self.gds), self.WIDE, str(self.lef)), {})
        ly = db.Layout()
        ly.read(str(self.gds))
        top = ly.cell(self.WIDE)
        bnd = [s.bbox() for s in top.shapes(ly.find_layer(189, 4)).each()][0]
        x = self.stripe_x(ly, top, "outp")
        shift = (x - bnd.width() // 2) // nm(self.tp["x_pitch"]) - self.tp["pins"]["outp"]
        self.assertGreater(shift, 0, "cml_buf_x2's stripes are where the spec's tracks are: no shifted case")
        sel = lambda s: (s.is_text() and s.text.string == "outp") or (  # noqa: E731
            not s.is_text() and s.bbox().center().x == x and s.bbox().height() > 2000)
        for lay in ((10, 0), (10, 2), (10, 25)):
            li = ly.find_layer(*lay)
            for s in list(top.shapes(li).each()):
                if sel(s):
                    s.transform(db.Trans(-nm(self.tp["x_pitch"]), 0))
        out = OUT / "wide_pin_back.gds"
        ly.write(str(out))
        self.assertIn("pins", template.check(str(out), self.WIDE, str(self.lef)))
