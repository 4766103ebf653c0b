"""bench/kit_compare.py: reports/kit_compare.tsv regenerated equals the committed one.

Runs after `make`: it reads build/pex/cml_buf_x1/cml_buf_x1.spice (the extracted netlist `make`
writes) next to the committed reports/datasheet.tsv and views/ (which `make` checks against the
build). Needs the kit: without it the test prints `nokit` and fails (never a skip). About 35 s
(28 ngspice runs, at most 2 at a time, one thread each); the run time is printed.

- regenerated vs committed: the same `#` lines, columns and rows (cell, corner, source); every
  number, also inside a text cell, within spec limits.views_rel; the rest of the text equal.
- the rows it must hold: at every spec corner cml_buf_x1 `datasheet` and `liberty` and
  sg13g2_buf_1/2/4 `liberty`; at typ also cml_buf_x1 `ngspice_pex` and sg13g2_buf_1/2/4
  `ngspice_sch`; nothing else.
- the look-up figures, from their sources here: areas from the LEF SIZE lines (ours, the kit's),
  load = cml_buf_x1's inp capacitance in its Liberty, cml_buf_x1's power = VDD * tail_ua of
  reports/datasheet.tsv, energy per bit = power / max rate.
"""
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
import pitail_spec as spec  # noqa: E402
import datasheet  # noqa: E402
import liberty  # noqa: E402

CELL = "cml_buf_x1"
KIT_CELLS = ("sg13g2_buf_1", "sg13g2_buf_2", "sg13g2_buf_4")
SIM_CORNERS = ("typ",)
COMMITTED = ROOT / "reports" / "kit_compare.tsv"
RUN = ROOT / "build" / "test_kit_compare"
FRESH = RUN / "kit_compare.tsv"
NETLIST = ROOT / "build" / "pex" / CELL / f"{CELL}.spice"
NUM = re.compile(r"[-+]?(?:\d+\.\d*|\.\d+|\d+)(?:[eE][-+]?\d+)?")


def read(path):
    lines = pathlib.Path(path).read_text().splitlines()
    comments = [ln for ln in lines if ln.startswith("#")]
    body = [ln for ln in lines if ln.strip() and not ln.startswith("#")]
    rows = list(csv.DictReader(body, delimiter="\t"))
    head = body[0].split("\t") if body else []
    return comments, head, {(r["cell"], r["corner"], r["source"]): r for r in rows}, len(rows)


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
        if not NETLIST.is_file():
            cls.problem = f"{NETLIST} missing: run `make` first"
            return
        RUN.mkdir(parents=True, exist_ok=True)
        jobs = str(min(2, os.cpu_count() or 1))
        t = time.monotonic()
        p = subprocess.run([spec.python_exe(), str(ROOT / "bench" / "kit_compare.py"), "--out",
                            str(FRESH), "--run", str(RUN / "run"), "--jobs", jobs],
                           capture_output=True, text=True, cwd=ROOT)
        cls.secs = time.monotonic() - t
        (RUN / "log.txt").write_text(p.stdout + p.stderr)
        if p.returncode != 0:
            cls.problem = f"kit_compare.py exit {p.returncode}; see {RUN / 'log.txt'}"
            return
        print(f"\nkit_compare.py: {cls.secs:.1f} s (jobs {jobs})", file=sys.stderr)
        cls.rel = float(spec.load()["limits"]["views_rel"])
        cls.old = read(COMMITTED)
        cls.new = read(FRESH)

    def setUp(self):
        if self.problem:
            self.fail(self.problem)

    def test_regenerated_equals_committed(self):
        oc, oh, orows, on = self.old
        nc, nh, nrows, nn = self.new
        self.assertEqual(oh, nh, "columns")
        self.assertEqual(on, len(orows), "a (cell, corner, source) twice in the committed report")
        self.assertEqual(nn, len(nrows), "a (cell, corner, source) twice in the regenerated report")
        self.assertEqual(sorted(orows), sorted(nrows), "rows")
        self.assertEqual(len(oc), len(nc), "comment lines")
        bad = [r for a, b in zip(oc, nc) if (r := differ(a, b, self.rel))]
        for key in sorted(orows):
            for col in oh:
                r = differ(orows[key][col], nrows[key][col], self.rel)
                if r:
                    bad.append(f"{key} {col}: {r}")
        self.assertEqual(bad, [], "committed reports/kit_compare.tsv differs from the regenerated one")

    def test_rows_it_should_hold(self):
        _, head, rows, _ = self.old
        for col in ("cell", "corner", "source", "area_um2", "delay_ps", "power_uw", "fj_per_bit"):
            self.assertIn(col, head)
        want = set()
        for corner in spec.load()["corners"]:
            want |= {(CELL, corner, "datasheet"), (CELL, corner, "liberty")}
            want |= {(k, corner, "liberty") for k in KIT_CELLS}
            if corner in SIM_CORNERS:
                want |= {(CELL, corner, "ngspice_pex")} | {(k, corner, "ngspice_sch") for k in KIT_CELLS}
        self.assertEqual(set(rows), want)
        self.assertLessEqual(len(rows), 15, "the report is meant to stay short")
        for key, r in rows.items():
            self.assertGreater(float(r["delay_ps"]), 0.0, key)
            self.assertGreater(float(r["area_um2"]), 0.0, key)
            if key[2] != "liberty" or key[0] != CELL:
                self.assertGreater(float(r["power_uw"]), 0.0, key)
                self.assertGreater(float(r["fj_per_bit"]), 0.0, key)

    def test_lookup_figures(self):
        _, _, rows, _ = self.old
        s = spec.load()
        kit_lef = spec.kit_root() / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"
        ours = datasheet.lef_area(ROOT / "views" / f"{CELL}.lef", CELL)
        with open(ROOT / "reports" / "datasheet.tsv", newline="") as f:
            ds = {(r["cell"], r["corner"]): r for r in csv.DictReader(f, delimiter="\t")}
        for (cell, corner, source), r in rows.items():
            area = ours if cell == CELL else datasheet.lef_area(kit_lef, cell)
            self.assertAlmostEqual(float(r["area_um2"]), area, delta=self.rel * area, msg=(cell, corner, source))
            lib = liberty.read(ROOT / "views" / f"{CELL}_{corner}.lib")
            self.assertEqual(lib.attr("capacitive_load_unit"), ["1", "pf"])
            c_ff = liberty.pin_caps(liberty.cell(lib, CELL))["inp"]["capacitance"] * 1000.0
            self.assertAlmostEqual(float(r["load_ff"]), c_ff, delta=self.rel * c_ff, msg=(cell, corner, source))
            if source == "datasheet":
                d = ds[(CELL, corner)]
                p = float(s["corners"][corner]["vdd"]) * float(d["tail_ua"])
                self.assertAlmostEqual(float(r["power_uw"]), p, delta=self.rel * p)
                self.assertAlmostEqual(float(r["delay_ps"]), float(d["delay_ps"]),
                                       delta=self.rel * float(d["delay_ps"]))
                self.assertEqual(float(r["max_rate_gbps"]), float(d["max_rate_gbps"]))
                e = float(r["power_uw"]) / float(r["max_rate_gbps"])
                self.assertAlmostEqual(float(r["fj_per_bit"]), e, delta=self.rel * e)
            if source == "liberty" and cell != CELL:
                e = float(r["power_uw"]) / float(r["rate_gbps"])
                self.assertAlmostEqual(float(r["fj_per_bit"]), e, delta=self.rel * e)


if __name__ == "__main__":
    unittest.main()
