"""A new cell from its folder, the way a user adds one: `make new CELL=<name>` in a copy of this
tree, on a stand-in folder, to the end.

The copy (build/test_new_cell/tree): every tracked file and make's outputs of the library's cells
(build/spec, cells, signoff, pex, bench, views, reports, prims; the engine binary), their times
kept, so that make takes what it made for the other cells as it stands and does the new cell's
work only; the klayout-pex install is the main tree's (a link).
The stand-in, cells/cml_standin/: cml_buf_x1's folder with its pair drawn in 4 fingers of 1 um
instead of 2 of 2 um (recipe, hand CDL, model, datasheet renamed; x1's stated figures as a
newcomer's first guess: the wider cell misses x1's area limit, a row of the unmet list), so its
layout, extraction and benches are its own.

- test_1_missing_view_said_with_its_command: before the path, asking make for the cell's gates
  stops at its LEF view with `FAIL views: views/cml_standin.lef is missing` and the command that
  writes it.
- test_2_path_to_the_end: `make new CELL=cml_standin` exits 0, and then: its LEF view is the
  build's, its Liberty views (typ, slow) and Verilog view are written; its gates and view checks
  stamped; its datasheet rows at every corner in reports/datasheet.tsv; the README's table of
  cells shows it; the block gate passed with it in the design as a stage of the chain (its
  timing compared at its pins); the unmet list counts it among the built cells; the comparison
  with the kit's buffers stands (the stand-in is no cml_buf_ cell). The minutes it took are
  printed and written to build/test_new_cell/minutes.txt.
- ReportsHoldEveryCell: `make reports` with CELLS one cell short stops (reports-all-cells); every
  cell, in any order, passes.
Run after `make` (make test): $PYTHON_EXE -m unittest tests/test_new_cell.py
"""
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "spec"))
import pitail_spec as spec  # noqa: E402

RUN = ROOT / "build" / "test_new_cell"
TREE = RUN / "tree"
NEW = "cml_standin"
BASE = "cml_buf_x1"
PAIR_NG = ("2", "4")              # the stand-in's one change: its pair's finger count (recipe, CDL)
# make's outputs the copy takes: what the library's cells left in build/
BUILD_PARTS = ("spec", "cells", "signoff", "pex", "bench", "views", "reports", "prims")


def copy_tree():
    """TREE: the tracked files and make's outputs, times kept; the kpex install linked."""
    if TREE.exists():
        shutil.rmtree(TREE)
    files = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, capture_output=True, text=True, check=True)
    for rel in filter(None, files.stdout.split("\0")):
        src = ROOT / rel
        if src.is_file():
            (TREE / rel).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(src, TREE / rel)
    for part in BUILD_PARTS:
        if (ROOT / "build" / part).is_dir():
            shutil.copytree(ROOT / "build" / part, TREE / "build" / part, symlinks=True)
    eng = spec.engine_binary()
    (TREE / "engine" / "target" / "release").mkdir(parents=True, exist_ok=True)
    shutil.copy2(eng, TREE / "engine" / "target" / "release" / eng.name)
    (TREE / "build" / "venv-kpex").symlink_to(ROOT / "build" / "venv-kpex")


def stand_in():
    """cells/cml_standin/: x1's four files renamed, the pair's finger count changed."""
    src, dst = TREE / "cells" / BASE, TREE / "cells" / NEW
    dst.mkdir()
    recipe = (src / "recipe.toml").read_text().replace(BASE, NEW)
    pair = re.compile(r'(\[inst\.pair\][^\[]*?ng = ")' + re.escape(PAIR_NG[0]) + '"')
    recipe, n = pair.subn(r"\g<1>" + PAIR_NG[1] + '"', recipe)
    assert n == 1, "x1's recipe: no pair finger count to change"
    recipe = recipe.replace("drive 1:", f"drive 1, pair in {PAIR_NG[1]} fingers:")
    (dst / "recipe.toml").write_text(recipe)
    cdl = (src / f"{BASE}.cdl").read_text().replace(BASE, NEW)
    cdl, n = re.subn(rf"^(MN[12] .* ng=){PAIR_NG[0]}\b", rf"\g<1>{PAIR_NG[1]}", cdl, flags=re.M)
    assert n == 2, f"x1's CDL: not two pair devices of {PAIR_NG[0]} fingers"
    (dst / f"{NEW}.cdl").write_text(cdl)
    (dst / f"{NEW}.v").write_text((src / f"{BASE}.v").read_text().replace(BASE, NEW))
    (dst / "datasheet.toml").write_text((src / "datasheet.toml").read_text().replace(BASE, NEW))


def make(*args, log):
    """make in TREE, on its own: the calling make's jobserver and flags not passed on."""
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS", "MAKEOVERRIDES")}
    env["TMPDIR"] = str(RUN / "tmp")
    (RUN / "tmp").mkdir(parents=True, exist_ok=True)
    t0 = time.monotonic()
    with open(log, "w") as f:
        p = subprocess.run(["make", *args], cwd=TREE, stdout=f, stderr=subprocess.STDOUT, env=env,
                           stdin=subprocess.DEVNULL)
    return p.returncode, time.monotonic() - t0, pathlib.Path(log).read_text(errors="replace")


def tsv_rows(path):
    lines = [ln.split("\t") for ln in pathlib.Path(path).read_text().splitlines()
             if ln.strip() and not ln.startswith("#")]
    return lines[0], lines[1:]


class NewCell(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        missing = [p for p in (ROOT / "build" / "signoff" / BASE / "gates.ok", ROOT / "build" / "venv-kpex",
                               spec.engine_binary()) if not p.exists()]
        if missing:
            raise AssertionError(f"make must run first: no {', '.join(map(str, missing))}")
        spec.require_kit()
        RUN.mkdir(parents=True, exist_ok=True)
        copy_tree()
        stand_in()

    def test_1_missing_view_said_with_its_command(self):
        rc, _, out = make(f"CELLS={NEW}", f"signoff-{NEW}", log=RUN / "missing_view.log")
        self.assertNotEqual(rc, 0, "make went past a missing view")
        self.assertIn(f"FAIL views: views/{NEW}.lef is missing: `make new CELL={NEW}` writes", out)

    def test_2_path_to_the_end(self):
        rc, secs, out = make("new", f"CELL={NEW}", log=RUN / "new.log")
        minutes = secs / 60
        (RUN / "minutes.txt").write_text(f"make new CELL={NEW}\t{minutes:.1f} min\tnproc {os.cpu_count()}\n")
        print(f"\nmake new CELL={NEW}: exit {rc} in {minutes:.1f} min (log {RUN / 'new.log'})", file=sys.stderr)
        said = [ln.strip() for ln in out.splitlines() if ln.lstrip().startswith("FAIL") or "*** [" in ln]
        self.assertEqual(rc, 0, f"make new failed: {' | '.join(said[:6] or out.splitlines()[-6:])}")
        self.assertIn(f"new: {NEW} signed off", out)
        ks = list(spec.load()["corners"])
        # its views written, the LEF the build's
        self.assertEqual((TREE / "views" / f"{NEW}.lef").read_text(),
                         (TREE / "build" / "cells" / NEW / f"{NEW}.lef").read_text())
        for v in [f"{NEW}_{k}.lib" for k in ks] + [f"{NEW}.v"]:
            self.assertTrue((TREE / "views" / v).is_file(), v)
        lib = (TREE / "views" / f"{NEW}_typ.lib").read_text()
        self.assertIn(f"cell ({NEW})", lib)
        self.assertIn(f"build/pex/{NEW}/{NEW}.spice", lib, "the Liberty view is not the extracted netlist's")
        # one characterization per corner: the gate compared with the one the views were written from
        for k in ks:
            self.assertRegex(out, rf"PASS views_regen: views/{NEW}_{k}\.lib = .*reused")
        for stamp in (f"build/signoff/{NEW}/gates.ok", f"build/views/{NEW}/checks.ok"):
            self.assertTrue((TREE / stamp).is_file(), stamp)
        # its datasheet rows, the README's table
        head, rows = tsv_rows(TREE / "reports" / "datasheet.tsv")
        self.assertEqual(sorted(r[1] for r in rows if r[0] == NEW), sorted(ks))
        self.assertEqual(len([r for r in rows if r[0] != NEW]), len([r for r in tsv_rows(
            ROOT / "reports" / "datasheet.tsv")[1]]), "the other cells' rows changed in number")
        readme = (TREE / "README.md").read_text()
        cells_table = readme[readme.index("<!-- cells:"):readme.index("<!-- end cells -->")]
        self.assertIn(f"| `{NEW}` |", cells_table)
        self.assertIn(f"pair in {PAIR_NG[1]} fingers", cells_table)
        # the block: passed, the stand-in a stage of its chain, timed at its pins
        s = json.loads((TREE / "build" / "block" / "main" / "summary.json").read_text())
        self.assertIsNone(s["failed"])
        self.assertIn(NEW, s["masters"])
        self.assertEqual([e[1] for e in s["extra_stages"]], [NEW])
        self.assertTrue(all(g["pass"] for g in s["gates"].values()) and "timing" in s["gates"] and
                        "lvs" in s["gates"], s["gates"].keys())
        timing = (TREE / "build" / "block" / "main" / "timing" / "timing.tsv").read_text()
        self.assertIn(f"u_{NEW}", timing)
        # the unmet list: one more built cell; the kit comparison as it was
        _, unmet = tsv_rows(TREE / "reports" / "unmet.tsv")
        lib_row = [r for r in unmet if r[0] == "library"]
        _, unmet0 = tsv_rows(ROOT / "reports" / "unmet.tsv")
        lib_row0 = [r for r in unmet0 if r[0] == "library"]
        if lib_row0:
            self.assertEqual(int(lib_row[0][4]), int(lib_row0[0][4]) + 1, "the stand-in is not counted as built")
        self.assertEqual((TREE / "reports" / "kit_compare.tsv").read_text(),
                         (ROOT / "reports" / "kit_compare.tsv").read_text())
        self.assertIn(f"kit_compare: {NEW} is not one of the buffers it compares", out)


class ReportsHoldEveryCell(unittest.TestCase):
    """`make reports` writes the reports from every cell: with CELLS one cell short it stops
    before anything (reports-all-cells); every cell, in any order, passes. No kit needed."""

    def run_check(self, *args):
        env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS", "MAKEOVERRIDES")}
        return subprocess.run(["make", "-s", "reports-all-cells", *args], cwd=ROOT, env=env,
                              capture_output=True, text=True, stdin=subprocess.DEVNULL)

    def test_one_cell_short_fails(self):
        cells = sorted(spec.recipes())
        p = self.run_check("CELLS=" + " ".join(cells[1:]))
        self.assertNotEqual(p.returncode, 0)
        self.assertIn("FAIL reports: the reports hold every cell", p.stdout + p.stderr)

    def test_every_cell_passes(self):
        self.assertEqual(self.run_check().returncode, 0)
        p = self.run_check("CELLS=" + " ".join(reversed(sorted(spec.recipes()))))
        self.assertEqual(p.returncode, 0, p.stdout + p.stderr)


if __name__ == "__main__":
    unittest.main()
