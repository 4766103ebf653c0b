"""The LVS gate alone fails a cell's netlist whose interface or one device size differs.

The `.SUBCKT` line is the cell's interface wherever the cell is instantiated by position; the
kit's deck pairs pins by name, so the lvs gate compares that line with the interface the cell
declares (its Verilog model cells/<cell>/<cell>.v). A device size is compared by the kit's setup,
which matches a W or L moved by 1e-6 relative and fails one moved by 2e-6 (the ngspice and LVS
facts of the project's toolchain notes).

- HandedOver: the five copies of cml_buf_x1's CDL in tests/fixtures/c-lvs-ports/ (expected.tsv
  says what each changes) against cml_buf_x1 as `make` builds it: each must FAIL lvs, the
  port-order copies as a wrong order, the size copies as a netlist mismatch.
- EveryCell: for every cell of the library, copies of its hand CDL written here: two ports
  exchanged in the `.SUBCKT` line (inp/inn, outp/outn, vbias/VDD), the pair's MN1 W and the
  tail's MT L each moved 2e-6 relative over and under (just past the setup's tolerance): each
  must FAIL lvs alone. The other side of the size limit: MN1's W moved 0.5e-6 relative (inside the
  tolerance) must PASS, and so must the unchanged CDL (make's own lvs run of it is read, not run
  again: build/signoff/<cell>/lvs/lvs_summary.json).
Needs the kit and the cells as `make` builds them; without the kit `nokit`, a failure.
"""
import concurrent.futures as cf
import json
import os
import pathlib
import re
import subprocess
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "spec"))
import pitail_spec as spec  # noqa: E402

CASE = ROOT / "tests" / "fixtures" / "c-lvs-ports"
OUT = ROOT / "build" / "tests" / "lvs_ports"
SWAPS = (("inp", "inn"), ("outp", "outn"), ("vbias", "VDD"))
PAST = 2e-6      # relative size change just past the kit setup's tolerance
INSIDE = 0.5e-6  # relative size change inside it
ORDER = "netlists match by name but the port order is not the interface"
MISMATCH = "netlists don't match"


def library():
    return sorted(p.parent.name for p in (ROOT / "cells").glob("*/recipe.toml"))


def lvs(cell, cdl, out):
    """The lvs gate as make runs it, in its own TMPDIR: (exit code, closing line, output)."""
    tmp = out.parent / (out.name + ".tmp")
    tmp.mkdir(parents=True, exist_ok=True)
    gds = ROOT / "build" / "cells" / cell / f"{cell}.gds"
    p = subprocess.run([spec.python_exe(), str(ROOT / "signoff" / "lvs.py"), "--gds", str(gds), "--cdl", str(cdl),
                        "--top", cell, "--out", str(out)], cwd=ROOT, capture_output=True, text=True,
                       env=dict(os.environ, TMPDIR=str(tmp)), stdin=subprocess.DEVNULL)
    lines = [ln for ln in p.stdout.splitlines() if ln.startswith(("PASS lvs:", "FAIL lvs:"))]
    return p.returncode, (lines[-1] if lines else ""), p.stdout + p.stderr


def swap_ports(text, cell, a, b):
    """The CDL with ports a and b exchanged in its `.SUBCKT cell` line, the body unchanged."""
    m = re.search(rf"^\.SUBCKT\s+{re.escape(cell)}\s+([^\n]*)$", text, re.M | re.I)
    toks = m.group(1).split()
    i, j = toks.index(a), toks.index(b)
    toks[i], toks[j] = toks[j], toks[i]
    return text[:m.start(1)] + " ".join(toks) + text[m.end(1):]


SCALE = {"u": 1e-6, "n": 1e-9}


def scale_size(text, dev, key, rel):
    """The CDL with device dev's `key=<value><u|n>` multiplied by 1 + rel (written in the same unit)."""
    pat = re.compile(rf"^({re.escape(dev)}\s[^\n]*?\b{key}=)([0-9.]+)([un])\b", re.M)
    m = pat.search(text)
    if m is None:
        raise AssertionError(f"no {key}=<value>u|n on {dev} in the CDL")
    v = float(m.group(2)) * (1.0 + rel)
    return text[:m.start(2)] + f"{v:.9g}" + text[m.end(2):]


def copies(cell):
    """{name: (CDL text, what must come out: 'order' | 'mismatch' | 'pass')} for one cell."""
    text = (ROOT / "cells" / cell / f"{cell}.cdl").read_text()
    out = {}
    for a, b in SWAPS:
        out[f"ports_{a}_{b}_swapped"] = (swap_ports(text, cell, a, b), "order")
    for dev, key in (("MN1", "w"), ("MT", "l")):
        for sign, side in ((1, "over"), (-1, "under")):
            out[f"{dev.lower()}_{key}_2e-6_{side}"] = (scale_size(text, dev, key, sign * PAST), "mismatch")
    out["mn1_w_0.5e-6_over"] = (scale_size(text, "MN1", "w", INSIDE), "pass")
    return out


def run_all(jobs):
    """Run every (cell, name, cdl path, expected) in a pool; {(cell, name): (expected, rc, line, text)}."""
    with cf.ThreadPoolExecutor(max(1, min(4, os.cpu_count() or 1))) as ex:
        futs = {(c, n): (exp, ex.submit(lvs, c, path, OUT / c / n)) for c, n, path, exp in jobs}
        return {k: (exp, *f.result()) for k, (exp, f) in futs.items()}


class HandedOver(unittest.TestCase):
    """tests/fixtures/c-lvs-ports: five copies of cml_buf_x1's CDL, each FAIL from lvs alone."""

    @classmethod
    def setUpClass(cls):
        spec.require_kit()
        rows = [ln.split("\t") for ln in (CASE / "expected.tsv").read_text().splitlines()
                if ln.strip() and not ln.startswith("#")]
        cls.rows = rows
        cls.got = run_all([(r[1], r[0], CASE / r[0], r[2]) for r in rows])

    def test_case_has_its_five_copies(self):
        self.assertEqual(len(self.rows), 5, self.rows)
        for r in self.rows:
            self.assertEqual(r[2], "FAIL", r)
            self.assertTrue((CASE / r[0]).is_file(), r[0])

    def test_each_copy_fails_lvs_alone(self):
        for (cell, name), (exp, rc, line, text) in sorted(self.got.items()):
            with self.subTest(copy=name):
                self.assertEqual(rc, 1, text[-2000:])
                self.assertTrue(line.startswith("FAIL lvs:"), line)
                want = ORDER if name.startswith("ports_") else MISMATCH
                self.assertIn(want, line)


class EveryCell(unittest.TestCase):
    """Every cell: ports exchanged in its `.SUBCKT` line, one device's W or L just past the setup's
    tolerance on either side: FAIL lvs; inside the tolerance, and unchanged: PASS lvs."""

    @classmethod
    def setUpClass(cls):
        spec.require_kit()
        cls.cells = library()
        jobs = []
        for c in cls.cells:
            (OUT / c / "cdl").mkdir(parents=True, exist_ok=True)
            for name, (text, exp) in copies(c).items():
                path = OUT / c / "cdl" / f"{name}.cdl"
                path.write_text(text)
                jobs.append((c, name, path, exp))
        cls.got = run_all(jobs)

    def _check(self, prefix, verdict):
        seen = 0
        for (cell, name), (exp, rc, line, text) in sorted(self.got.items()):
            if not name.startswith(prefix):
                continue
            seen += 1
            with self.subTest(cell=cell, copy=name):
                self.assertEqual(rc, 0 if exp == "pass" else 1, text[-2000:])
                self.assertTrue(line.startswith(verdict), line)
                if exp != "pass":
                    self.assertIn(ORDER if exp == "order" else MISMATCH, line)
        self.assertGreater(seen, 0, prefix)
        return seen

    def test_port_order_swapped_fails_lvs(self):
        self.assertEqual(self._check("ports_", "FAIL lvs:"), len(SWAPS) * len(self.cells))

    def test_size_just_past_tolerance_fails_lvs(self):
        n = self._check("mn1_w_2e-6_", "FAIL lvs:") + self._check("mt_l_2e-6_", "FAIL lvs:")
        self.assertEqual(n, 4 * len(self.cells))

    def test_size_inside_tolerance_passes_lvs(self):
        self.assertEqual(self._check("mn1_w_0.5e-6_", "PASS lvs:"), len(self.cells))

    def test_unchanged_cdl_passed_lvs_in_make(self):
        for c in self.cells:
            with self.subTest(cell=c):
                f = ROOT / "build" / "signoff" / c / "lvs" / "lvs_summary.json"
                self.assertTrue(f.is_file(), f"{f}: make's lvs run of {c} is missing (run make first)")
                s = json.loads(f.read_text())
                self.assertTrue(s["match"], s)
                self.assertEqual(s["port_problems"], [], s)
                self.assertEqual(s["order_problems"], [], s)
                self.assertEqual([p.lower() for p in s["ports"]], [p.lower() for p in s["interface"]], s)


class Writers(unittest.TestCase):
    """The copies written here change what they say and nothing else (no kit needed)."""

    def test_swap_changes_only_the_subckt_line(self):
        text = (ROOT / "cells" / "cml_buf_x1" / "cml_buf_x1.cdl").read_text()
        got = swap_ports(text, "cml_buf_x1", "inp", "inn")
        diff = [(a, b) for a, b in zip(text.splitlines(), got.splitlines()) if a != b]
        self.assertEqual(diff, [(".SUBCKT cml_buf_x1 inp inn outp outn vbias VDD VSS",
                                 ".SUBCKT cml_buf_x1 inn inp outp outn vbias VDD VSS")])

    def test_sizes_as_the_handed_over_copies(self):
        text = (ROOT / "cells" / "cml_buf_x1" / "cml_buf_x1.cdl").read_text()
        self.assertEqual(scale_size(text, "MN1", "w", PAST), (CASE / "mn1_w_2e-6_over.cdl").read_text())
        got = scale_size(text, "MT", "l", -PAST)
        self.assertIn("MT tail vbias VSS VSS sg13_lv_nmos w=4u l=259.99948n ng=2 m=1", got)


if __name__ == "__main__":
    unittest.main()
