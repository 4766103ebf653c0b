"""Every gate given a missing or garbled input fails, naming the gate and what it could not read.

- GarbledCase: the case tests/fixtures/c-garbled-inputs/ (a copy of the shared case), each row of
  its expected.tsv run exactly as the row says (the reports gate on a datasheet with a figure
  `nan` or `inf`, on two datasheets with no figure row; views_sta on the typ Liberty of
  cml_buf_x1 with its levels exchanged): `FAIL <gate>:` naming the non-finite figure, the empty
  table, the levels that do not rise from VL to VH.
- EachGate: every gate script of signoff/ and signoff/block/ twice, once with its input removed
  and once with it garbled (cut short, or a wrong value), each as a command: exit 1, exactly one
  verdict line naming the gate, and it is the last line of the output (no traceback after it,
  none at all), naming the file. The gates that run on a flow's output take written files (a
  small database made here by openroad from the kit's tech LEF and views/cml_buf_x1.lef, the
  SPEF text of tests/cases/spef); the kit decks never run: each gate stops at its input.
  test_every_gate_script_is_covered lists the gate scripts (every script whose main goes
  through signoff/gatelib.py's gate_main / run_gate) and fails on one without both tests here.
  The block gate's steps on the flow's logs (route, power) get the same on written logs.
- Wrapper: gatelib.run_gate turns whatever a check raises (IndexError, an OSError, an exit from
  inside, a bad argument, an unparsed number) into one `FAIL <gate>:` line naming it.
Needs the kit (PDK_ROOT), openroad, sta and iverilog, and the built cml_buf_x1 (make
build/cells/cml_buf_x1/cml_buf_x1.gds) for the template gate; runs in about a minute.
Run: PYTHONPATH=tests $PYTHON_EXE -m unittest test_garbled_inputs -v   (from the repo root)
"""
import csv
import io
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import unittest
from contextlib import redirect_stderr, redirect_stdout

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "signoff"))
sys.path.insert(0, str(ROOT / "signoff" / "block"))
import gatelib as g  # noqa: E402
import testsupport as ts  # noqa: E402

CASE = ROOT / "tests" / "fixtures" / "c-garbled-inputs"
RUNS = ROOT / "build" / "tests" / "garbled"
CELL = "cml_buf_x1"
MASTERS = ["cml_buf_x1", "cml_buf_x2", "cml_buf_x4"]
SPEF = ROOT / "tests" / "cases" / "spef" / "two_nets_spef.txt"


def setUpModule():
    global DIR, KIT
    ts.require_kit()
    DIR = ts.fresh(RUNS)
    KIT = ts.kit_subject(DIR / "kit")


def env():
    e = dict(os.environ, TMPDIR=str(DIR / "tmp"))
    (DIR / "tmp").mkdir(exist_ok=True)
    return e


def run(script, *args, openroad=False):
    """Run one gate script as a command (openroad -python for the database checks); (exit, output)."""
    cmd = (["openroad", "-python", "-exit", "-no_init", "-no_splash"] if openroad else [ts.python()])
    p = subprocess.run(cmd + [str(ROOT / "signoff" / script)] + [str(a) for a in args], cwd=ROOT, env=env(),
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, stdin=subprocess.DEVNULL,
                       timeout=300)
    return p.returncode, p.stdout


def cut(src, dst, n=None, frac=0.5):
    """dst: the first n bytes (or frac of the bytes) of src."""
    data = pathlib.Path(src).read_bytes()
    dst = pathlib.Path(dst)
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_bytes(data[:n if n is not None else int(len(data) * frac)])
    return dst


def cut_before(src, dst, marker):
    """dst: src's text up to (not including) its last `marker`."""
    text = pathlib.Path(src).read_text()
    dst = pathlib.Path(dst)
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text(text[:text.rindex(marker)])
    return dst


_ODB = {}


def small_odb():
    """A database of one cml_buf_x1 (openroad: the kit's tech LEF, views/cml_buf_x1.lef, a DEF of
    one component), made once."""
    if "odb" not in _ODB:
        d = DIR / "odb"
        d.mkdir(exist_ok=True)
        (d / "t.def").write_text("VERSION 5.8 ;\nDIVIDERCHAR \"/\" ;\nBUSBITCHARS \"[]\" ;\nDESIGN t ;\n"
                                 "UNITS DISTANCE MICRONS 1000 ;\nDIEAREA ( 0 0 ) ( 50000 50000 ) ;\n"
                                 f"COMPONENTS 1 ;\n- u0 {CELL} + FIXED ( 0 0 ) N ;\nEND COMPONENTS\nEND DESIGN\n")
        tech = g.kit() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"
        (d / "mk.tcl").write_text(f"read_lef {{{tech}}}\nread_lef {{{ROOT / 'views' / (CELL + '.lef')}}}\n"
                                  f"read_def {{{d / 't.def'}}}\nwrite_db {{{d / 't.odb'}}}\n")
        p = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", str(d / "mk.tcl")], env=env(),
                           capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=120)
        if p.returncode != 0 or not (d / "t.odb").is_file():
            raise AssertionError(f"openroad could not write the small database: {p.stdout[-800:]}{p.stderr[-800:]}")
        _ODB["odb"] = d / "t.odb"
    return _ODB["odb"]


def kit_lib():
    return g.kit() / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"


def libs():
    return [ROOT / "views" / f"{m}_typ.lib" for m in MASTERS]


def cdls():
    return [ROOT / "cells" / m / f"{m}.cdl" for m in MASTERS]


class Verdict:
    def assertFails(self, gate, rc, out, *words):
        """Exit 1; exactly one verdict line naming the gate, the last line of the output, a FAIL
        holding every word; no traceback anywhere."""
        lines = [ln for ln in out.splitlines() if ln.strip()]
        mine = [ln for ln in lines if re.match(rf"(PASS|FAIL) {re.escape(gate)}: ", ln)]
        self.assertEqual(rc, 1, out[-3000:])
        self.assertEqual(len(mine), 1, out[-3000:])
        self.assertTrue(lines and lines[-1] == mine[0], f"the verdict is not the last line:\n{out[-3000:]}")
        self.assertTrue(mine[0].startswith(f"FAIL {gate}: "), mine[0])
        self.assertNotIn("Traceback", out, out[-3000:])
        for w in words:
            self.assertIn(str(w), mine[0])
        return mine[0]


# ------------------------------------------------------------------------------- the shared case

def nonfinite_cells(path):
    """[(cell, corner, column, value)] of a datasheet's figures that are not finite numbers."""
    rows = [r for r in csv.reader((ln for ln in path.read_text().splitlines() if ln.strip() and not ln.startswith("#")),
                                  delimiter="\t")]
    out = []
    for r in rows[1:]:
        for col, v in zip(rows[0][2:], r[2:]):
            try:
                ok = math.isfinite(float(v))
            except ValueError:
                ok = False
            if not ok:
                out.append((r[0], r[1], col, v))
    return out


class GarbledCase(Verdict, unittest.TestCase):
    """Each row of expected.tsv as the row says; the row's `how it is given` picks the command."""
    HOW = {
        "as the fresh datasheet beside the committed reports/datasheet.tsv":
            lambda f, out: ("reports_check.py", ["--datasheet", ROOT / "reports" / "datasheet.tsv", "--fresh", f]),
        "as the fresh datasheet beside the committed one":
            lambda f, out: ("reports_check.py", ["--datasheet", ROOT / "reports" / "datasheet.tsv", "--fresh", f]),
        "as both the committed and the fresh datasheet":
            lambda f, out: ("reports_check.py", ["--datasheet", f, "--fresh", f]),
        "as the Liberty of cml_buf_x1 at typ":
            lambda f, out: ("views_sta.py", ["--lib", f, "--cell", CELL, "--sdc", ROOT / "signoff" / "sta.sdc",
                                             "--out", out]),
    }
    SCRIPT = {"reports": "reports_check.py", "views_sta": "views_sta.py"}

    def expected_words(self, f, expected):
        """What the FAIL line must name, from the row's `expected` and the file itself."""
        if "non-finite figure" in expected:
            bad = nonfinite_cells(f)
            self.assertTrue(bad, f"{f.name} holds no non-finite figure")
            return [w for c, k, col, v in bad for w in (f"{c} {k} {col}", repr(v), "not a finite number")]
        if "no figure rows" in expected:
            return ["no figure rows"]
        if "do not rise from VL to VH" in expected:
            return ["do not rise from VL to VH", "vil", "vih", "vol", "voh"]
        self.fail(f"expected.tsv: no check for {expected!r}")

    def test_each_row_fails_its_gate_naming_what_is_wrong(self):
        rows = [r for r in csv.reader((ln for ln in (CASE / "expected.tsv").read_text().splitlines()
                                       if ln.strip() and not ln.startswith("#")), delimiter="\t")]
        self.assertEqual(len(rows), 4, rows)
        for name, gate, how, expected, *_ in rows:
            with self.subTest(file=name, gate=gate):
                self.assertIn(how, self.HOW, f"expected.tsv: no command for {how!r}")
                f = CASE / name
                script, args = self.HOW[how](f, DIR / "case" / name)
                self.assertEqual(script, self.SCRIPT[gate])
                rc, out = run(script, *args)
                line = self.assertFails(gate, rc, out, *self.expected_words(f, expected))
                print(f"\n{name}: {line}")

    def test_the_committed_files_pass(self):
        """The control: the committed datasheet against itself, the committed typ Liberty."""
        rc, out = run("reports_check.py", "--datasheet", ROOT / "reports" / "datasheet.tsv",
                      "--fresh", ROOT / "reports" / "datasheet.tsv")
        self.assertEqual(rc, 0, out)
        rc, out = run("views_sta.py", "--lib", ROOT / "views" / f"{CELL}_typ.lib", "--cell", CELL,
                      "--sdc", ROOT / "signoff" / "sta.sdc", "--out", DIR / "case" / "control")
        self.assertEqual(rc, 0, out)
        self.assertTrue(out.strip().splitlines()[-1].startswith("PASS views_sta: "), out)


# ------------------------------------------------------------------------------- every gate

class EachGate(Verdict, unittest.TestCase):
    """Per gate script: test_<gate>_<input>_removed and test_<gate>_<input>_<garbled>."""

    def d(self, name):
        p = DIR / "each" / name
        p.mkdir(parents=True, exist_ok=True)
        return p

    def fails(self, gate, script, args, *words, openroad=False):
        rc, out = run(script, *args, openroad=openroad)
        line = self.assertFails(gate, rc, out, *words)
        print(f"\n{self.id().rsplit('.', 1)[-1]}: {line}")
        return line

    # template ------------------------------------------------------------------------------
    def test_template_lef_removed(self):
        c = ts.cell_subject(CELL)
        gone = self.d("template") / "gone.lef"
        self.fails("template", "template.py", ["--gds", c["gds"], "--top", CELL, "--lef", gone], "no LEF", gone)

    def test_template_lef_cut_to_1000_bytes(self):
        c = ts.cell_subject(CELL)
        bad = cut(ROOT / "views" / f"{CELL}.lef", self.d("template") / "cut.lef", n=1000)
        self.fails("template", "template.py", ["--gds", c["gds"], "--top", CELL, "--lef", bad], bad,
                   f"MACRO {CELL} has no END {CELL}")

    def test_template_gds_cut(self):
        c = ts.cell_subject(CELL)
        bad = cut(c["gds"], self.d("template") / "cut.gds")
        self.fails("template", "template.py", ["--gds", bad, "--top", CELL, "--lef", c["lef"]], "cannot read GDS", bad)

    # drc -----------------------------------------------------------------------------------
    def test_drc_gds_removed(self):
        gone = self.d("drc") / "gone.gds"
        self.fails("drc", "drc.py", ["--gds", gone, "--top", KIT["top"], "--out", self.d("drc") / "run"], "no GDS", gone)

    def test_drc_gds_cut(self):
        bad = cut(KIT["gds"], self.d("drc") / "cut.gds")
        self.fails("drc", "drc.py", ["--gds", bad, "--top", KIT["top"], "--out", self.d("drc") / "run2"],
                   "cannot read GDS", bad)

    # lvs -----------------------------------------------------------------------------------
    def test_lvs_cdl_removed(self):
        gone = self.d("lvs") / "gone.cdl"
        self.fails("lvs", "lvs.py", ["--gds", KIT["gds"], "--cdl", gone, "--top", KIT["top"],
                                     "--out", self.d("lvs") / "run", *KIT["lvs_args"]], "no CDL", gone)

    def test_lvs_cdl_cut_before_its_ends(self):
        bad = cut_before(KIT["cdl"], self.d("lvs") / "cut.cdl", ".ENDS")
        self.fails("lvs", "lvs.py", ["--gds", KIT["gds"], "--cdl", bad, "--top", KIT["top"],
                                     "--out", self.d("lvs") / "run2", *KIT["lvs_args"]], bad, "no .ENDS")

    def test_lvs_interface_removed(self):
        gone = self.d("lvs") / "gone.v"
        self.fails("lvs", "lvs.py", ["--gds", KIT["gds"], "--cdl", KIT["cdl"], "--top", KIT["top"],
                                     "--out", self.d("lvs") / "run3", "--interface", gone], "no Verilog file", gone)

    def test_lvs_interface_cut_short(self):
        bad = self.d("lvs") / "cut.v"
        bad.write_text(f"module {KIT['top']} (X, A")
        self.fails("lvs", "lvs.py", ["--gds", KIT["gds"], "--cdl", KIT["cdl"], "--top", KIT["top"],
                                     "--out", self.d("lvs") / "run4", "--interface", bad], "no `module", bad)

    # pex -----------------------------------------------------------------------------------
    def test_pex_gds_removed(self):
        gone = self.d("pex") / "gone.gds"
        self.fails("pex", "pex.py", ["--gds", gone, "--top", KIT["top"], "--out", self.d("pex") / "run"], "no GDS", gone)

    def test_pex_gds_cut(self):
        bad = cut(KIT["gds"], self.d("pex") / "cut.gds")
        self.fails("pex", "pex.py", ["--gds", bad, "--top", KIT["top"], "--out", self.d("pex") / "run2"],
                   "cannot read GDS", bad)

    # abut ----------------------------------------------------------------------------------
    def test_abut_gds_removed(self):
        d = self.d("abut")
        gone = d / "gone.gds"
        self.fails("abut", "abut.py", ["--gds", gone, "--top", KIT["top"], "--out", d / "a.gds", "--top2", "arr"],
                   "no GDS", gone)

    def test_abut_gds_cut(self):
        d = self.d("abut")
        bad = cut(KIT["gds"], d / "cut.gds")
        self.fails("abut", "abut.py", ["--gds", bad, "--top", KIT["top"], "--out", d / "b.gds", "--top2", "arr"],
                   "cannot read GDS", bad)

    # xor -----------------------------------------------------------------------------------
    def test_xor_kit_gds_removed(self):
        gone = self.d("xor") / "gone.gds"
        self.fails("xor", "xor_kit.py", ["--gds", KIT["gds"], "--top", KIT["top"], "--kit-gds", gone],
                   "no kit GDS", gone)

    def test_xor_gds_cut(self):
        bad = cut(KIT["gds"], self.d("xor") / "cut.gds")
        self.fails("xor", "xor_kit.py", ["--gds", bad, "--top", KIT["top"]], "cannot read GDS", bad)

    # abutkit -------------------------------------------------------------------------------
    def test_abutkit_cdl_removed(self):
        d = self.d("abutkit")
        gone = d / "gone.cdl"
        self.fails("abutkit", "abut_kit.py", ["--gds", KIT["gds"], "--top", KIT["top"], "--cdl", gone,
                                              "--out", d / "run"], "no CDL", gone)

    def test_abutkit_gds_cut(self):
        d = self.d("abutkit")
        bad = cut(KIT["gds"], d / "cut.gds")
        self.fails("abutkit", "abut_kit.py", ["--gds", bad, "--top", KIT["top"], "--cdl", KIT["cdl"],
                                              "--out", d / "run2"], "cannot read GDS", bad)

    # lefcheck ------------------------------------------------------------------------------
    def test_lefcheck_lef_removed(self):
        d = self.d("lefcheck")
        gone = d / "gone.lef"
        self.fails("lefcheck", "lef_check.py", ["--lef", gone, "--gds", KIT["gds"], "--top", KIT["top"],
                                                "--out", d / "run"], "no LEF", gone)

    def test_lefcheck_lef_cut(self):
        d = self.d("lefcheck")
        bad = cut_before(KIT["lef"], d / "cut.lef", f"END {KIT['top']}")
        self.fails("lefcheck", "lef_check.py", ["--lef", bad, "--gds", KIT["gds"], "--top", KIT["top"],
                                                "--out", d / "run2"], bad, f"MACRO {KIT['top']} has no END")

    # prims ---------------------------------------------------------------------------------
    def test_prims_hand_cdl_removed(self):
        d = self.d("prims")
        hand = d / "none"
        hand.mkdir(exist_ok=True)
        self.fails("prims", "prims.py", ["--out", d / "run", "--hand", hand], "no CDL", hand)

    def test_prims_hand_cdl_cut_before_its_ends(self):
        d = self.d("prims")
        hand = d / "cut"
        if hand.exists():
            shutil.rmtree(hand)
        shutil.copytree(ROOT / "tests" / "cases" / "prims", hand)
        cut_before(hand / "diff_pair.cdl", hand / "diff_pair.cdl", ".ENDS")
        self.fails("prims", "prims.py", ["--out", d / "run2", "--hand", hand], hand / "diff_pair.cdl", "no .ENDS")

    # reports -------------------------------------------------------------------------------
    def test_reports_fresh_datasheet_removed(self):
        gone = self.d("reports") / "gone.tsv"
        self.fails("reports", "reports_check.py", ["--datasheet", ROOT / "reports" / "datasheet.tsv", "--fresh", gone],
                   "no report", gone)

    def test_reports_datasheet_cut_inside_a_row(self):
        bad = cut_before(ROOT / "reports" / "datasheet.tsv", self.d("reports") / "cut.tsv", "\t")  # the last cell gone
        self.fails("reports", "reports_check.py", ["--datasheet", ROOT / "reports" / "datasheet.tsv", "--fresh", bad],
                   bad, "cells, the column line has")

    def test_reports_unmet_list_removed(self):
        gone = self.d("reports") / "gone_unmet.tsv"
        self.fails("reports", "reports_check.py", ["--unmet", ROOT / "reports" / "unmet.tsv", "--fresh-unmet", gone],
                   "no unmet list", gone)

    def test_reports_unmet_figure_measured_nan(self):
        text = (ROOT / "reports" / "unmet.tsv").read_text()
        bad = self.d("reports") / "nan_unmet.tsv"      # the committed list and one figure row measured nan
        bad.write_text(text + f"{CELL}\ttyp\tdelay_ps\t<= 30\tnan\n")
        self.fails("reports", "reports_check.py", ["--unmet", ROOT / "reports" / "unmet.tsv", "--fresh-unmet", bad],
                   f"{CELL} typ delay_ps measured 'nan' is not a finite number")

    # readme --------------------------------------------------------------------------------
    def test_readme_readme_removed(self):
        gone = self.d("readme") / "README.md"
        self.fails("readme", "readme_template.py", ["--check", "--readme", gone], "no README", gone)

    def test_readme_readme_cut(self):
        import readme_template as rt
        text = (ROOT / "README.md").read_text()
        last = max((rt.END, rt.BENCH_END, rt.CELLS_END, rt.DS_END), key=text.index)   # the block that ends last
        bad = cut_before(ROOT / "README.md", self.d("readme") / "cut.md", last)
        self.fails("readme", "readme_template.py", ["--check", "--readme", bad], bad, "(cut short?)")

    def test_readme_datasheet_header_only(self):
        self.fails("readme", "readme_template.py", ["--check", "--datasheet", CASE / "datasheet_header_only.tsv"],
                   "datasheet_header_only.tsv", "no column line and figure rows")

    # views_sdc -----------------------------------------------------------------------------
    def test_views_sdc_sdc_removed(self):
        gone = self.d("views_sdc") / "gone.sdc"
        self.fails("views_sdc", "views_sdc.py", ["--check", "--sdc", gone], "no SDC", gone)

    def test_views_sdc_load_nan(self):
        bad = self.d("views_sdc") / "nan.sdc"
        bad.write_text(re.sub(r"^set_load \S+", "set_load nan", (ROOT / "signoff" / "sta.sdc").read_text(), flags=re.M))
        self.fails("views_sdc", "views_sdc.py", ["--check", "--sdc", bad], "load: 'nan' in the SDC is not a finite number")

    def test_views_sdc_cut(self):
        bad = cut_before(ROOT / "signoff" / "sta.sdc", self.d("views_sdc") / "cut.sdc", "set_load")
        self.fails("views_sdc", "views_sdc.py", ["--check", "--sdc", bad], "load: 0 commands")

    # views_sta -----------------------------------------------------------------------------
    def test_views_sta_liberty_removed(self):
        gone = self.d("views_sta") / "gone.lib"
        self.fails("views_sta", "views_sta.py", ["--lib", gone, "--cell", CELL, "--out", self.d("views_sta") / "r1"],
                   "no Liberty view", gone)

    def test_views_sta_liberty_empty(self):
        bad = self.d("views_sta") / "empty.lib"
        bad.write_text("")
        self.fails("views_sta", "views_sta.py", ["--lib", bad, "--cell", CELL, "--out", self.d("views_sta") / "r2"],
                   bad, "is empty")

    def test_views_sta_liberty_cut_to_4000_bytes(self):
        bad = cut(ROOT / "views" / f"{CELL}_typ.lib", self.d("views_sta") / "cut.lib", n=4000)
        self.fails("views_sta", "views_sta.py", ["--lib", bad, "--cell", CELL, "--out", self.d("views_sta") / "r3"],
                   bad, "the text ends inside library(", "(cut short)")

    def test_views_sta_table_value_nan(self):
        text = (ROOT / "views" / f"{CELL}_typ.lib").read_text()
        i = text.index("values")
        j = text.index("0.", i)
        bad = self.d("views_sta") / "nan.lib"
        bad.write_text(text[:j] + "nan" + text[j + 8:])
        self.fails("views_sta", "views_sta.py", ["--lib", bad, "--cell", CELL, "--out", self.d("views_sta") / "r4"],
                   "not finite", "values nan")

    # views_verilog -------------------------------------------------------------------------
    def test_views_verilog_view_removed(self):
        gone = self.d("views_verilog") / "gone.v"
        self.fails("views_verilog", "views_verilog.py", ["--cell", CELL, "--check", "--view", gone],
                   "no Verilog view", gone)

    def test_views_verilog_view_cut(self):
        bad = cut_before(ROOT / "views" / f"{CELL}.v", self.d("views_verilog") / "cut.v", "parameter real")
        self.fails("views_verilog", "views_verilog.py", ["--cell", CELL, "--check", "--view", bad], bad, "parameters")

    # views_regen ---------------------------------------------------------------------------
    def test_views_regen_committed_view_removed(self):
        gone = self.d("views_regen") / "gone.lib"
        self.fails("views_regen", "views_regen.py", ["--lib", gone, "--regenerated", ROOT / "views" / f"{CELL}_typ.lib"],
                   "no committed view", gone)

    def test_views_regen_regenerated_view_cut(self):
        bad = cut(ROOT / "views" / f"{CELL}_typ.lib", self.d("views_regen") / "cut.lib")
        self.fails("views_regen", "views_regen.py", ["--lib", ROOT / "views" / f"{CELL}_typ.lib", "--regenerated", bad],
                   bad, "(cut short)")

    # views_resim / views_indep (they stop at the view, before any simulation) ------------------
    def test_views_resim_view_removed(self):
        gone = self.d("views_resim") / "gone.lib"
        self.fails("views_resim", "views_resim.py", ["--lib", gone, "--cell", CELL, "--corner", "typ",
                                                     "--out", self.d("views_resim") / "r1"], "no Liberty view", gone)

    def test_views_resim_view_levels_exchanged(self):
        bad = CASE / "cml_buf_x1_typ_levels_exchanged.lib"
        self.fails("views_resim", "views_resim.py", ["--lib", bad, "--cell", CELL, "--corner", "typ",
                                                     "--out", self.d("views_resim") / "r2"], "do not rise from VL to VH")

    def test_views_indep_view_removed(self):
        gone = self.d("views_indep") / "gone.lib"
        self.fails("views_indep", "views_indep.py", ["--lib", gone, "--cell", CELL, "--corner", "typ",
                                                     "--out", self.d("views_indep") / "r1"], "no Liberty view", gone)

    def test_views_indep_view_cut(self):
        bad = cut(ROOT / "views" / f"{CELL}_typ.lib", self.d("views_indep") / "cut.lib")
        self.fails("views_indep", "views_indep.py", ["--lib", bad, "--cell", CELL, "--corner", "typ",
                                                     "--out", self.d("views_indep") / "r2"], bad, "(cut short)")

    # views_bits ----------------------------------------------------------------------------
    def test_views_bits_analog_bits_removed(self):
        d = self.d("views_bits")
        empty = d / "bench_none"
        empty.mkdir(exist_ok=True)
        self.fails("views_bits", "views_bits.py", ["--cell", CELL, "--rate", "5", "--bits-dir", empty, "--out", d / "r1"],
                   "no bits file", empty / "bits_5.txt")

    def test_views_bits_analog_bits_cut(self):
        import prbs
        d = self.d("views_bits")
        bench = d / "bench_cut"
        bench.mkdir(exist_ok=True)
        bits = [str(b) for b in prbs.spec_bits()]          # a non-inverting cell's analog bits, cut in half
        (bench / "bits_5.txt").write_text("".join(b + "\n" for b in bits[:len(bits) // 2]))
        self.fails("views_bits", "views_bits.py", ["--cell", CELL, "--rate", "5", "--bits-dir", bench, "--out", d / "r2"],
                   f"{len(bits)} Verilog bits, {len(bits) // 2} analog bits")

    def test_views_bits_results_not_json(self):
        d = self.d("views_bits")
        bench = d / "bench_json"
        bench.mkdir(exist_ok=True)
        (bench / "results.json").write_text('{"max_rate_gbps": 9.5, "cell"')
        self.fails("views_bits", "views_bits.py", ["--cell", CELL, "--rate", "max", "--bits-dir", bench, "--out", d / "r3"],
                   bench / "results.json", "no max_rate_gbps")

    # block (run_block.py): the flow step stops at its inputs, before ORFS runs ---------------
    def block_args(self, lef=None, gds=None):
        c = ts.cell_subject(CELL)
        return (["--work", self.d("block") / "work", "--cells", *MASTERS, "--gates", "flow",
                 "--lef", *(lef or [ROOT / "views" / f"{m}.lef" for m in MASTERS]),
                 "--gds", *(gds or [c["gds"]] * 3), "--lib", *libs(), "--cdl", *cdls(), "--spice", *cdls()])

    def test_block_lef_removed(self):
        gone = self.d("block") / "gone.lef"
        lefs = [ROOT / "views" / f"{MASTERS[0]}.lef", gone, ROOT / "views" / f"{MASTERS[2]}.lef"]
        rc, out = run("block/run_block.py", *self.block_args(lef=lefs))
        line = self.assertFails("block", rc, out, "flow")
        self.assertIn(f"FAIL flow: missing input {gone}", out)
        print(f"\n{self.id().rsplit('.', 1)[-1]}: {line}")

    def test_block_lef_cut(self):
        bad = cut(ROOT / "views" / f"{MASTERS[1]}.lef", self.d("block") / "cut.lef", n=1000)
        lefs = [ROOT / "views" / f"{MASTERS[0]}.lef", bad, ROOT / "views" / f"{MASTERS[2]}.lef"]
        rc, out = run("block/run_block.py", *self.block_args(lef=lefs))
        line = self.assertFails("block", rc, out, "flow")
        self.assertIn(f"FAIL flow: LEF {bad}: MACRO {MASTERS[1]} has no END", out)
        print(f"\n{self.id().rsplit('.', 1)[-1]}: {line}")

    def test_block_gds_cut(self):
        c = ts.cell_subject(CELL)
        bad = cut(c["gds"], self.d("block") / "cut.gds")
        rc, out = run("block/run_block.py", *self.block_args(gds=[c["gds"], bad, c["gds"]]))
        self.assertFails("block", rc, out, "flow")
        self.assertIn(f"FAIL flow: cannot read GDS {bad}", out)

    # place / nobuf / crossing (openroad -python on a database) --------------------------------
    def odb_cases(self, gate, script):
        d = self.d(gate)
        gone = d / "gone.odb"
        self.fails(gate, f"block/{script}", ["--odb", gone], "no database", gone, openroad=True)
        odb = small_odb()
        bad = cut(odb, d / "cut.odb")
        self.fails(gate, f"block/{script}", ["--odb", bad], "cannot read database", bad, openroad=True)

    def test_place_database_removed_or_cut(self):
        self.odb_cases("place", "placed.py")

    def test_nobuf_database_removed_or_cut(self):
        self.odb_cases("nobuf", "nobuf.py")

    def test_crossing_database_removed_or_cut(self):
        self.odb_cases("crossing", "crossing.py")

    # sta_power -----------------------------------------------------------------------------
    def sta_power_args(self, netlist, lib_list, out):
        return ["--netlist", netlist, "--top", "t", "--kit-lib", kit_lib(), "--lib", *lib_list,
                "--masters", *MASTERS, "--out", out]

    def test_sta_power_netlist_removed(self):
        d = self.d("sta_power")
        gone = d / "gone.v"
        self.fails("sta_power", "block/sta_power.py", self.sta_power_args(gone, libs(), d / "r1"), "no netlist", gone)

    def test_sta_power_liberty_cut(self):
        d = self.d("sta_power")
        v = d / "t.v"
        v.write_text(f"module t (a);\n  input a;\nendmodule\n")
        bad = cut(libs()[1], d / "cut.lib")
        self.fails("sta_power", "block/sta_power.py", self.sta_power_args(v, [libs()[0], bad, libs()[2]], d / "r2"),
                   bad, "(cut short)")

    # timing --------------------------------------------------------------------------------
    def timing_args(self, results, out):
        return ["--results", results, "--kit-lib", kit_lib(), "--lib", *libs(), "--masters", *MASTERS,
                "--netlist", *cdls(), "--out", out]

    def test_timing_results_removed(self):
        d = self.d("timing")
        res = d / "results_none"
        res.mkdir(exist_ok=True)
        self.fails("timing", "block/timing.py", self.timing_args(res, d / "r1"), "no database", res / "6_final.odb")

    def test_timing_spef_cut(self):
        d = self.d("timing")
        res = d / "results_cut"
        res.mkdir(exist_ok=True)
        shutil.copy(small_odb(), res / "6_final.odb")
        (res / "6_final.sdc").write_text("create_clock -name link_ui -period 0.1\n")
        cut_before(SPEF, res / "6_final.spef", "*END")
        self.fails("timing", "block/timing.py", self.timing_args(res, d / "r2"),
                   res / "6_final.spef", "2 *D_NET, 1 *END")

    # the gate scripts, all of them ---------------------------------------------------------
    def test_every_gate_script_is_covered(self):
        """Every script of signoff/ and signoff/block/ whose main goes through gatelib's gate_main
        or run_gate (a gate; the list writer deliverables.py and the damage tool excepted) has a
        test here that removes its input and one that garbles it (test_<gate>_..., a method
        covering both counts for both)."""
        tools = {"deliverables.py", "damage.py"}
        scripts = {}
        for p in sorted([*(ROOT / "signoff").glob("*.py"), *(ROOT / "signoff" / "block").glob("*.py")]):
            text = p.read_text()
            if p.name in tools or p.name in ("gatelib.py", "odbargs.py") or "def main(" not in text:
                continue
            m = re.search(r'^GATE = "(\w+)"', text, re.M)
            gate = m.group(1) if m else {"template.py": "template", "reports_check.py": "reports",
                                         "readme_template.py": "readme", "run_block.py": "block"}.get(p.name)
            if re.search(r"gate_main\(|run_gate\(|odbargs\.main\(", text):
                self.assertIsNotNone(gate, f"{p.name}: a gate without a GATE name")
                scripts[p.relative_to(ROOT / "signoff")] = gate
        self.assertGreaterEqual(len(scripts), 23, scripts)
        names = [n for n in dir(self) if n.startswith("test_")]
        for script, gate in sorted(scripts.items()):
            with self.subTest(script=str(script)):
                mine = [n for n in names if n.startswith(f"test_{gate}_")]
                removed = [n for n in mine if "removed" in n]
                garbled = [n for n in mine if "removed" not in n or "_or_" in n]
                self.assertTrue(removed, f"{script} ({gate}): no test that removes its input")
                self.assertTrue(garbled, f"{script} ({gate}): no test that garbles its input")


class BlockLogs(unittest.TestCase):
    """The block gate's route and power steps on the flow's logs: the logs missing, or cut short."""

    def gate(self, name, logs):
        d = DIR / "blocklogs" / name / str(len(logs))
        if d.exists():
            shutil.rmtree(d)
        d.mkdir(parents=True)
        for stem, text in logs.items():
            (d / f"{stem}.log").write_text(text)
        import run_block
        b = run_block.Block.__new__(run_block.Block)
        b.logs = b.reports = d
        with self.assertRaises(run_block.GateFail) as cm:
            getattr(b, f"{name}_gate")()
        self.assertEqual(cm.exception.gate, name)
        return str(cm.exception)

    def test_route_logs_removed(self):
        print("\nroute, no logs: " + self.gate("route", {}))

    def test_route_log_cut_before_the_join(self):
        said = self.gate("route", {"5_1_grt": "abut_nets.tcl: 2 pins left to abutment\n",
                                   "5_2_route": "[INFO DRT-0199]   Number of violations = 0.\n"})
        self.assertIn("no join in 5_2_route.log", said)

    def test_power_logs_removed(self):
        said = self.gate("power", {})
        self.assertIn("floorplan: no power check", said)

    def test_power_final_log_cut(self):
        floor = ("pdn_post.tcl: 6 rail runs of 4 blocks joined to the followpins\n"
                 "[INFO PSM-0040] All shapes on net VDD are connected.\n"
                 "[INFO PSM-0040] All shapes on net VSS are connected.\n"
                 "pdn_post.tcl: check_power_grid passed on VDD and VSS\n")
        said = self.gate("power", {"2_4_floorplan_pdn": floor,
                                   "6_report": "[INFO PSM-0040] All shapes on net VDD are connected.\n"})
        self.assertIn("final: no PSM-0040", said)


class Wrapper(unittest.TestCase):
    """gatelib.run_gate: one FAIL line naming the gate and what failed, exit status 1."""

    def verdict(self, fn, **kw):
        out, err = io.StringIO(), io.StringIO()
        with redirect_stdout(out), redirect_stderr(err):
            rc = g.run_gate("probe", fn, needs_kit=False, **kw)
        lines = [ln for ln in out.getvalue().splitlines() if re.match(r"(PASS|FAIL) probe: ", ln)]
        self.assertEqual(len(lines), 1, out.getvalue())
        self.assertEqual(out.getvalue().strip().splitlines()[-1], lines[0])
        return rc, lines[0]

    def test_uncaught_exceptions_fail_naming_what(self):
        def index_error():
            return [][1]

        def missing():
            return pathlib.Path("/nonexistent/x.lef").read_text()

        def exits():
            sys.exit(1)

        def says_fail():
            raise SystemExit("FAIL probe: the step's own reason")

        def number():
            return float("0.81x")

        def bad_args():
            ap = g.ArgumentParser()
            ap.add_argument("--lib", required=True)
            ap.parse_args([])

        def no_message():
            return None

        for fn, words in ((index_error, ["IndexError", "tests/test_garbled_inputs.py"]),
                          (missing, ["cannot open /nonexistent/x.lef", "No such file"]),
                          (exits, ["exit status 1 before its verdict"]),
                          (says_fail, ["the step's own reason"]),
                          (number, ["ValueError", "0.81x"]),
                          (bad_args, ["arguments:", "--lib"]),
                          (no_message, ["no verdict"])):
            with self.subTest(fn=fn.__name__):
                rc, line = self.verdict(fn)
                self.assertEqual(rc, 1, line)
                self.assertTrue(line.startswith("FAIL probe: "), line)
                for w in words:
                    self.assertIn(w, line)

    def test_a_pass_is_one_pass_line(self):
        rc, line = self.verdict(lambda: "all read")
        self.assertEqual(rc, 0)
        self.assertTrue(line.startswith("PASS probe: all read"), line)


if __name__ == "__main__":
    unittest.main()
