"""signoff/deliverables.py: every deliverable of spec [deliverables] not built is a row of the unmet
list, with what is missing; the built ones are not.

- nothing built (an empty tree): every cell, table and planted fault of the spec is a row, and the
  library row counts 0 cells;
- the real tree after `make`: the three buffers, the datasheet and kit_compare tables and every
  planted fault are built (no row), and the committed reports/unmet.tsv holds exactly the rows the
  tree gives (a failure naming `make` when its stamps are not there yet);
- must fail: a cell whose datasheet lacks its slow row keeps its row (naming the slow row); the
  unmet list with one row deleted by hand fails the reports gate (its compare function and its
  CLI); a fault whose test method is missing, is in no TestCase or does not name its gate stays
  unmet; a table whose report has no data row, or whose check lacks its function, stays unmet;
  the count of built cells one outside spec cell_count on either side is a row, at either end none.
The test trees are folders of their own under build/deliverables_dev/. No kit needed.
"""
import contextlib
import copy
import io
import json
import pathlib
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "spec"))
sys.path.insert(0, str(ROOT / "signoff"))
import pitail_spec as spec  # noqa: E402
import deliverables as dl  # noqa: E402
import reports_check as rc  # noqa: E402

SPEC = spec.load()
CORNERS = list(SPEC["corners"])
BUFFERS = ("cml_buf_x1", "cml_buf_x2", "cml_buf_x4")
DEV = ROOT / "build" / "deliverables_dev"
SHEET_HEAD = "cell\tcorner\tswing_v\n"


def keys(rows):
    return {(r["item"], r["corner"], r["figure"]) for r in rows}


def by_item(rows):
    return {r["item"]: r for r in rows}


class Tree:
    """A repository tree of its own: cells, views, a datasheet, make's stamps, the block gate's run."""

    def __init__(self):
        DEV.mkdir(parents=True, exist_ok=True)
        self.root = pathlib.Path(tempfile.mkdtemp(prefix="tree_", dir=DEV))
        self.build = self.root / "build"
        self.sheet = self.root / "reports" / "datasheet.tsv"
        self.cells = []
        self.sheet_rows = []

    def remove(self):
        shutil.rmtree(self.root, ignore_errors=True)

    def write(self, rel, text=""):
        p = self.root / rel
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(text)
        return p

    def cell(self, name, corners=None, rows=None):
        """A cell built in every way, stating (and with datasheet rows at) the corners given."""
        corners = CORNERS if corners is None else corners
        rows = corners if rows is None else rows
        self.write(f"cells/{name}/recipe.toml", f'name = "{name}"\n')
        self.write(f"cells/{name}/{name}.cdl", f".SUBCKT {name}\n.ENDS\n")
        self.write(f"cells/{name}/{name}.v", f"module {name}; endmodule\n")
        self.write(f"cells/{name}/datasheet.toml", f'cell = "{name}"\n' +
                   "".join(f"[{k}]\nswing_v = [0.3, 0.4]\n" for k in corners))
        self.write(f"views/{name}.lef", f"MACRO {name}\nEND {name}\n")
        for k in CORNERS:
            self.write(f"views/{name}_{k}.lib", f"library ({name}_{k}) {{ }}\n")
        for stamp in (f"signoff/{name}/gates.ok", f"views/{name}/checks.ok"):
            p = self.build / stamp
            p.parent.mkdir(parents=True, exist_ok=True)
            p.write_text("")
        self.cells.append(name)
        self.sheet_rows += [f"{name}\t{k}\t0.38\n" for k in rows]
        self.commit()

    def commit(self):
        self.block(self.cells)
        self.write("reports/datasheet.tsv", SHEET_HEAD + "".join(self.sheet_rows))

    def block(self, masters, failed=None):
        """The block gate's summary: its masters, and the gate that failed (None: passed)."""
        self.write("build/" + dl.BLOCK_SUMMARY, json.dumps(
            {"masters": list(masters), "failed": failed, "gates": {"flow": {"pass": failed != "flow"}}}))

    def rows(self, s=None):
        return dl.unmet_rows(self.root, self.build, self.sheet, s)


class NothingBuilt(unittest.TestCase):
    def setUp(self):
        self.t = Tree()

    def tearDown(self):
        self.t.remove()

    def test_spec_list_is_well_formed(self):
        d = dl.deliverables()
        names = [c["name"] for c in d["cells"]]
        for c in BUFFERS + ("cml_latch", "cml_bias", "cml_term", "cml_xor", "cml_mux2", "cml_div2",
                            "cml_to_cmos", "cmos_to_cml"):
            self.assertIn(c, names)
        self.assertEqual([t["name"] for t in d["tables"]],
                         ["datasheet", "kit_compare", "rd_sweep", "row_eye", "link", "demo_drc"])
        faults = {f["name"] for f in d["faults"]}
        for f in ("damage-spacing", "damage-contact", "damage-swap", "damage-cut", "damage-lefpin",
                  "damage-lefdrop", "damage-libdelay", "planted-chain-swap", "planted-cut-tail",
                  "planted-bias-off-track", "planted-cross-outputs", "planted-rate-step-below"):
            self.assertIn(f, faults)
        self.assertEqual(d["cell_count"], [10, 20])
        bad = copy.deepcopy(SPEC)
        bad["deliverables"]["tables"].append(dict(bad["deliverables"]["tables"][0]))
        with self.assertRaises(ValueError):
            dl.deliverables(bad)

    def test_every_deliverable_is_a_row(self):
        rows = self.t.rows()
        items = by_item(rows)
        d = dl.deliverables()
        for kind in ("cells", "tables", "faults"):
            for e in d[kind]:
                with self.subTest(kind=kind, name=e["name"]):
                    self.assertIn(e["name"], items)
                    self.assertEqual(items[e["name"]]["corner"], "-")
                    self.assertEqual(items[e["name"]]["figure"], "built")
        for c in d["cells"]:
            self.assertIn(f"no cells/{c['name']}/", items[c["name"]]["measured"])
        self.assertEqual(items["library"]["measured"], "0")
        self.assertEqual(items["library"]["stated"], "[10, 20]")
        n = sum(len(d[k]) for k in ("cells", "tables", "faults")) + 1
        self.assertEqual(len(rows), n)

    def test_cli_merges_figure_rows_once(self):
        figs = self.t.write("build/reports/unmet_figures.tsv",
                            "# cell\tcorner\tfigure\tstated\tmeasured\nc\tslow\tdelay_ps\t<= 40\t41.00\n")
        out = self.t.root / "build" / "reports" / "unmet.tsv"
        args = [spec.python_exe(), str(ROOT / "signoff" / "deliverables.py"), "--root", str(self.t.root),
                "--build", str(self.t.build), "--datasheet", str(self.t.sheet)]
        p = subprocess.run(args + ["--figures", str(figs), "--out", str(out)], capture_output=True, text=True)
        self.assertEqual(p.returncode, 0, p.stdout + p.stderr)
        text = out.read_text()
        lines = text.splitlines()
        self.assertEqual(lines[0], "# item\tcorner\tfigure\tstated\tmeasured")
        self.assertEqual(lines[1], "c\tslow\tdelay_ps\t<= 40\t41.00")
        self.assertEqual(len(lines), 2 + len(self.t.rows()))
        for ln in lines[1:]:
            self.assertEqual(len(ln.split("\t")), 5, ln)
        # merged in place again: the same list
        p = subprocess.run(args + ["--figures", str(out), "--out", str(out)], capture_output=True, text=True)
        self.assertEqual(p.returncode, 0, p.stdout + p.stderr)
        self.assertEqual(out.read_text(), text)


class RealTree(unittest.TestCase):
    """Runs after `make` (make test): the stamps of the buffers and the block gate's run must be there."""

    def setUp(self):
        build = ROOT / "build"
        missing = [str(p.relative_to(ROOT)) for c in BUFFERS
                   for p in (build / "signoff" / c / "gates.ok", build / "views" / c / "checks.ok")
                   if not p.is_file()]
        self.sheet = build / "reports" / "datasheet.tsv"
        for p in (self.sheet, build / dl.BLOCK_SUMMARY):
            if not p.is_file():
                missing.append(str(p.relative_to(ROOT)))
        if missing:
            self.fail(f"make must run first: no {', '.join(missing)}")
        self.rows = dl.unmet_rows(ROOT, build, self.sheet)

    def test_buffers_and_built_parts_have_no_row(self):
        items = by_item(self.rows)
        for name in BUFFERS + ("datasheet", "kit_compare"):
            self.assertNotIn(name, items, items.get(name))
        for f in dl.deliverables()["faults"]:
            self.assertNotIn(f["name"], items, items.get(f["name"]))
        for name in ("cml_latch", "rd_sweep", "row_eye", "link", "demo_drc", "library"):
            self.assertIn(name, items)
        self.assertEqual(items["library"]["measured"], str(len(BUFFERS)))

    def test_committed_list_holds_these_rows(self):
        committed = {tuple(r[:3]) for r in rc.rows(ROOT / "reports" / "unmet.tsv")
                     if dl.is_deliverable_row(r)}
        self.assertEqual(committed, keys(self.rows))


class MustFail(unittest.TestCase):
    def setUp(self):
        self.t = Tree()

    def tearDown(self):
        self.t.remove()

    def test_a_cell_without_its_slow_row_stays_unmet(self):
        corners = [k for k in CORNERS if k != "slow"]
        self.t.cell("cml_latch", corners=corners)
        row = by_item(self.t.rows()).get("cml_latch")
        self.assertIsNotNone(row, "a cell without its slow datasheet row left the unmet list")
        self.assertIn("no slow row in the datasheet", row["measured"])
        self.assertIn("datasheet.toml states no slow", row["measured"])
        print(f"\nmust fail (a) no slow row: {row['item']}\t{row['measured']}")
        # stated but not in the datasheet TSV: still a row
        t2 = Tree()
        try:
            t2.cell("cml_latch", rows=corners)
            row2 = by_item(t2.rows()).get("cml_latch")
            self.assertIsNotNone(row2)
            self.assertEqual(row2["measured"], "no slow row in the datasheet")
        finally:
            t2.remove()
        # the control: stated and in the datasheet at every corner, the row goes
        t3 = Tree()
        try:
            t3.cell("cml_latch")
            self.assertNotIn("cml_latch", by_item(t3.rows()))
        finally:
            t3.remove()

    def test_a_cell_missing_one_part_stays_unmet(self):
        self.t.cell("cml_latch")
        parts = {
            "cells/cml_latch/cml_latch.v": "no cells/cml_latch/cml_latch.v",
            "views/cml_latch_slow.lib": "no views/cml_latch_slow.lib",
            "build/views/cml_latch/checks.ok": "no build/views/cml_latch/checks.ok",
            "build/signoff/cml_latch/gates.ok": "no build/signoff/cml_latch/gates.ok",
        }
        for rel, want in parts.items():
            with self.subTest(part=rel):
                p = self.t.root / rel
                text = p.read_text()
                p.unlink()
                try:
                    row = by_item(self.t.rows()).get("cml_latch")
                    self.assertIsNotNone(row, rel)
                    self.assertEqual(row["measured"], want)
                finally:
                    p.write_text(text)
        # the block gate: passed without the cell, failed with it, never run
        self.t.block([c for c in self.t.cells if c != "cml_latch"])
        self.assertEqual(by_item(self.t.rows())["cml_latch"]["measured"], "not in the block gate's design")
        self.t.block(self.t.cells, failed="lvs")
        self.assertEqual(by_item(self.t.rows())["cml_latch"]["measured"],
                         "no passed block gate (build/block/main/summary.json)")
        (self.t.build / dl.BLOCK_SUMMARY).unlink()
        self.assertEqual(by_item(self.t.rows())["cml_latch"]["measured"],
                         "no passed block gate (build/block/main/summary.json)")
        self.t.block(self.t.cells)
        self.assertNotIn("cml_latch", by_item(self.t.rows()))

    def test_b_unmet_list_with_a_row_deleted_fails_the_reports_gate(self):
        figs = self.t.write("figs.tsv", "# cell\tcorner\tfigure\tstated\tmeasured\n")
        fresh = self.t.root / "fresh_unmet.tsv"
        with contextlib.redirect_stdout(io.StringIO()):
            self.assertEqual(dl.main(["--root", str(self.t.root), "--build", str(self.t.build), "--datasheet",
                                      str(self.t.sheet), "--figures", str(figs), "--out", str(fresh)]), 0)
        for name, source in (("tree", fresh), ("committed", ROOT / "reports" / "unmet.tsv")):
            with self.subTest(source=name):
                lines = source.read_text().splitlines(keepends=True)
                body = [i for i, ln in enumerate(lines) if ln.strip() and not ln.startswith("#")]
                self.assertTrue(body, f"{source} holds no row to delete")
                cut = self.t.write(f"cut_{name}.tsv", "".join(ln for i, ln in enumerate(lines) if i != body[0]))
                self.assertEqual(rc.compare_unmet(source, source), [])
                bad = rc.compare_unmet(cut, source)
                self.assertTrue(bad, "a list with a row deleted compared equal")
                self.assertTrue(rc.compare_unmet(source, cut))
                p = subprocess.run([spec.python_exe(), str(ROOT / "signoff" / "reports_check.py"),
                                    "--unmet", str(cut), "--fresh-unmet", str(source)], capture_output=True, text=True)
                self.assertEqual(p.returncode, 1, p.stdout + p.stderr)
                self.assertIn("FAIL reports: unmet list differs", p.stdout)
                p_ok = subprocess.run([spec.python_exe(), str(ROOT / "signoff" / "reports_check.py"),
                                       "--unmet", str(source), "--fresh-unmet", str(source)], capture_output=True, text=True)
                self.assertEqual(p_ok.returncode, 0, p_ok.stdout + p_ok.stderr)
                print(f"\nmust fail (b) a row deleted ({name}): {bad[0]}\n  CLI: {p.stdout.splitlines()[0]}")

    def fault_spec(self, faults):
        s = copy.deepcopy(SPEC)
        s["deliverables"]["faults"] = faults
        return s

    def test_c_fault_without_its_method_or_gate_stays_unmet(self):
        self.t.write("tests/test_planted.py", '''import unittest


def gate(name, *args):
    return False, ""


class _Mixin:
    def test_in_mixin(self):
        ok, line = gate("drc", "x")


class Planted(_Mixin, unittest.TestCase):
    def test_caught_by_lvs(self):
        ok, line = gate("lvs", "--gds", "x")
        self.assertFalse(ok)
        print(f"planted: caught by lvs: {line}")

    def test_two_gates(self):
        ok, line = gate("lvs")
        self.assertTrue(line.startswith("FAIL bench/function"))


class NotRun:
    def test_caught_by_lvs(self):
        gate("lvs")
''')
        f = "tests/test_planted.py::"
        good = [
            {"name": "ok", "gate": ["lvs"], "test": f + "Planted.test_caught_by_lvs", "what": ""},
            {"name": "ok-mixin", "gate": ["drc"], "test": f + "_Mixin.test_in_mixin", "what": ""},
            {"name": "ok-two", "gate": ["lvs", "bench/function"], "test": f + "Planted.test_two_gates", "what": ""},
        ]
        bad = [
            ({"name": "no-method", "gate": ["lvs"], "test": f + "Planted.test_missing", "what": ""},
             "no Planted.test_missing in tests/test_planted.py"),
            ({"name": "wrong-gate", "gate": ["drc"], "test": f + "Planted.test_caught_by_lvs", "what": ""},
             "test_caught_by_lvs does not name drc"),
            ({"name": "one-gate-of-two", "gate": ["lvs", "template"], "test": f + "Planted.test_two_gates", "what": ""},
             "test_two_gates does not name template"),
            ({"name": "not-run", "gate": ["lvs"], "test": f + "NotRun.test_caught_by_lvs", "what": ""},
             "NotRun is no TestCase tests/test_planted.py runs"),
            ({"name": "no-file", "gate": ["lvs"], "test": "tests/test_gone.py::Planted.test_caught_by_lvs", "what": ""},
             "no tests/test_gone.py"),
        ]
        items = by_item(self.t.rows(self.fault_spec(good + [b for b, _ in bad])))
        for g in good:
            self.assertNotIn(g["name"], items, items.get(g["name"]))
        for b, want in bad:
            with self.subTest(fault=b["name"]):
                self.assertIn(b["name"], items, f"fault {b['name']} left the unmet list")
                self.assertEqual(items[b["name"]]["measured"], want)
                print(f"\nmust fail (c) {b['name']}: {items[b['name']]['measured']}")

    def test_c_spec_faults_are_named_in_their_tests(self):
        """The spec's faults against the real test files (read, not run)."""
        for f in dl.deliverables()["faults"]:
            with self.subTest(fault=f["name"]):
                self.assertEqual(dl.fault_problems(f, ROOT), [])

    def test_d_table_without_a_data_row_stays_unmet(self):
        s = copy.deepcopy(SPEC)
        s["deliverables"]["tables"] = [
            {"name": "t", "report": "reports/t.tsv", "check": "tests/test_t.py::check_t", "what": ""}]
        self.t.write("tests/test_t.py", "def check_t():\n    pass\n")
        self.t.write("reports/t.tsv", "# a table\ncol_a\tcol_b\n")
        row = by_item(self.t.rows(s)).get("t")
        self.assertIsNotNone(row, "a table without a data row left the unmet list")
        self.assertEqual(row["measured"], "reports/t.tsv holds no data row")
        print(f"\nmust fail (d) no data row: {row['item']}\t{row['measured']}")
        self.t.write("reports/t.tsv", "# a table\ncol_a\tcol_b\n1\t2\n")
        self.assertNotIn("t", by_item(self.t.rows(s)))
        self.t.write("tests/test_t.py", "def other():\n    pass\n")
        row = by_item(self.t.rows(s)).get("t")
        self.assertEqual(row["measured"], "no check_t in tests/test_t.py")
        print(f"must fail (d) no check function: {row['item']}\t{row['measured']}")
        (self.t.root / "reports" / "t.tsv").unlink()
        self.assertEqual(by_item(self.t.rows(s))["t"]["measured"], "no reports/t.tsv; no check_t in tests/test_t.py")

    def test_e_cell_count_outside_the_spec_bounds(self):
        lo, hi = dl.deliverables()["cell_count"]
        n = 0
        for count in (lo - 1, lo, hi, hi + 1):
            while n < count:
                self.t.cell(f"c{n:02d}")
                n += 1
            with self.subTest(count=count):
                lib = by_item(self.t.rows()).get("library")
                if lo <= count <= hi:
                    self.assertIsNone(lib, f"{count} built cells inside [{lo}, {hi}] gave {lib}")
                else:
                    self.assertIsNotNone(lib, f"{count} built cells outside [{lo}, {hi}] gave no row")
                    self.assertEqual((lib["corner"], lib["figure"], lib["stated"], lib["measured"]),
                                     ("-", "cells", f"[{lo}, {hi}]", str(count)))
                    print(f"\nmust fail (e) {count} cells: library\t-\tcells\t{lib['stated']}\t{lib['measured']}")
        self.assertIsNone(dl.count_row(lo, [lo, hi]))
        self.assertIsNone(dl.count_row(hi, [lo, hi]))
        self.assertIsNotNone(dl.count_row(lo - 1, [lo, hi]))
        self.assertIsNotNone(dl.count_row(hi + 1, [lo, hi]))


if __name__ == "__main__":
    unittest.main()
