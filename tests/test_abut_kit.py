"""abutkit: our cell between the kit's own standard cells (signoff/abut_kit.py); the kit's reach.

- control: a two-row stand-in made at run time from kit cells (row 0 R0, row 1 MX: VSS, VDD, VSS
  like a template-v2 cell) passes: the assembly itself is DRC clean and its CDL and labels match
  the kit LVS net by net, independent of our cell;
- the built Pitail cell (build/cells/cml_buf_x1, template v2) passes: DRC 0 errors, LVS match,
  the kit cell that reaches furthest past its sides abutting each edge in both rows (`make`'s own
  run of the gate, read from build/signoff/cml_buf_x1/abutkit.txt, not run again);
- the same cell one 5 nm grid step off the site grid (into its right kit neighbour) fails;
- the planted fault old-rails (VDD on the top edge, as in template v1: tests/faults/old-rails.patch
  applied to a copy of the source by tests/patched.py, the engine compiled and the cell built
  there) fails: VDD shorted to VSS by the kit rails beside it;
- a one-row cell (the kit's sg13g2_buf_4) is refused before any DRC;
- spec template.kit_reach equals what signoff/kit_reach.py measures on the kit's GDS;
- without the kit: abut_kit.py and kit_reach.py print `nokit` and fail.
The other four gate runs (about 40 s each: kit DRC of a 59 x 15 um assembly, then LVS) go two
at a time (two cores).
Run: $PYTHON_EXE -m unittest tests/test_abut_kit.py   (from the repo root)
"""
import concurrent.futures
import pathlib
import re
import subprocess
import sys
import unittest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "signoff"))
import gatelib as g  # noqa: E402
import testsupport as ts  # noqa: E402
sys.path.insert(0, str(ts.ROOT / "tests"))
import patched  # noqa: E402

RUNS = ts.ROOT / "build" / "test_abutkit"
CELL = "cml_buf_x1"
STANDIN = "pitail_standin"
# stand-in rows, left to right (16 sites each, like the v2 cell): kit cell names without sg13g2_
STANDIN_ROWS = {0: ["inv_1", "fill_1", "nand2_1", "decap_4", "fill_4"],
                1: ["fill_2", "decap_8", "inv_1", "fill_4"]}
RESULTS = {}


def make_standin(where):
    """A two-row cell of kit cells (row 1 mirrored: VSS at y = 0 and 7.56, VDD at 3.78), its signal
    pins labelled at the top level, and a CDL of its own subckt (the kit subckts come from the gate)."""
    import klayout.db as db
    where = pathlib.Path(where)
    where.mkdir(parents=True, exist_ok=True)
    ref = g.kit() / "libs.ref" / "sg13g2_stdcell"
    kit = db.Layout()
    kit.read(str(ref / "gds" / "sg13g2_stdcell.gds"))
    sp = g.spec.load()["template"]
    site, row = round(sp["site"] / kit.dbu), round(sp["row"] / kit.dbu)
    ly = db.Layout()
    ly.dbu = kit.dbu
    top = ly.create_cell(STANDIN)
    lab = ly.layer(*g.layer("Metal1", "text"))
    pr = kit.find_layer(*g.layer("prBoundary", "boundary"))
    cells, ports, insts = {}, [], []
    width = None
    for r, seq in STANDIN_ROWS.items():
        x = 0
        for i, c in enumerate(seq):
            name = "sg13g2_" + c
            if name not in cells:
                cells[name] = ly.create_cell(name)
                cells[name].copy_tree(kit.cell(name))
            t = db.Trans(db.Trans.M0, db.Vector(x, 2 * row)) if r == 1 else db.Trans(db.Vector(x, 0))
            top.insert(db.CellInstArray(cells[name].cell_index(), t))
            pins = {}
            for s in kit.cell(name).shapes(kit.find_layer(*g.layer("Metal1", "text"))).each():
                p = s.text.string
                if p in ("VDD", "VSS"):
                    pins[p] = p
                    continue
                pins[p] = f"r{r}i{i}{p}".lower()
                ports.append(pins[p])
                top.shapes(lab).insert(db.Text(pins[p], t * db.Trans(db.Vector(s.text.x, s.text.y))))
            insts.append((name, pins))
            x += kit.cell(name).bbox_per_layer(pr).width()
        width = x if width is None else width
        assert x == width, (r, x, width)
    top.shapes(ly.layer(*g.layer("prBoundary", "boundary"))).insert(db.Box(0, 0, width, 2 * row))
    for net, y in (("VSS", 0), ("VDD", row), ("VSS", 2 * row)):
        top.shapes(lab).insert(db.Text(net, db.Trans(db.Vector(width // 2, y))))
    gds = where / f"{STANDIN}.gds"
    ly.write(str(gds))
    lines = [f"* {STANDIN}: kit cells in two rows (test stand-in, made by tests/test_abut_kit.py)",
             f".SUBCKT {STANDIN} " + " ".join(ports + ["VDD", "VSS"])]
    for k, (name, pins) in enumerate(insts):
        lines.append(f"X{k} " + " ".join(pins[p] for p in g.parse_cdl_ports(ref / "cdl" / "sg13g2_stdcell.cdl", name))
                     + f" {name}")
    lines.append(f".ENDS {STANDIN}")
    cdl = where / f"{STANDIN}.cdl"
    cdl.write_text("\n".join(lines) + "\n")
    return {"gds": gds, "cdl": cdl, "top": STANDIN}


def build_old_rails():
    """The Pitail cell built in a copy of the source with tests/faults/old-rails.patch applied
    (VDD on the top edge), checked to be what the patch says: a VDD pin on the top edge, no tie
    contact there."""
    t = patched.tree("old-rails")
    out = t.build_cell(CELL)
    cell = patched.cell_json(out, CELL)
    top = cell["height"]
    if not any(p["name"] == "VDD" and p["rect"]["y0"] < top < p["rect"]["y1"] for p in cell["pins"]):
        raise AssertionError("old-rails.patch: no VDD pin on the top edge")
    if any(s["layer"] == "Cont.drawing" and s["rect"]["y0"] < top < s["rect"]["y1"] for s in cell["shapes"]):
        raise AssertionError("old-rails.patch: tie contacts left on the top edge")
    return out / f"{CELL}.gds"


def abutkit(gds, top, cdl, tag, *extra):
    return ts.gate("abut_kit.py", "--gds", gds, "--top", top, "--cdl", cdl, "--out", RUNS / tag, *extra)


def made_run(cell):
    """(rc, text, closing line) of `make`'s own abutkit run of the built cell (its output,
    build/signoff/<cell>/abutkit.txt, written beside build/signoff/<cell>/gates.ok): the same
    gate on the same cell is not run again."""
    txt = ts.ROOT / "build" / "signoff" / cell / "abutkit.txt"
    stamp = ts.ROOT / "build" / "signoff" / cell / "gates.ok"
    gds = ts.ROOT / "build" / "cells" / cell / f"{cell}.gds"
    if not (txt.is_file() and stamp.is_file()) or stamp.stat().st_mtime < gds.stat().st_mtime:
        raise AssertionError(f"{txt} missing or older than {gds}: run `make` first")
    text = txt.read_text()
    lines = [ln for ln in text.splitlines() if re.match(r"(PASS|FAIL) abutkit\b", ln)]
    if not lines:
        raise AssertionError(f"{txt} holds no closing line of the gate")
    return (0 if lines[-1].startswith("PASS") else 1), text, lines[-1]


def setUpModule():
    ts.require_kit()
    ts.fresh(RUNS)
    cell = ts.cell_subject(CELL)
    standin = make_standin(RUNS / "standin_cell")
    old = build_old_rails()
    RESULTS["cell"] = made_run(CELL)
    jobs = {
        "standin": (standin["gds"], STANDIN, standin["cdl"], "standin_run"),
        "shift": (cell["gds"], CELL, cell["cdl"], "cell_shift5nm", "--shift", "0.005"),
        "shift_left": (cell["gds"], CELL, cell["cdl"], "cell_shift-5nm", "--shift", "-0.005"),
        "old_rails": (old, CELL, cell["cdl"], "old_rails"),
    }
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as ex:   # two cores at most
        futs = {k: ex.submit(abutkit, *v) for k, v in jobs.items()}
        for k, f in futs.items():
            RESULTS[k] = f.result()


class AbutKit(unittest.TestCase):
    def _passes(self, key):
        rc, text, line = RESULTS[key]
        self.assertEqual(rc, 0, text[-4000:])
        self.assertTrue(line.startswith("PASS abutkit:"), line)
        self.assertIn("DRC 0 errors", line)
        self.assertIn("LVS netlists match", line)
        for edge in ("L", "R"):
            for r in (0, 1):
                ln = [s for s in text.splitlines() if s.strip().startswith(f"edge {edge} ") and f"row {r}:" in s]
                self.assertEqual(len(ln), 1, text[-3000:])
                self.assertIn("sg13g2_slgcp_1", ln[0])
        return text, line

    def test_control_kit_standin_passes(self):
        self._passes("standin")

    def test_pitail_cell_passes(self):
        text, line = self._passes("cell")
        self.assertIn(f"{CELL} (R0 and MY)", line)
        self.assertIn("all on the 0.48 um site grid", text)

    def test_one_grid_step_off_the_sites_fails(self):
        rc, text, line = RESULTS["shift"]
        self.assertEqual(rc, 1, text[-3000:])
        self.assertTrue(line.startswith("FAIL abutkit:"), line)
        self.assertRegex(line, r"DRC [1-9]\d* errors")
        self.assertIn("shifted 0.005 um off the site grid", line)

    def test_one_grid_step_the_other_way_fails(self):
        rc, text, line = RESULTS["shift_left"]
        self.assertEqual(rc, 1, text[-3000:])
        self.assertTrue(line.startswith("FAIL abutkit:"), line)
        self.assertRegex(line, r"DRC [1-9]\d* errors")

    def test_old_rails_short_vdd_to_vss_beside_kit_cells(self):
        rc, text, line = RESULTS["old_rails"]
        self.assertEqual(rc, 1, text[-3000:])
        self.assertTrue(line.startswith("FAIL abutkit:"), line)
        self.assertIn("supply short", line)
        self.assertIn(f"of {CELL} on top net 'VDD,VSS'", line)

    def test_one_row_cell_is_refused(self):
        s = ts.kit_subject(RUNS / "kit")
        rc, text, line = abutkit(s["gds"], s["top"], s["cdl"], "one_row")
        self.assertEqual(rc, 1, text)
        self.assertTrue(line.startswith("FAIL abutkit:"), line)
        self.assertIn("not 2 kit rows", line)


class KitReach(unittest.TestCase):
    def test_spec_figures_equal_the_measurement(self):
        import kit_reach
        res = kit_reach.measure()
        self.assertGreater(res["cells"], 50)
        stated = g.spec.load()["template"].get("kit_reach")
        self.assertIsNotNone(stated, "spec template.kit_reach is missing")
        self.assertEqual(kit_reach.compare(stated, res), [])

    def test_a_figure_off_by_one_grid_step_is_caught(self):
        import kit_reach
        res = kit_reach.measure()
        stated = {k: dict(v) for k, v in g.spec.load()["template"]["kit_reach"].items()}
        stated["side"]["NWell"] = round(stated["side"]["NWell"] - g.spec.load()["kit"]["grid"], 6)
        probs = kit_reach.compare(stated, res)
        self.assertEqual(len(probs), 1, probs)
        self.assertIn("side NWell", probs[0])

    def test_script_prints_json(self):
        import json
        p = subprocess.run([ts.python(), str(ts.SIGNOFF / "kit_reach.py")], cwd=ts.ROOT, capture_output=True,
                           text=True, stdin=subprocess.DEVNULL)
        self.assertEqual(p.returncode, 0, p.stderr)
        d = json.loads(p.stdout)
        self.assertEqual(d["spec_figures"]["side"]["NWell"], 0.3)


class NoKit(unittest.TestCase):
    def test_gate_and_reach_say_nokit_and_fail(self):
        env = ts.kit_env_without()
        rc, text, line = ts.gate("abut_kit.py", "--gds", "a.gds", "--top", "T", "--cdl", "a.cdl",
                                 "--out", RUNS / "nokit", env=env)
        self.assertEqual(rc, 1, text)
        self.assertIn("nokit", text.splitlines())
        self.assertEqual(line, "FAIL abutkit: nokit")
        p = subprocess.run([ts.python(), str(ts.SIGNOFF / "kit_reach.py")], cwd=ts.ROOT, env=env,
                           capture_output=True, text=True, stdin=subprocess.DEVNULL)
        self.assertEqual(p.returncode, 1)
        self.assertIn("nokit", p.stdout.splitlines())


if __name__ == "__main__":
    unittest.main()
