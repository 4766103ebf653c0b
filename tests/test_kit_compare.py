"""bench/kit_compare.py: reports/kit_compare.tsv regenerated equals the committed one.

Runs after `make`: it reads build/pex/<c>/<c>.spice (the extracted netlists `make` writes) of
every cml_buf_* recipe cell next to the committed reports/datasheet.tsv and views/ (which `make`
checks against the build). Needs the kit: without it the test prints `nokit` and fails (never a
skip). About 5 min (119 ngspice runs, at most 2 at a time, one thread each; cml_buf_x4's
extracted netlist takes some 50 s per PRBS run); the run time is printed.

- regenerated vs committed: the same `#` lines, columns and rows (group, cell, corner, source);
  every number, also inside a text cell, within spec limits.views_rel; the rest of the text equal.
- the rows it must hold (want_rows): one group per cml_buf_* recipe cell at every spec corner,
  with the cell's `datasheet` and `liberty` rows and a `liberty` row for every kit buffer that
  fits the group's load (kit_compare.fits on the capacitances read here: the group cell's inp in
  its Liberty, pin A and max_capacitance in the kit Liberty); at typ also the cell's `ngspice_pex`
  and those kit buffers' `ngspice_sch`; nothing else.
- the look-up figures (lookup_problems), from their sources here: areas from the LEF SIZE lines
  (ours, the kit's), load = the group cell's inp capacitance in its Liberty, cin_ff = the row
  cell's own input capacitance, our power = power_uw of reports/datasheet.tsv (VDD * tail_ua in
  a datasheet without it; the liberty row: the Liberty's cell_leakage_power, when it has one),
  energy per bit = power / rate.
- Limits (no simulation, reads the committed table): each check above one step past its limit
  fails, and the case names the check that catches it.
"""
import copy
import csv
import os
import pathlib
import re
import subprocess
import sys
import time
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "spec"))
sys.path.insert(0, str(ROOT / "signoff"))
import pitail_spec as spec  # noqa: E402
import testsupport  # noqa: E402
import datasheet  # noqa: E402
import kit_compare  # noqa: E402
import liberty  # noqa: E402

SIM_CORNERS = ("typ",)
COMMITTED = ROOT / "reports" / "kit_compare.tsv"
VIEWS = ROOT / "views"
DATASHEET = ROOT / "reports" / "datasheet.tsv"
PEX = ROOT / "build" / "pex"
RUN = ROOT / "build" / "test_kit_compare"
NUM = re.compile(r"[-+]?(?:\d+\.\d*|\.\d+|\d+)(?:[eE][-+]?\d+)?")


def cells():
    return sorted((n for n in spec.recipes() if n.startswith("cml_buf_")),
                  key=lambda n: spec.cell_datasheet(n)["drive"])


def read(path):
    lines = pathlib.Path(path).read_text().splitlines()
    comments = [ln for ln in lines if ln.startswith("#")]
    body = [ln for ln in lines if ln.strip() and not ln.startswith("#")]
    rows = list(csv.DictReader(body, delimiter="\t"))
    head = body[0].split("\t") if body else []
    if "group" not in head:
        raise AssertionError(f"{path}: no `group` column (an older table): regenerate it with bench/kit_compare.py")
    return comments, head, {(r["group"], r["cell"], r["corner"], r["source"]): r for r in rows}, len(rows)


def differ(a, b, rel):
    """None when text a and b are equal but for numbers within rel; else a reason."""
    ta, tb = NUM.split(a), NUM.split(b)
    na, nb = [float(x) for x in NUM.findall(a)], [float(x) for x in NUM.findall(b)]
    if ta != tb or len(na) != len(nb):
        return f"{a!r} vs {b!r}"
    for x, y in zip(na, nb):
        if abs(x - y) > rel * max(abs(x), abs(y)):
            return f"{a!r} vs {b!r}: {x} and {y} more than {rel:.0%} apart"
    return None


def our_lib(cell, corner):
    """(cell group, leakage power unit in uW) of our Liberty."""
    lib = liberty.read(VIEWS / f"{cell}_{corner}.lib")
    if lib.attr("capacitive_load_unit") != ["1", "pf"]:
        raise AssertionError(f"{cell} {corner}: Liberty capacitance unit not pf")
    return liberty.cell(lib, cell), liberty.unit_value(lib.attr("leakage_power_unit")) * 1e6


def capacitances():
    """{(cell, corner): (input capacitance fF, output max_capacitance fF or None)}: ours (inp)
    from views/, the kit buffers (A) from the kit Liberty of the corner."""
    out = {}
    for corner in spec.load()["corners"]:
        for c in cells():
            out[(c, corner)] = (liberty.pin_caps(our_lib(c, corner)[0])["inp"]["capacitance"] * 1000.0, None)
        klib = kit_compare.kit_liberty(corner)[1]
        if klib.attr("capacitive_load_unit") != ["1", "pf"]:
            raise AssertionError("kit Liberty capacitance unit not pf")
        for k in kit_compare.KIT_BUFFERS:
            kc = liberty.cell(klib, k)
            outp = [p for p in kc.find("pin") if p.attr("direction") == "output"][0]
            out[(k, corner)] = (liberty.pin_caps(kc)["A"]["capacitance"] * 1000.0,
                                float(outp.attr("max_capacitance")) * 1000.0)
    return out


def want_rows(caps):
    """The (group, cell, corner, source) rows the comparison rule asks for."""
    want = set()
    for corner in spec.load()["corners"]:
        for c in cells():
            load = caps[(c, corner)][0]
            kit = [k for k in kit_compare.KIT_BUFFERS if kit_compare.fits(caps[(k, corner)][0], load,
                                                                          caps[(k, corner)][1])]
            want |= {(c, c, corner, "datasheet"), (c, c, corner, "liberty")}
            want |= {(c, k, corner, "liberty") for k in kit}
            if corner in SIM_CORNERS:
                want |= {(c, c, corner, "ngspice_pex")} | {(c, k, corner, "ngspice_sch") for k in kit}
    return want


def row_problems(rows, want):
    return ([f"missing {k}" for k in sorted(want - set(rows))]
            + [f"not wanted {k}" for k in sorted(set(rows) - want)])


def lookup_problems(rows, caps, rel):
    """Every look-up figure of the table against its source, within rel."""
    s = spec.load()
    kit_lef = spec.kit_root() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"
    with open(DATASHEET, newline="") as f:
        ds = {(r["cell"], r["corner"]): r for r in csv.DictReader((ln for ln in f if not ln.startswith("#")),
                                                                  delimiter="\t")}
    bad = []

    def near(key, col, want):
        got = float(rows[key][col])
        if abs(got - want) > rel * abs(want):
            bad.append(f"{key} {col}: {got} against {want:g} from its source")

    for key, r in rows.items():
        group, cell, corner, source = key
        ours = cell == group
        area = datasheet.lef_area(VIEWS / f"{cell}.lef", cell) if ours else datasheet.lef_area(kit_lef, cell)
        near(key, "area_um2", area)
        near(key, "load_ff", caps[(group, corner)][0])
        near(key, "cin_ff", caps[(cell, corner)][0])
        vdd = float(s["corners"][corner]["vdd"])
        if source == "datasheet":
            d = ds[(cell, corner)]
            near(key, "power_uw", float(d["power_uw"]) if "power_uw" in d else vdd * float(d["tail_ua"]))
            near(key, "delay_ps", float(d["delay_ps"]))
            near(key, "max_rate_gbps", float(d["max_rate_gbps"]))
        if source == "liberty" and ours:
            c, leak_uw = our_lib(cell, corner)
            if c.attr("cell_leakage_power") is not None:
                near(key, "power_uw", float(c.attr("cell_leakage_power")) * leak_uw)
            elif r["power_uw"] != "-":
                bad.append(f"{key} power_uw: {r['power_uw']} without a cell_leakage_power")
        if source in ("datasheet", "liberty") and r["power_uw"] != "-":
            rate = float(r["max_rate_gbps"] if source == "datasheet" else r["rate_gbps"])
            near(key, "fj_per_bit", float(r["power_uw"]) / rate)
    return bad


class KitCompare(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.problem = None
        try:
            spec.kit_root()
        except spec.NoKit as e:
            print(e, file=sys.stderr)
            print("nokit")
            cls.problem = "nokit"
            return
        missing = [str(PEX / c / f"{c}.spice") for c in cells() if not (PEX / c / f"{c}.spice").is_file()]
        if missing:
            cls.problem = f"{' '.join(missing)} missing: run `make` first"
            return
        RUN.mkdir(parents=True, exist_ok=True)
        jobs = str(min(2, os.cpu_count() or 1))
        t = time.monotonic()
        p = subprocess.run([spec.python_exe(), str(ROOT / "bench" / "kit_compare.py"), "--out",
                            str(RUN / "kit_compare.tsv"), "--run", str(RUN / "run"), "--jobs", jobs,
                            "--views", str(VIEWS), "--datasheet", str(DATASHEET), "--pex", str(PEX)],
                           capture_output=True, text=True, cwd=ROOT)
        cls.secs = time.monotonic() - t
        (RUN / "log.txt").write_text(p.stdout + p.stderr)
        if p.returncode != 0:
            cls.problem = f"kit_compare.py exit {p.returncode}; see {RUN / 'log.txt'}"
            return
        print(f"\nkit_compare.py: {cls.secs:.1f} s (jobs {jobs})", file=sys.stderr)
        cls.rel = float(spec.load()["limits"]["views_rel"])
        cls.old = read(COMMITTED)
        cls.new = read(RUN / "kit_compare.tsv")

    def setUp(self):
        if self.problem:
            self.fail(self.problem)

    def test_regenerated_equals_committed(self):
        oc, oh, orows, on = self.old
        nc, nh, nrows, nn = self.new
        self.assertEqual(oh, nh, "columns")
        self.assertEqual(on, len(orows), "a (group, cell, corner, source) twice in the committed report")
        self.assertEqual(nn, len(nrows), "a (group, cell, corner, source) twice in the regenerated report")
        self.assertEqual(sorted(orows), sorted(nrows), "rows")
        self.assertEqual(len(oc), len(nc), "comment lines")
        bad = [r for a, b in zip(oc, nc) if (r := differ(a, b, self.rel))]
        for key in sorted(orows):
            for col in oh:
                r = differ(orows[key][col], nrows[key][col], self.rel)
                if r:
                    bad.append(f"{key} {col}: {r}")
        self.assertEqual(bad, [], "committed reports/kit_compare.tsv differs from the regenerated one")


class Committed(unittest.TestCase):
    """The committed table alone (no simulation): its rows, its look-up figures, and each check
    one step past its limit."""

    @classmethod
    def setUpClass(cls):
        testsupport.require_kit()
        cls.rel = float(spec.load()["limits"]["views_rel"])
        cls.caps = capacitances()
        _, cls.head, cls.rows, cls.n = read(COMMITTED)

    def test_rows_it_should_hold(self):
        for col in ("group", "cell", "corner", "source", "area_um2", "cin_ff", "load_ff", "delay_ps",
                    "power_uw", "fj_per_bit"):
            self.assertIn(col, self.head)
        self.assertEqual(self.n, len(self.rows), "a (group, cell, corner, source) twice")
        self.assertEqual(row_problems(self.rows, want_rows(self.caps)), [])
        self.assertEqual({k[0] for k in self.rows}, set(cells()), "a group for every drive")
        for key, r in self.rows.items():
            self.assertGreater(float(r["delay_ps"]), 0.0, key)
            self.assertGreater(float(r["area_um2"]), 0.0, key)
            if r["power_uw"] == "-":        # only our liberty row, without a cell_leakage_power
                self.assertEqual((key[1], key[3]), (key[0], "liberty"), key)
                continue
            self.assertGreater(float(r["power_uw"]), 0.0, key)
            if r["max_rate_gbps"] != "0":      # a kit buffer failing every rate has no energy/bit
                self.assertGreater(float(r["fj_per_bit"]), 0.0, key)

    def test_lookup_figures(self):
        self.assertEqual(lookup_problems(self.rows, self.caps, self.rel), [])

    # ---- one step past each limit: must fail
    def test_fit_rule_limits(self):
        c = 10.0
        self.assertTrue(kit_compare.fits(c, c, c), "at both limits the kit buffer fits")
        for cin, load, cmax in ((c * (1 + 1e-9), c, 2 * c), (c / 2, c * (1 + 1e-9), c)):
            self.assertFalse(kit_compare.fits(cin, load, cmax),
                             f"caught by kit_compare.fits: C_in {cin}, C_L {load}, max {cmax}")

    def test_rows_one_step_past(self):
        """A group's load one step below the largest fitting kit buffer's C_in (that row now not
        wanted), or at the smallest unfitting one's (a row missing): caught by row_problems."""
        want = want_rows(self.caps)
        for corner in spec.load()["corners"]:
            for g in cells():
                load = self.caps[(g, corner)][0]
                fit = [self.caps[(k, corner)][0] for k in kit_compare.KIT_BUFFERS
                       if (g, k, corner, "liberty") in want]
                unfit = [self.caps[(k, corner)][0] for k in kit_compare.KIT_BUFFERS
                         if (g, k, corner, "liberty") not in want]
                for step in ([max(fit) * (1 - 1e-9)] if fit else []) + ([min(unfit)] if unfit else []):
                    caps = dict(self.caps)
                    caps[(g, corner)] = (step, None)
                    self.assertNotEqual(row_problems(self.rows, want_rows(caps)), [],
                                        f"caught by row_problems: {g} {corner} C_L {step} instead of {load}")
        rows = dict(self.rows)
        rows.pop(sorted(k for k in rows if k[1] in kit_compare.KIT_BUFFERS)[0])
        self.assertNotEqual(row_problems(rows, want), [], "caught by row_problems: a kit row dropped")

    def test_lookup_one_step_past(self):
        """Each look-up column of one row moved just past views_rel: caught by lookup_problems."""
        f = 1 + 1.001 * self.rel
        for col in ("area_um2", "load_ff", "cin_ff", "power_uw", "delay_ps", "fj_per_bit"):
            key = next(k for k, r in self.rows.items() if r[col] not in ("-", "")
                       and (col != "delay_ps" or k[3] == "datasheet")
                       and (col not in ("power_uw", "fj_per_bit") or k[3] in ("datasheet", "liberty")))
            rows = copy.deepcopy(self.rows)
            rows[key][col] = repr(float(rows[key][col]) * f)
            self.assertNotEqual(lookup_problems(rows, self.caps, self.rel), [],
                                f"caught by lookup_problems: {key} {col} x{f}")

    def test_differ_one_step_past(self):
        rel = self.rel                         # differ measures against the larger number
        self.assertIsNone(differ("a 1.000 b", f"a {1 / (1 - 0.999 * rel):.6f} b", rel))
        self.assertIsNotNone(differ("a 1.000 b", f"a {1 / (1 - 1.001 * rel):.6f} b", rel),
                             "caught by differ: a number just past views_rel")
        self.assertIsNotNone(differ("a 1.0 b", "a 1.0 c", rel), "caught by differ: text differs")


if __name__ == "__main__":
    unittest.main()
