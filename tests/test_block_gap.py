"""CML blocks a few sites apart in one row (case c-block-gap, tests/fixtures/c-block-gap): the
example block (tests/cases/block/config.mk) through OpenROAD-flow-scripts up to `floorplan` with
each placement list given as PITAIL_PLACE, the cells' committed LEFs (views/*.lef).

The rule (README, "In your own OpenROAD block", "How a block gets its power"): pdngen stops each
Metal1 followpin 0.44 um short of a block, so from two sites (0.96 um) on it draws a piece of
followpin in a gap between two blocks' rails, which only a TopMetal1 strap of its net crossing it
can feed; where none does, its channel repair has to fit straps into the piece and stops the
floorplan when they do not fit (PDN-0178, PDN-0179). pdn_pre.tcl keeps every gap under 78.68 um
(the platform's strap pitch 75.6 + strap width 2.2 + 2 x 0.44) from pdngen and pdn_post.tcl draws
the rail through it; a wider gap always has a strap of each net across its piece whole and is left
to pdngen. Every gap is powered: the floorplan ends with check_power_grid passed on VDD and VSS.

- test_1_fixture_rows: every row of placements.tsv (its gap checked against the placement and the
  LEFs): the control and each gap powered; each gap kept from pdngen on the three row lines of the
  pair, the two blocks named, and the rails joined as one run over it.
- test_2_pdngen_edge_both_sides: one site and two sites (pdngen's edge: no piece / a piece),
  with the gap right of the run (u_buf0 R0 and MY, x2 | x1), left of it (u_buf2 MY, x4 | x2),
  between two x4 (MY | R0), on the one row line two blocks a row apart share, and a block one
  site from either core edge (the followpin piece there reaches the ring: nothing to keep).
- test_3_no_keeping_fails_at_pdngen: the planted fault gaps-to-pdngen (tests/faults/), whose pdn_pre.tcl keeps nothing
  from pdngen: one site still powered, two sites stop the floorplan in pdngen with PDN-0179
  (gate pdngen, before pdn_post.tcl).
- test_4_limit_in_wider_core: a core of 400 sites (DIE_AREA / CORE_AREA on the make line): a gap
  of 163 sites (78.24 um) kept from pdngen, 164 sites (78.72 um) left to it, both powered.
Needs the kit, OpenROAD-flow-scripts (FLOW_HOME) and openroad; without them: `nokit`, failure.
Runs one synthesis per work folder (build/block_gap), then `clean_floorplan` and `floorplan` per
placement (about 10 s each).
Run: PYTHONPATH=tests $PYTHON_EXE -m unittest tests.test_block_gap -v   (from the repo root)
"""
import csv
import os
import pathlib
import re
import shutil
import subprocess
import unittest

import patched  # noqa: E402  (tests/patched.py: a planted fault applied to a copy)

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "block"
FIXTURE = ROOT / "tests" / "fixtures" / "c-block-gap"
WORK = ROOT / "build" / "block_gap"
PLATFORM = "ihp-sg13g2"
SITE = 0.48
CORE_X0, CORE_X1 = 17.28, 108.0           # config.mk's CORE_AREA
WIDE_DIE, WIDE_CORE = "0 0 226.56 128.52", "17.28 18.9 209.28 109.62"   # 400 sites wide
MASTERS = {"u_buf0": "cml_buf_x1", "u_buf1": "cml_buf_x2", "u_buf2": "cml_buf_x4", "u_buf3": "cml_buf_x4"}
# the example's placement (macro_place.tcl), the pieces moved below
BASE = {"u_buf2": (28.80, 26.46, "MY"), "u_buf1": (48.96, 26.46, "MY"), "u_buf0": (61.44, 26.46, "R0"),
        "u_buf3": (48.96, 41.58, "R0")}


def flow_home():
    return pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))


def missing_tools():
    pdk = os.environ.get("PDK_ROOT", "")
    miss = []
    if not pdk or not (pathlib.Path(pdk) / PLATFORM / "libs.tech" / "klayout").is_dir():
        miss.append(f"the kit under PDK_ROOT={pdk!r}")
    if not (flow_home() / "platforms" / PLATFORM / "config.mk").is_file():
        miss.append(f"OpenROAD-flow-scripts at FLOW_HOME={flow_home()}")
    if shutil.which("openroad") is None:
        miss.append("openroad on PATH")
    return miss


def lef_width(master):
    m = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", (ROOT / "views" / f"{master}.lef").read_text(), re.M)
    if m is None:
        raise AssertionError(f"views/{master}.lef: no SIZE")
    return float(m.group(1))


def gap_limit():
    """pdn_pre.tcl's limit in um: strap pitch + strap width + 2 x the followpin cut-back."""
    text = (CASE / "pdn_pre.tcl").read_text()
    val = {k: float(re.search(rf"^set pitail_{k} ([\d.]+)", text, re.M).group(1))
           for k in ("strap_pitch", "strap_width", "followpin_cutback")}
    return val["strap_pitch"] + val["strap_width"] + 2 * val["followpin_cutback"]


def place(**moved):
    """A PITAIL_PLACE list: the example's placement with the given instances moved to (x, y, orient)."""
    entries = dict(BASE, **moved)
    return " ".join(f"{{{n} {x:.2f} {y:.2f} {o}}}" for n, (x, y, o) in entries.items())


def right_of(name, sites, y=26.46, orient="R0", left="u_buf1", entries=BASE):
    """(x, y, orient) for `name` `sites` sites right of `left`'s right edge."""
    x = entries[left][0] + lef_width(MASTERS[left]) + sites * SITE
    return (round(x, 2), y, orient)


class Flow:
    """One work folder: synthesis once, then clean_floorplan + floorplan per placement list."""

    def __init__(self, work, config=CASE / "config.mk", extra=()):
        self.work, self.config, self.extra = work, config, list(extra)
        self.logs = work / "logs" / PLATFORM / "block" / "base"

    def make(self, target, place=None, extra=()):
        lefs = " ".join(str(ROOT / "views" / f"{m}.lef") for m in ("cml_buf_x1", "cml_buf_x2", "cml_buf_x4"))
        tmp = ROOT / "build" / "tmp" / "block_gap"
        tmp.mkdir(parents=True, exist_ok=True)
        env = dict(os.environ, TMPDIR=str(tmp))
        # the flow's make runs on its own: not as a job of the make that runs the tests (its -j and
        # jobserver would run the flow's steps out of order)
        for k in ("PITAIL_PLACE", "MAKEFLAGS", "MAKELEVEL", "MFLAGS", "MAKEOVERRIDES"):
            env.pop(k, None)
        if place is not None:
            env["PITAIL_PLACE"] = place
        cmd = ["make", "-C", str(flow_home()), f"DESIGN_CONFIG={self.config}", f"WORK_HOME={self.work}",
               "NUM_CORES=1", f"CML_LEF={lefs}", *self.extra, *extra, target]
        p = subprocess.run(cmd, cwd=ROOT, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                           stdin=subprocess.DEVNULL)
        return p.returncode, p.stdout

    def floorplan(self, place, extra=()):
        """{rc, out, macro, pdn}: the flow up to floorplan with this placement list; the macro
        placement's and the PDN step's logs ('' when the step did not run)."""
        rc, out = self.make("clean_floorplan", extra=extra)
        if rc != 0:
            raise AssertionError(f"make clean_floorplan: exit {rc}\n{out[-2000:]}")
        for log in self.logs.glob("2_*.log") if self.logs.is_dir() else []:
            log.unlink()
        rc, out = self.make("floorplan", place, extra)
        read = (lambda stem: (self.logs / f"{stem}.log").read_text(errors="replace")
                if (self.logs / f"{stem}.log").is_file() else "")
        return {"rc": rc, "out": out, "macro": read("2_2_floorplan_macro"), "pdn": read("2_4_floorplan_pdn")}


class GapFlow(unittest.TestCase):
    flow = None

    @classmethod
    def setUpClass(cls):
        miss = missing_tools()
        if miss:
            print("nokit")
            raise AssertionError("nokit: missing " + "; ".join(miss))
        cls.flow = Flow(WORK / "case")

    def powered(self, r, what):
        """The floorplan ended with pdn_post.tcl's check_power_grid passed on VDD and VSS."""
        self.assertEqual(r["rc"], 0, f"{what}: the flow stopped\n{r['macro'][-1500:]}\n{r['pdn'][-1500:]}"
                                     f"\n{r['out'][-1500:]}")
        self.assertNotIn("not placed", r["macro"], what)
        for net in ("VDD", "VSS"):
            self.assertIn(f"[INFO PSM-0040] All shapes on net {net} are connected.", r["pdn"], what)
        self.assertIn("pdn_post.tcl: check_power_grid passed on VDD and VSS", r["pdn"], what)
        self.assertNotIn("PDN-0179", r["pdn"], what)

    def gaps(self, r, verdict):
        """[(y, x0, x1, um, sites, left, right)] of pdn_pre.tcl's lines with that verdict."""
        pat = (r"^pdn_pre\.tcl: \w+ rail at y ([\d.]+) um: gap x ([\d.]+)\.\.([\d.]+) um \(([\d.]+) um, (\d+) "
               r"sites\) between (\w+) and (\w+): " + re.escape(verdict))
        return [(float(y), float(a), float(b), float(g), int(n), left, right)
                for y, a, b, g, n, left, right in re.findall(pat, r["pdn"], re.M)]

    def kept(self, r, what, left, right, x0, sites, lines=3):
        """pdn_pre.tcl kept the gap of `sites` sites from x0 between left and right from pdngen on
        `lines` row lines, and pdn_post.tcl joined one run of rails over it on each of them."""
        got = self.gaps(r, "kept from pdngen")
        want = (round(x0, 2), round(x0 + sites * SITE, 2), round(sites * SITE, 2), sites, left, right)
        self.assertEqual([(round(a, 2), round(b, 2), round(g, 2), n, lf, rt) for _, a, b, g, n, lf, rt in got],
                         [want] * lines, f"{what}\n{r['pdn']}")
        runs = [(float(y), float(a), float(b)) for y, a, b in re.findall(
            r"^pdn_post\.tcl: rail V\w+ at y ([\d.]+) um, x ([\d.]+)\.\.([\d.]+) um joined", r["pdn"], re.M)]
        for y in sorted({g[0] for g in got}):
            over = [run for run in runs if run[0] == y and run[1] < x0 and run[2] > x0 + sites * SITE]
            self.assertEqual(len(over), 1, f"{what}: at y {y}, runs {runs}")

    def test_1_fixture_rows(self):
        with open(FIXTURE / "placements.tsv", newline="") as f:
            rows = [row for row in csv.reader((ln for ln in f if not ln.startswith("#")), delimiter="\t") if row]
        self.assertEqual(len(rows), 4, "placements.tsv: the control and three gaps")
        limit = gap_limit()
        for gap_um, plist, _seen in rows:
            with self.subTest(gap_um=gap_um):
                ent = {n: (float(x), float(y), o) for n, x, y, o in re.findall(r"\{(\w+) ([\d.]+) ([\d.]+) (\w+)\}", plist)}
                x0 = ent["u_buf1"][0] + lef_width(MASTERS["u_buf1"])
                self.assertAlmostEqual(ent["u_buf0"][0] - x0, float(gap_um), places=6, msg=plist)
                r = self.flow.floorplan(plist)
                self.powered(r, f"gap {gap_um} um")
                if float(gap_um) == 0:
                    self.assertEqual(self.gaps(r, "kept from pdngen"), [], r["pdn"])
                    self.assertIn("pdn_pre.tcl: 0 gaps between the rails of 4 blocks kept from pdngen, 0 left to it",
                                  r["pdn"])
                else:
                    self.assertLess(float(gap_um), limit)
                    self.kept(r, f"gap {gap_um} um", "u_buf1", "u_buf0", x0, round(float(gap_um) / SITE))

    def test_2_pdngen_edge_both_sides(self):
        x2_end = BASE["u_buf1"][0] + lef_width("cml_buf_x2")
        cases = []
        for sites in (1, 2):
            for orient in ("R0", "MY"):
                cases.append((f"u_buf0 {orient} {sites} site(s) right of the run", place(u_buf0=right_of(
                    "u_buf0", sites, orient=orient)), ("u_buf1", "u_buf0", x2_end, sites, 3)))
            x = BASE["u_buf1"][0] - sites * SITE - lef_width("cml_buf_x4")
            cases.append((f"u_buf2 MY {sites} site(s) left of u_buf1", place(u_buf2=(round(x, 2), 26.46, "MY")),
                          ("u_buf2", "u_buf1", BASE["u_buf1"][0] - sites * SITE, sites, 3)))
            # two x4, MY | R0, on a row of their own
            x = BASE["u_buf3"][0] - sites * SITE - lef_width("cml_buf_x4")
            cases.append((f"x4 MY | x4 R0, {sites} site(s)", place(u_buf2=(round(x, 2), 41.58, "MY")),
                          ("u_buf2", "u_buf3", BASE["u_buf3"][0] - sites * SITE, sites, 3)))
            # a row up: u_buf0's bottom line is u_buf1's top line, the only one they share
            cases.append((f"u_buf0 a row up, {sites} site(s) along the shared line",
                          place(u_buf0=right_of("u_buf0", sites, y=34.02), u_buf3=(48.96, 49.14, "R0")),
                          ("u_buf1", "u_buf0", x2_end, sites, 1)))
        x1w = lef_width("cml_buf_x1")
        edge = dict(u_buf2=(28.80, 56.70, "MY"), u_buf1=(48.96, 56.70, "MY"))
        cases.append(("u_buf0 one site from the core's left edge",
                      place(u_buf0=(round(CORE_X0 + SITE, 2), 26.46, "R0"), **edge), None))
        cases.append(("u_buf0 one site from the core's right edge",
                      place(u_buf0=(round(CORE_X1 - SITE - x1w, 2), 26.46, "MY"), **edge), None))
        for what, plist, want in cases:
            with self.subTest(what):
                r = self.flow.floorplan(plist)
                self.powered(r, what)
                if want is None:
                    self.assertEqual(self.gaps(r, "kept from pdngen"), [], r["pdn"])
                else:
                    left, right, x0, sites, lines = want
                    self.kept(r, what, left, right, x0, sites, lines)

    def test_3_no_keeping_fails_at_pdngen(self):
        """The planted bug tests/faults/gaps-to-pdngen.patch, applied to a copy: pdn_pre.tcl's limit
        0 (it keeps nothing from pdngen)."""
        planted = patched.tree("gaps-to-pdngen").src / "tests" / "cases" / "block"
        flow = Flow(WORK / "planted" / "work", config=planted / "config.mk", extra=[f"PITAIL_ROOT={ROOT}"])
        x2_end = BASE["u_buf1"][0] + lef_width("cml_buf_x2")
        one = flow.floorplan(place(u_buf0=right_of("u_buf0", 1)))
        self.powered(one, "one site, nothing kept (pdngen draws no piece)")
        self.assertEqual(len(self.gaps(one, "left to pdngen")), 3, one["pdn"])
        two = flow.floorplan(place(u_buf0=right_of("u_buf0", 2)))
        self.assertNotEqual(two["rc"], 0, "two sites, nothing kept: the floorplan ended")
        self.assertIn("[ERROR PDN-0179] Unable to repair all channels.", two["pdn"], "gate pdngen")
        ch = re.findall(r"PDN-0178\] Remaining channel \(([\d.]+), [\d.]+\) - \(([\d.]+), [\d.]+\) on Metal1", two["pdn"])
        self.assertTrue(ch, two["pdn"])
        self.assertTrue(all(x2_end < float(a) < float(b) < x2_end + 2 * SITE for a, b in ch), ch)
        self.assertNotIn("pdn_post.tcl:", two["pdn"], "gate pdngen: pdn_post.tcl never ran")

    def test_4_limit_in_wider_core(self):
        limit = gap_limit()
        self.assertLess(163 * SITE, limit)
        self.assertGreaterEqual(164 * SITE, limit)
        wide = [f"DIE_AREA={WIDE_DIE}", f"CORE_AREA={WIDE_CORE}"]
        x2_end = BASE["u_buf1"][0] + lef_width("cml_buf_x2")
        r = self.flow.floorplan(place(u_buf0=right_of("u_buf0", 163)), extra=wide)
        self.powered(r, "163 sites")
        self.kept(r, "163 sites", "u_buf1", "u_buf0", x2_end, 163)
        r = self.flow.floorplan(place(u_buf0=right_of("u_buf0", 164)), extra=wide)
        self.powered(r, "164 sites")
        self.assertEqual(self.gaps(r, "kept from pdngen"), [], r["pdn"])
        self.assertEqual([g[4:] for g in self.gaps(r, "left to pdngen")], [(164, "u_buf1", "u_buf0")] * 3, r["pdn"])


if __name__ == "__main__":
    unittest.main()
