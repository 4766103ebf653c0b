"""Every kind of rule the drc gate owns fails it when a cell breaks it, and every gate whose limit is
a count of kit DRC items fails on a front-end and on a back-end fault; a kit run that did not
check every rule table fails the gate.

- FeolCase: the case tests/fixtures/c-drc-feol/ (a copy of the handed-over case, byte for byte):
  each row's box added to the top cell of a copy of build/cells/cml_buf_x1/cml_buf_x1.gds (a
  GatPoly box -> Gat.b, an Activ box -> Act.b, a Cont -> Cnt.b); the drc gate on each copy ends
  `FAIL drc:` naming the row's rule, exit 1. The unchanged cell's PASS is read from make's own
  run of the gate on it (build/signoff/cml_buf_x1/drc: its summary, 0 items, and its kit logs
  and lyrdb held to every rule table again, without running the deck a second time).
- Families: tests/cases/drc_families/plants.tsv, one plant per rule family the kit's deck checks
  on our cells, front end (Activ, GatPoly, Cont, pSD, SalBlock, EXTBlock, rppd, latch-up), back
  end (Metal1, Metal2, Metal3, Via1, Via2, pins) and the geometry tables (off-grid, angle,
  forbidden layers), each one grid step past the kit's rule value, each in a copy of its own:
  `FAIL drc:` naming the rule, exit 1. The table names each family and rule as the kit's deck
  files do (checked against them).
- CountGates: a copy of cml_buf_x1 with one front-end plant (the case's GatPoly box, Gat.b) and
  one back-end plant (a Metal2 box, M2.b) through abut.py (`FAIL abut:`) and abut_kit.py
  (`FAIL abutkit:`), each naming both rules; and the block's drc step: a copy of the block's
  merged GDS (build/block/main, `make block`) with the same two plants added at the place of one
  cml_buf_x1 instance, through run_block.py's own drc step (Block.drc_gate, the same command on a
  results folder of its own): `FAIL drc:` naming both rules. The three runs go two at a time
  (about 100 s here, the block's DRC the longest). The unchanged block passed the step in make's
  own run (build/block/main/summary.json, and its drc folder held to every table again).
- TableCheck: the gate's check that every rule table ran (drc.verify_run) on make's run of
  cml_buf_x1, copied, with its inputs removed or garbled: the main deck's log without one
  table's start line, cut before its closing line, removed, a switch logged false; the lyrdb
  without one table's rules; sg13g2_maximal's log removed; run_drc.out given --no_beol or
  removed; a kit deck folder (copied) with a table more, a table that logs no start line, a deck
  the gate does not know. Each: `FAIL drc:` naming the table, switch or file. Unchanged: passes.
- NoFeolPatch: tests/faults/no-feol.patch applied to a copy of the source (tests/patched.py): the
  copy's drc gate hands the kit --no_feol; on the unchanged cell it fails naming the front-end
  tables that did not run, and on the case's GatPoly copy it does not name Gat.b (the case's
  check fails), so the fault is caught by the drc gate's own check.
Kit runs two at a time, each one thread with a TMPDIR of its own. Needs the kit, make's build of
cml_buf_x1 and its gates (make), and the block's run (make block) for the block part.
Run: PYTHONPATH=tests $PYTHON_EXE -m unittest test_drc_families -v   (from the repo root)
"""
import concurrent.futures as cf
import csv
import io
import json
import os
import pathlib
import re
import shutil
import sys
import types
import unittest
from contextlib import redirect_stderr, redirect_stdout

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "signoff"))
sys.path.insert(0, str(ROOT / "signoff" / "block"))
sys.path.insert(0, str(ROOT / "tests"))
import gatelib as g  # noqa: E402
import drc  # noqa: E402
import testsupport as ts  # noqa: E402

CASE = ROOT / "tests" / "fixtures" / "c-drc-feol"
PLANTS = ROOT / "tests" / "cases" / "drc_families" / "plants.tsv"
RUNS = ROOT / "build" / "tests" / "drc_families"
CELL = "cml_buf_x1"
CELL_GDS = ROOT / "build" / "cells" / CELL / f"{CELL}.gds"
MAKE_DRC = ROOT / "build" / "signoff" / CELL / "drc"       # make's own run of the drc gate on the cell
BLOCK_WORK = ROOT / "build" / "block" / "main"             # make block's run
BLOCK_RESULTS = ("results", "ihp-sg13g2", "block", "base")  # run_block.py: results/<platform>/<nick>/<variant>
AT_ONCE = 2
# the back-end plant the count gates get beside the case's GatPoly box: a Metal2 box 0.205 um right of
# the tail drain strap (M2.b asks 0.21), inside the cell's outline
M2_PLANT = "10/0 4.145 0.48 4.445 1.2"


# ------------------------------------------------------------------------------ reading the tables

def read_case(path=CASE / "plants.tsv"):
    """The case's rows: {layer, datatype, box, what, rule} (rule: the kit item the row says it gives)."""
    rows = []
    for ln in path.read_text().splitlines():
        if not ln.strip() or ln.startswith("#"):
            continue
        f = ln.split("\t")
        if len(f) < 8:
            raise ValueError(f"{path}: a row of {len(f)} fields (8 or more asked): {ln!r}")
        m = re.search(r"\d+\s*x\s*(\S+)", f[7])
        if not m:
            raise ValueError(f"{path}: no `<n> x <rule>` in the row's seen column: {f[7]!r}")
        rows.append({"shapes": [(int(f[0]), int(f[1]), [float(v) for v in f[2:6]])], "what": f[6],
                     "rule": m.group(1)})
    if not rows:
        raise ValueError(f"{path}: no row")
    return rows


def parse_shapes(text, where):
    """'L/D x1 y1 x2 y2; L/D x1 y1 ...' -> [(layer, datatype, [coords])] (4 numbers: a box; 6 or more,
    an even count: a polygon)."""
    out = []
    for part in [p.strip() for p in text.split(";") if p.strip()]:
        head, *nums = part.split()
        m = re.fullmatch(r"(\d+)/(\d+)", head)
        if not m or len(nums) < 4 or len(nums) % 2:
            raise ValueError(f"{where}: a shape is `layer/datatype x1 y1 x2 y2 ...`, not {part!r}")
        try:
            vals = [float(v) for v in nums]
        except ValueError:
            raise ValueError(f"{where}: a shape's coordinates are numbers (um), not {part!r}") from None
        out.append((int(m.group(1)), int(m.group(2)), vals))
    if not out:
        raise ValueError(f"{where}: no shape")
    return out


def read_plants(path=PLANTS):
    rows = []
    lines = [ln for ln in path.read_text().splitlines() if ln.strip() and not ln.startswith("#")]
    reader = csv.DictReader(io.StringIO("\n".join(lines)), delimiter="\t")
    need = ["family", "end", "rule", "kit value um", "shapes", "what"]
    if reader.fieldnames != need:
        raise ValueError(f"{path}: columns {reader.fieldnames}, asked {need}")
    for r in reader:
        r["shapes"] = parse_shapes(r["shapes"], f"{path} row {r['rule']}")
        rows.append(r)
    if not rows:
        raise ValueError(f"{path}: no row")
    return rows


# ------------------------------------------------------------------------------ copies and runs

def plant(src, top, shapes, out, trans=None):
    """A copy of src with shapes added to the top cell `top` (um; trans: a DCplxTrans applied first)."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(src))
    cell = ly.cell(top)
    if cell is None:
        raise AssertionError(f"no cell {top} in {src}")
    for layer, dt, v in shapes:
        li = ly.layer(layer, dt)
        if len(v) == 4:
            shape = kdb.DPolygon(kdb.DBox(*v))
        else:
            shape = kdb.DPolygon([kdb.DPoint(v[i], v[i + 1]) for i in range(0, len(v), 2)], True)
        if trans is not None:
            shape = trans * shape
        cell.shapes(li).insert(shape)
    out = pathlib.Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    opt = kdb.SaveLayoutOptions()
    opt.gds2_write_timestamps = False
    ly.write(str(out), opt)
    return out


def tmp_env(where):
    d = pathlib.Path(where)
    d.mkdir(parents=True, exist_ok=True)
    return dict(os.environ, TMPDIR=str(d))


def drc_gate(gds, out, top=CELL):
    """signoff/drc.py as make runs it, one thread: (exit, output, verdict line)."""
    return ts.gate("drc.py", "--gds", gds, "--top", top, "--out", out, env=tmp_env(pathlib.Path(str(out) + "_tmp")))


def two_at_a_time(jobs):
    """{key: result} of {key: (fn, args)}, at most AT_ONCE kit runs at once."""
    with cf.ThreadPoolExecutor(max_workers=AT_ONCE) as ex:
        futs = {k: ex.submit(fn, *args) for k, (fn, args) in jobs.items()}
        return {k: f.result() for k, f in futs.items()}


def planted_runs(rows, folder):
    """Each row's shapes planted in its own copy of the built cell (folder(i, row)/<cell>.gds),
    through the drc gate, two at a time: {row index: (exit, output, verdict line)}."""
    jobs = {}
    for i, r in enumerate(rows):
        d = folder(i, r)
        jobs[i] = (drc_gate, (plant(CELL_GDS, CELL, r["shapes"], d / f"{CELL}.gds"), d / "drc"))
    return two_at_a_time(jobs)


def need_cell():
    ts.require_kit()
    if not CELL_GDS.is_file():
        raise AssertionError(f"no {CELL_GDS}: build the cell first (make)")


class Verdict:
    def assertFailsNaming(self, res, gate, *rules):
        rc, out, line = res
        self.assertEqual(rc, 1, out[-3000:])
        self.assertTrue(line.startswith(f"FAIL {gate}:"), f"{line}\n{out[-2000:]}")
        for r in rules:
            self.assertRegex(line, rf"(?<![\w.]){re.escape(r)}:\d+", f"{r} not named: {line}")
        return line


def check_make_run(test, folder, gds, top):
    """make's own drc run in folder: 0 items, on this GDS, and its logs and lyrdb show every rule
    table ran (drc.verify_run: the same check, without running the deck again)."""
    summ = folder / "drc_summary.json"
    test.assertTrue(summ.is_file(), f"no {summ}: make's drc run of {top} is missing (make)")
    s = json.loads(summ.read_text())
    test.assertEqual(pathlib.Path(s["gds"]).resolve(), pathlib.Path(gds).resolve())
    test.assertEqual(s["count"], 0, f"make's drc run of {top}: {s['count']} items")
    test.assertGreaterEqual(summ.stat().st_mtime, pathlib.Path(gds).stat().st_mtime,
                            f"make's drc run of {top} is older than its GDS")
    tables, decks = drc.verify_run(folder, gds, top, s["lyrdb"])
    test.assertEqual(sorted(tables), sorted(t["name"] for t in drc.kit_tables()))
    test.assertEqual(decks, [drc.MAXIMAL])
    test.assertEqual(drc.read_lyrdb(s["lyrdb"]), {})


# ------------------------------------------------------------------------------ the handed-over case

class FeolCase(Verdict, unittest.TestCase):
    """c-drc-feol: each of the case's plants fails the drc gate naming its rule."""

    @classmethod
    def setUpClass(cls):
        need_cell()
        cls.dir = ts.fresh(RUNS / "c-drc-feol")
        cls.rows = read_case()
        cls.res = planted_runs(cls.rows, lambda i, r: cls.dir / f"row{i + 1}")

    def test_each_plant_fails_drc_naming_its_rule(self):
        self.assertEqual([r["rule"] for r in self.rows], ["Gat.b", "Act.b", "Cnt.b"])
        for i, r in enumerate(self.rows):
            with self.subTest(row=i + 1, rule=r["rule"]):
                line = self.assertFailsNaming(self.res[i], "drc", r["rule"])
                print(f"c-drc-feol row {i + 1} ({r['rule']}): {line}")

    def test_unchanged_cell_passes_in_makes_own_run(self):
        check_make_run(self, MAKE_DRC, CELL_GDS, CELL)


# ------------------------------------------------------------------------------ one plant per family

class Families(Verdict, unittest.TestCase):
    """tests/cases/drc_families/plants.tsv: one plant per rule family, each fails naming its rule."""

    @classmethod
    def setUpClass(cls):
        need_cell()
        cls.dir = ts.fresh(RUNS / "families")
        cls.rows = read_plants()
        cls.res = planted_runs(cls.rows, lambda i, r: cls.dir / f"{i + 1:02d}_{r['rule']}")

    def test_table_names_the_kits_families_and_rules(self):
        tables = {t["name"]: t for t in drc.kit_tables()}
        maximal = set(drc.kit_decks()[drc.MAXIMAL])
        ends = {"feol": "front", "beol": "back", "pin": "back", "geometry": "geometry", "forbidden": "geometry"}
        for r in self.rows:
            with self.subTest(rule=r["rule"]):
                if r["family"] == drc.MAXIMAL:
                    self.assertIn(r["rule"], maximal)
                else:
                    self.assertIn(r["family"], tables)
                    t = tables[r["family"]]
                    self.assertTrue(any(rx.match(r["rule"]) for rx in t["rx"]), f"{r['rule']} is no rule of {t['file']}")
                    self.assertEqual(ends[t["group"]], r["end"])
        self.assertEqual({r["end"] for r in self.rows}, {"front", "back", "geometry"})
        self.assertEqual(len({r["rule"] for r in self.rows}), len(self.rows))

    def test_each_family_fails_drc_naming_its_rule(self):
        for i, r in enumerate(self.rows):
            with self.subTest(family=r["family"], rule=r["rule"]):
                line = self.assertFailsNaming(self.res[i], "drc", r["rule"])
                print(f"family {r['family']} ({r['rule']}): {line}")


# ------------------------------------------------------------------------------ the gates that count kit items

class CountGates(Verdict, unittest.TestCase):
    """abut, abutkit and the block's drc step on a front-end and a back-end plant (the three runs
    two at a time)."""

    @classmethod
    def setUpClass(cls):
        need_cell()
        cls.dir = ts.fresh(RUNS / "count_gates")
        cls.shapes = read_case()[0]["shapes"] + parse_shapes(M2_PLANT, "M2_PLANT")
        cls.copy = plant(CELL_GDS, CELL, cls.shapes, cls.dir / "cell" / f"{CELL}.gds")
        cls.res = two_at_a_time({"block": (cls.block_drc_step, ()), "abut": (cls.abut, ()), "abutkit": (cls.abutkit, ())})

    @classmethod
    def abut(cls):
        return ts.gate("abut.py", "--gds", cls.copy, "--top", CELL, "--out", cls.dir / "abut" / f"{CELL}_abut.gds",
                       "--top2", f"{CELL}_abut", "--drc-out", cls.dir / "abut" / "drc", env=tmp_env(cls.dir / "abut_tmp"))

    @classmethod
    def abutkit(cls):
        return ts.gate("abut_kit.py", "--gds", cls.copy, "--top", CELL, "--cdl", ROOT / "cells" / CELL / f"{CELL}.cdl",
                       "--out", cls.dir / "abutkit", env=tmp_env(cls.dir / "abutkit_tmp"))

    @classmethod
    def block_drc_step(cls):
        """A copy of the block's merged GDS with the plants at the first cml_buf_x1 instance, through
        run_block.py's own drc step (Block.drc_gate: the same command, its verdict read the same way)
        in a work folder of its own: (where, the step's GateFail or its pass message)."""
        import klayout.db as kdb
        import run_block
        merged = BLOCK_WORK.joinpath(*BLOCK_RESULTS) / "6_final.gds"
        if not merged.is_file():
            return None, f"no {merged}: run the block gate first (make block)"
        ly = kdb.Layout()
        ly.read(str(merged))
        top = ly.cell(run_block.TOP)
        insts = [i for i in top.each_inst() if i.cell.name == CELL] if top is not None else []
        if not insts:
            return None, f"no {CELL} instance in {run_block.TOP} of {merged}"
        work = cls.dir / "block"
        copy = plant(merged, run_block.TOP, cls.shapes, work.joinpath(*BLOCK_RESULTS) / "6_final.gds",
                     trans=insts[0].dcplx_trans)
        b = run_block.Block.__new__(run_block.Block)
        b.a = types.SimpleNamespace(drc_threads=1)
        b.work, b.results, b.seconds = work, copy.parent, {}
        try:
            return insts[0].dcplx_trans, b.drc_gate()
        except run_block.GateFail as e:
            return insts[0].dcplx_trans, e

    def test_abut_fails_on_front_and_back_end_plants(self):
        line = self.assertFailsNaming(self.res["abut"], "abut", "Gat.b", "M2.b")
        print(f"abut: {line}")

    def test_abutkit_fails_on_front_and_back_end_plants(self):
        line = self.assertFailsNaming(self.res["abutkit"], "abutkit", "Gat.b", "M2.b")
        print(f"abutkit: {line}")

    def test_block_drc_step_fails_on_front_and_back_end_plants(self):
        import run_block
        where, e = self.res["block"]
        self.assertIsNotNone(where, e)
        self.assertIsInstance(e, run_block.GateFail, f"the block's drc step passed the plants: {e}")
        self.assertEqual(e.gate, "drc")
        for r in ("Gat.b", "M2.b"):
            self.assertRegex(str(e), rf"(?<![\w.]){re.escape(r)}:\d+", str(e))
        log = (self.dir / "block" / "drc.log").read_text()
        self.assertTrue(log.rstrip().splitlines()[-1].startswith("FAIL drc:"), log[-2000:])
        print(f"block drc (plants at {where}): FAIL drc: {e}")

    def test_unchanged_block_passed_drc_in_makes_own_run(self):
        summ = BLOCK_WORK / "summary.json"
        self.assertTrue(summ.is_file(), f"no {summ}: run the block gate first (make block)")
        s = json.loads(summ.read_text())
        self.assertTrue(s["gates"].get("drc", {}).get("pass"), s["gates"].get("drc"))
        merged = BLOCK_WORK.joinpath(*BLOCK_RESULTS) / "6_final.gds"
        check_make_run(self, BLOCK_WORK / "drc", merged, "pitail_block")


# ------------------------------------------------------------------------------ the check that every table ran

class TableCheck(unittest.TestCase):
    """drc.verify_run on make's run of cml_buf_x1, copied, with its inputs removed or garbled."""

    @classmethod
    def setUpClass(cls):
        need_cell()
        if not (MAKE_DRC / "drc_summary.json").is_file():
            raise AssertionError(f"no {MAKE_DRC}/drc_summary.json: make's drc run of {CELL} is missing (make)")
        cls.dir = ts.fresh(RUNS / "table_check")
        cls.n = 0

    def copy(self):
        type(self).n += 1
        d = self.dir / f"run{self.n}"
        shutil.copytree(MAKE_DRC, d)
        lyrdb = d / pathlib.Path(json.loads((d / "drc_summary.json").read_text())["lyrdb"]).name
        return d, lyrdb, d / f"{CELL}_{CELL}_main.log"

    def verdict(self, d, lyrdb, drc_dir=None):
        """The gate's verdict on the run folder d, as gate_main prints it: (exit, last line)."""
        buf = io.StringIO()
        with redirect_stdout(buf), redirect_stderr(io.StringIO()):
            rc = g.run_gate("drc", lambda: "%d rule tables ran" % len(drc.verify_run(d, CELL_GDS, CELL, lyrdb, drc_dir)[0]))
        return rc, buf.getvalue().strip().splitlines()[-1]

    def assertFails(self, d, lyrdb, *words, drc_dir=None):
        rc, line = self.verdict(d, lyrdb, drc_dir)
        self.assertEqual(rc, 1, line)
        self.assertTrue(line.startswith("FAIL drc: tool error: "), line)
        for w in words:
            self.assertIn(w, line)
        return line

    def test_unchanged_passes(self):
        d, lyrdb, _ = self.copy()
        rc, line = self.verdict(d, lyrdb)
        self.assertEqual(rc, 0, line)
        self.assertIn(f"PASS drc: {len(drc.kit_tables())} rule tables ran", line)

    def test_a_tables_start_line_removed(self):
        d, lyrdb, log = self.copy()
        log.write_text("".join(ln for ln in log.read_text().splitlines(True) if "Starting 5.8. GatPoly table" not in ln))
        self.assertFails(d, lyrdb, "1 rule table(s) of the kit's deck did not run", "gatpoly (feol/5_8_gatpoly.drc)")

    def test_each_tables_start_line_removed_alone(self):
        """Every table of the kit's deck, one at a time: its start line gone from the log, the
        gate names that table and no other."""
        tables = drc.kit_tables()
        for t in tables:
            with self.subTest(table=t["name"]):
                d, lyrdb, log = self.copy()
                text = log.read_text()
                self.assertIn(t["start"], text)
                log.write_text("".join(ln for ln in text.splitlines(True) if t["start"] not in ln))
                short = t["file"].split("/", 1)[1]          # as the gate names it: under rule_decks/
                line = self.assertFails(d, lyrdb, "1 rule table(s) of the kit's deck did not run",
                                        f"{t['name']} ({short})")
                for other in tables:
                    if other["file"] != t["file"]:
                        self.assertNotIn(f"({other['file'].split('/', 1)[1]})", line)

    def test_each_switch_turned_alone(self):
        """Every switch of the main deck, one at a time, logged at the value that drops rules."""
        for name, want in drc.SWITCHES.items():
            with self.subTest(switch=name):
                d, lyrdb, log = self.copy()
                text = log.read_text()
                turned = {"true": "false", "false": "true"}[want]
                self.assertIn(f"{name} enabled: {want}", text)
                log.write_text(text.replace(f"{name} enabled: {want}", f"{name} enabled: {turned}"))
                self.assertFails(d, lyrdb, f"{name} enabled: {turned}")

    def test_main_log_cut_before_its_closing_line(self):
        d, lyrdb, log = self.copy()
        text = log.read_text()
        log.write_text(text[:text.index("Starting 5.16. Metal1 table")])
        self.assertFails(d, lyrdb, "metal1 (beol/5_16_metal1.drc)", "no closing line")

    def test_main_log_removed(self):
        d, lyrdb, log = self.copy()
        log.unlink()
        self.assertFails(d, lyrdb, "no main deck log", log.name)

    def test_a_switch_logged_false(self):
        d, lyrdb, log = self.copy()
        log.write_text(log.read_text().replace("OFFGRID enabled: true", "OFFGRID enabled: false"))
        self.assertFails(d, lyrdb, "OFFGRID enabled: false")

    def test_a_tables_rules_missing_from_the_lyrdb(self):
        d, lyrdb, _ = self.copy()
        text = lyrdb.read_text()
        cut, n = re.subn(r"<category>\s*<name>'?Act\.[ab]'?</name>.*?</category>\s*", "", text, flags=re.S)
        self.assertEqual(n, 2, "the lyrdb's Act.a / Act.b categories were not found")
        lyrdb.write_text(cut)
        self.assertFails(d, lyrdb, "activ (feol/5_5_activ.drc", "no rule of the table in")

    def test_lyrdb_cut(self):
        d, lyrdb, _ = self.copy()
        data = lyrdb.read_bytes()
        lyrdb.write_bytes(data[:len(data) // 3])
        self.assertFails(d, lyrdb, lyrdb.name)

    def test_maximal_log_removed(self):
        d, lyrdb, _ = self.copy()
        (d / f"{CELL}_{CELL}_{drc.MAXIMAL}.log").unlink()
        self.assertFails(d, lyrdb, f"deck {drc.MAXIMAL}")

    def test_command_given_no_beol(self):
        d, lyrdb, _ = self.copy()
        out = d / "run_drc.out"
        first, rest = out.read_text().split("\n", 1)
        out.write_text(first + " --no_beol\n" + rest)
        self.assertFails(d, lyrdb, "run_drc.py was given --no_beol")

    def test_command_log_removed(self):
        d, lyrdb, _ = self.copy()
        (d / "run_drc.out").unlink()
        self.assertFails(d, lyrdb, "run_drc.out", "cannot tell")

    def kit_copy(self):
        k = self.dir / f"kit{self.n}"
        shutil.copytree(drc.kit_drc_dir(), k, ignore=shutil.ignore_patterns("images", "docs"))
        return k

    def test_kit_with_a_table_more(self):
        d, lyrdb, _ = self.copy()
        k = self.kit_copy()
        (k / "rule_decks" / "feol" / "5_99_newtable.drc").write_text(
            "if TABLES.include?('newtable') || FEOL\n  logger.info('Starting 5.99 New table')\n"
            "  activ_drw.width(0.15.um).output('New.a', 'new')\nend\n")
        main = k / drc.MAIN_DECK
        main.write_text(main.read_text().replace("# %include rule_decks/feol/7_2_latchup.drc",
                                                 "# %include rule_decks/feol/7_2_latchup.drc\n"
                                                 "# %include rule_decks/feol/5_99_newtable.drc"))
        self.assertFails(d, lyrdb, "newtable (feol/5_99_newtable.drc)", drc_dir=k)

    def test_kit_table_without_a_start_line(self):
        d, lyrdb, _ = self.copy()
        k = self.kit_copy()
        f = k / "rule_decks" / "beol" / "5_19_via1.drc"
        f.write_text(re.sub(r"logger\.info\('Starting[^']*'\)", "", f.read_text()))
        self.assertFails(d, lyrdb, "cannot tell whether every rule table ran", "beol/5_19_via1.drc", drc_dir=k)

    def test_kit_table_not_included_by_the_main_deck(self):
        d, lyrdb, _ = self.copy()
        k = self.kit_copy()
        main = k / drc.MAIN_DECK
        main.write_text(main.read_text().replace("# %include rule_decks/beol/5_20_vian.drc\n", ""))
        self.assertFails(d, lyrdb, "rule_decks/beol/5_20_vian.drc is not included", drc_dir=k)

    def test_kit_with_a_deck_the_gate_does_not_know(self):
        d, lyrdb, _ = self.copy()
        k = self.kit_copy()
        (k / "rule_decks" / "extra.drc").write_text("# a deck\n")
        self.assertFails(d, lyrdb, "deck(s) the gate does not know: extra.drc", drc_dir=k)


# ------------------------------------------------------------------------------ the planted fault

class NoFeolPatch(Verdict, unittest.TestCase):
    """tests/faults/no-feol.patch: the copy's drc gate hands the kit --no_feol."""

    def test_no_feol_caught_by_drc(self):
        import patched
        need_cell()
        t = patched.tree("no-feol")
        self.assertIn("--no_feol", (t.src / "signoff" / "drc.py").read_text())
        d = t.run / "drc_families"
        gatpoly = read_case()[0]
        copy = plant(CELL_GDS, CELL, gatpoly["shapes"], d / "gatpoly" / f"{CELL}.gds")

        def copy_gate(gds, out):
            rc, out_ = t.python("signoff/drc.py", "--gds", gds, "--top", CELL, "--out", out,
                                tmp=t.tmpdir("drc"))
            lines = [ln for ln in out_.splitlines() if ln.startswith(("PASS ", "FAIL "))]
            return rc, out_, (lines[-1] if lines else "")
        res = two_at_a_time({"cell": (copy_gate, (CELL_GDS, d / "cell_drc")),
                             "gatpoly": (copy_gate, (copy, d / "gatpoly_drc"))})
        # the gate's own check: the front-end tables did not run, on the unchanged cell too
        rc, out, line = res["cell"]
        self.assertEqual(rc, 1, out[-2000:])
        self.assertTrue(line.startswith("FAIL drc: tool error: "), line)
        for w in ("gatpoly (feol/5_8_gatpoly.drc)", "activ (feol/5_5_activ.drc)", "cont (feol/5_14_cont.drc)",
                  "FEOL enabled: false", "run_drc.py was given --no_feol"):
            self.assertIn(w, line)
        # the case's check on the copy: its GatPoly plant is not named (the kit dropped Gat.b)
        rc, out, line = res["gatpoly"]
        self.assertTrue(line.startswith("FAIL drc:"), line)
        self.assertNotRegex(line, r"(?<![\w.])Gat\.b:\d+", line)
        print(f"no-feol: unchanged cell: {res['cell'][2]}")


if __name__ == "__main__":
    unittest.main()
