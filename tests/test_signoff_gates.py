"""The sign-off gates on good and bad inputs (drc/lvs damage cases: test_signoff_damage.py).

- every gate, and the test tool tests/damage.py, without the kit: prints `nokit`, names itself in a
  FAIL line, exits 1;
- pex: RC and CC netlists for the kit cell and the Pitail cell; a missing cell fails;
- abut: the kit cell and the Pitail cell pass; a cell that is clean alone but has Metal2 too near
  both side edges passes drc and fails abut;
- xor: the kit cell itself fails; the Pitail cell passes;
- lefcheck: a LEF with `MACRO name ;` fails on OpenROAD's parser;
- small readers (CDL ports, LEF pins) on fixed text.
Run: $PYTHON_EXE -m unittest discover -s tests -p 'test_signoff*.py'   (from the repo root)
"""
import pathlib
import sys
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "signoff"))
import gatelib as g  # noqa: E402
import testsupport as ts  # noqa: E402

RUNS = ts.ROOT / "build" / "test_signoff" / "gates"


def setUpModule():
    global DIR, KIT, CELL
    ts.require_kit()
    DIR = ts.fresh(RUNS)
    KIT = ts.kit_subject(DIR / "kit")
    CELL = ts.cell_subject("cml_buf_x1")


class NoKit(unittest.TestCase):
    def test_each_gate_says_nokit_and_fails(self):
        env = ts.kit_env_without()
        x = DIR / "nokit"
        for script, args in (("drc.py", ["--gds", "a.gds", "--top", "T", "--out", x]),
                             ("lvs.py", ["--gds", "a.gds", "--cdl", "a.cdl", "--top", "T", "--out", x]),
                             ("pex.py", ["--gds", "a.gds", "--top", "T", "--out", x]),
                             ("abut.py", ["--gds", "a.gds", "--top", "T", "--out", x / "a.gds", "--top2", "U"]),
                             ("xor_kit.py", ["--gds", "a.gds", "--top", "T"]),
                             ("lef_check.py", ["--lef", "a.lef", "--gds", "a.gds", "--top", "T", "--out", x]),
                             ("damage.py", ["--kind", "spacing", "--gds", "a.gds", "--top", "T", "--out", x / "b.gds"])):
            with self.subTest(script=script):
                run = ts.damage if script == "damage.py" else lambda *a, env: ts.gate(script, *a, env=env)
                rc, text, line = run(*args, env=env)
                self.assertEqual(rc, 1, text)
                self.assertIn("nokit", text.splitlines())
                self.assertTrue(line.startswith("FAIL ") and line.endswith("nokit"), line)


class Pex(unittest.TestCase):
    def _pex(self, s, mode):
        rc, text, line = ts.gate("pex.py", "--gds", s["gds"], "--top", s["top"], "--mode", mode,
                                 "--out", DIR / f"pex_{s['top']}_{mode}")
        self.assertEqual(rc, 0, text)
        self.assertTrue(line.startswith("PASS pex:"), line)
        net = pathlib.Path(line.split(" netlist ", 1)[1].split(" (", 1)[0])
        self.assertTrue(net.is_file(), net)
        self.assertIn(str(net), text.splitlines())
        return net

    def test_kit_cell_rc_and_cc(self):
        self._pex(KIT, "RC")
        self._pex(KIT, "CC")

    def test_pitail_cell_rc(self):
        net = self._pex(CELL, "RC")
        self.assertRegex(net.read_text(), r"(?im)^\.subckt\s+cml_buf_x1\b")

    def test_missing_cell_fails(self):
        rc, text, line = ts.gate("pex.py", "--gds", KIT["gds"], "--top", "no_such_cell", "--out", DIR / "pex_none")
        self.assertEqual(rc, 1, text)
        self.assertTrue(line.startswith("FAIL pex:"), line)


class Abut(unittest.TestCase):
    def _abut(self, s, tag):
        return ts.gate("abut.py", "--gds", s["gds"], "--top", s["top"], "--out", DIR / f"abut_{tag}.gds",
                       "--top2", f"{s['top']}_abut", "--drc-out", DIR / f"abut_{tag}_drc")

    def test_kit_cell_abuts(self):
        rc, text, line = self._abut(KIT, "kit")
        self.assertEqual(rc, 0, text)
        self.assertTrue(line.startswith("PASS abut:"), line)
        self.assertIn("9 copies", line)

    def test_pitail_cell_abuts(self):
        rc, text, line = self._abut(CELL, "cell")
        self.assertEqual(rc, 0, text)
        self.assertTrue(line.startswith("PASS abut:"), line)

    def test_edge_metal_clean_alone_fails_abutted(self):
        import klayout.db as db
        ly, cell = g.read_layout(KIT["gds"], KIT["top"])
        box = g.outline(ly, cell)
        li = ly.layer(*g.layer("Metal2"))
        # Metal2 (none in the kit cell) 0.05 um inside both side edges: 0.10 um apart once abutted
        for x0 in (box.left + 0.05, box.right - 0.25):
            cell.shapes(li).insert(db.DBox(x0, 1.0, x0 + 0.2, 2.0))
        gds = DIR / "edge_m2.gds"
        ly.write(str(gds))
        rc, text, line = ts.gate("drc.py", "--gds", gds, "--top", KIT["top"], "--out", DIR / "edge_m2_drc")
        self.assertEqual(rc, 0, f"clean alone expected:\n{text}")
        rc, text, line = ts.gate("abut.py", "--gds", gds, "--top", KIT["top"], "--out", DIR / "edge_m2_abut.gds",
                                 "--top2", "edge_abut", "--drc-out", DIR / "edge_m2_abut_drc")
        self.assertEqual(rc, 1, text)
        self.assertTrue(line.startswith("FAIL abut:"), line)
        self.assertIn("M2.b", line)

    def test_two_cells_side_by_side_fail_where_each_abuts_itself(self):
        """abut with several cells: Metal2 0.05 um inside the right edge of one drive and inside
        the left edge of another: each abuts itself (the Metal2 meets the other, empty, edge),
        side by side they are 0.10 um apart: the mixed array fails M2.b."""
        import klayout.db as db
        subjects = []
        for name, side in (("cml_buf_x1", "right"), ("cml_buf_x2", "left")):
            s = ts.cell_subject(name)
            ly, cell = g.read_layout(s["gds"], s["top"])
            box = g.outline(ly, cell)
            x0 = box.right - 0.25 if side == "right" else box.left + 0.05
            cell.shapes(ly.layer(*g.layer("Metal2"))).insert(db.DBox(x0, 1.0, x0 + 0.2, 2.0))
            gds = DIR / f"mix_{name}.gds"
            ly.write(str(gds))
            subjects.append((gds, s["top"]))
        rc, text, line = ts.gate("abut.py", "--gds", *[s[0] for s in subjects], "--top", *[s[1] for s in subjects],
                                 "--out", DIR / "mix_abut.gds", "--top2", "mix_abut", "--drc-out", DIR / "mix_abut_drc")
        self.assertEqual(rc, 1, text)
        self.assertTrue(line.startswith("FAIL abut:"), line)
        self.assertIn("M2.b", line)


class Xor(unittest.TestCase):
    def test_kit_cell_is_caught(self):
        rc, text, line = ts.gate("xor_kit.py", "--gds", KIT["gds"], "--top", KIT["top"])
        self.assertEqual(rc, 1, text)
        self.assertTrue(line.startswith("FAIL xor:"), line)
        self.assertIn("sg13g2_buf_4 equals", line)

    def test_renamed_mirrored_kit_cell_is_caught(self):
        import klayout.db as db
        ly, cell = g.read_layout(KIT["gds"], KIT["top"])
        cell.name = "not_a_kit_cell"
        cell.transform(db.Trans(db.Trans.M90, db.Vector(5000, 1000)))
        gds = DIR / "renamed.gds"
        ly.write(str(gds))
        rc, text, line = ts.gate("xor_kit.py", "--gds", gds, "--top", "not_a_kit_cell")
        self.assertEqual(rc, 1, text)
        self.assertIn("sg13g2_buf_4 equals not_a_kit_cell", line)

    def test_pitail_cell_is_not_a_kit_cell(self):
        rc, text, line = ts.gate("xor_kit.py", "--gds", CELL["gds"], "--top", CELL["top"])
        self.assertEqual(rc, 0, text)
        self.assertTrue(line.startswith("PASS xor:"), line)
        self.assertIn("nearest kit cell", line)


class LefCheck(unittest.TestCase):
    def test_macro_semicolon_fails_on_openroad(self):
        text = KIT["lef"].read_text().replace(f"MACRO {KIT['top']}\n", f"MACRO {KIT['top']} ;\n")
        bad = DIR / "semicolon.lef"
        bad.write_text(text)
        rc, out, line = ts.gate("lef_check.py", "--lef", bad, "--gds", KIT["gds"], "--top", KIT["top"],
                                "--out", DIR / "lef_semicolon")
        self.assertEqual(rc, 1, out)
        self.assertTrue(line.startswith("FAIL lefcheck:"), line)
        self.assertIn("LEFPARS", out)
        self.assertIn(f"macro {KIT['top']} missing after read", out)

    def test_pitail_lef_passes(self):
        rc, out, line = ts.gate("lef_check.py", "--lef", CELL["lef"], "--gds", CELL["gds"], "--top", CELL["top"],
                                "--out", DIR / "lef_cell")
        self.assertEqual(rc, 0, out)
        self.assertTrue(line.startswith("PASS lefcheck:"), line)


class Readers(unittest.TestCase):
    def test_cdl_ports_with_continuation(self):
        p = DIR / "ports.cdl"
        p.write_text("* x\n.SUBCKT other a b\n.ENDS\n.subckt Cell inp inn\n+ outp VDD PARAM: w=1\nM1 a b c d n\n.ends\n")
        self.assertEqual(g.parse_cdl_ports(p, "cell"), ["inp", "inn", "outp", "VDD"])
        with self.assertRaises(g.GateFail):
            g.parse_cdl_ports(p, "missing")

    def test_lef_pins(self):
        import lef_check
        macros = lef_check.parse_lef(KIT["lef"])
        self.assertEqual(list(macros), [KIT["top"]])
        m = macros[KIT["top"]]
        self.assertEqual(m["size"], (3.84, 3.78))
        self.assertEqual(sorted(m["pins"]), ["A", "VDD", "VSS", "X"])
        self.assertIn(("Metal1", "RECT", [2.7, 1.475, 3.15, 1.885]), m["pins"]["A"])


if __name__ == "__main__":
    unittest.main()
