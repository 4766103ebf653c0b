"""The block gate (signoff/block/run_block.py, `make block`): it passes on the cells as built, and
runs with a planted fault, a damaged view or placement fail at the gate that names it. The
failing runs start from the main run's synthesized netlist. A planted fault is a patch
(tests/faults/<name>.patch) that tests/patched.py applies to a copy of the source in
build/tests/faults/<name>/src: the copy's engine is compiled and the masters built there when the
patch changes the engine, and the copy's driver runs the flow (its design folder, its config.mk)
into build/tests/faults/<name>/block; each patched copy is first held to what its header says.

- test_1_gate_passes: the gate's run in build/block/main (made by `make block`, or here when
  missing or older than its inputs) passed every gate: flow, place, route, power, sta_power,
  timing, nobuf, crossing, drc, lvs.
- test_2_no_obs_fails_at_crossing: tests/faults/no-obs.patch (the engine's LEF writer leaves out
  OBS): every master's LEF without OBS, its GDS as built; the router runs foreign nets over the
  cells and the crossing check fails.
- test_3_no_vdd_fails_at_power_or_lvs: tests/faults/no-vdd.patch (the LEF writer leaves out PIN
  VDD): the LEFs without PIN VDD; the gates flow, place, route, power, lvs run (nobuf, crossing
  and drc skipped to keep it cheap) and the first failure is power or lvs.
- test_4_no_power_fails_at_sta_power: sta_power.py alone on the main run's final netlist, with
  the static power taken out of one master's Liberty: report_power gives that cell 0 W.
- test_5_gds_clash_fails_at_flow: two masters' GDS defining a subcell of the same name (the
  flow's merge would make one cell of them): the driver stops at flow before running ORFS.
- test_6 / test_7: one block of the placement list half a site (0.24 um) off the site grid, or
  with its lower edge on a VDD row line (one row, 3.78 um, up), the others where they belong: the
  placement script stops the floorplan, gate place, naming that block alone.
- test_8_no_rails_fails_at_power: tests/faults/no-rails.patch, the flow's config.mk without its
  POST_PDN_TCL (the followpins not carried across the blocks): the blocks get only what abuts them. u_buf3, with kit cells and fillers
  beside it, is fed through them by the end; the run of three kept alone (u_buf2 | u_buf1 |
  u_buf0) is not, and the final power check names those three, and only those (PSM-0039), gate
  power.
- test_9_bias_jog_fails_at_lvs: tests/faults/bias-jog.patch, cml_buf_x2 drawn with its bias
  rail's ends one Metal3 track down (its LEF unchanged; the other masters byte for byte the main
  build's; the rail's middle and every other layer where they were): u_buf1's rail misses its
  neighbours' at both shared edges, vbias reaches the run by abutment only (abut_nets.tcl), and
  the block's LVS fails (vbias splits).
- test_10_no_abut_fails_at_route: tests/faults/no-abut.patch, the flow's config.mk without the abut
  hooks: the router routes vbias to every block of the run of three and stops with DRT-0206
  (checkConnectivity), gate route.
- test_11_fault_options_refused: the driver takes no option that plants a fault (--damage,
  --no-rails, --no-abut): each refused, exit 2, its work folder not made.
- test_12_route_past_bound_fails_at_timing: u_buf2 five sites left of u_buf1 and u_buf0 seven
  sites right of it (README, "Where the agreement ends"): the route u_buf2 -> u_buf3 past the
  spec's block_timing_elmore_ps; the gates up to sta_power pass, timing fails naming that net.
- test_13_route_inside_bound_passes_timing: u_buf0 52 sites right of u_buf1: every route into a
  CML input within the bound, the longest above 0.8 of it; the gates up to timing pass.
- test_0_nokit: without the kit the driver prints `nokit` and fails.
- PlaceLimits: the place gate's checks one step past each limit, one block at a time, on the main
  run's databases without a flow: the placement script (5 nm off the site grid or a row line,
  either way; a VDD row line one row up or down; MX) and placed.py (the same, not LOCKED, a kit
  cell at the keep-out's edge and 5 nm inside it, on both sides; tests/placed_cases.py).
- GateLogs: the power gate (each of floorplan / final, VDD / VSS failing alone) and the route
  gate (one violation left, one abutment pin more or fewer joined than left, a pin off the
  tracks) on written logs.
- TimingCases: the timing gate on the main run, OpenSTA only, against that run's ngspice result:
  the control passes; the views with thresholds as percentages of VDD (tests/cases/
  liberty_vdd_form), one of cml_buf_x2's tables x 1.2, the input port net inn's capacitance x 2
  in the SPEF, net n3's resistances x 2 (its route past the bound, named) and n3 cut in the SPEF
  (named) each fail at timing; every route's Elmore delay equals the area above its step response
  in ngspice (the main run's SPEF) within 1 %.
- SmallTiming, NonFinite: the timing comparison one step past its limit either way for each
  figure (relative and absolute regime), where its delays start, non-finite and non-positive
  figures, the chain's order; the SPEF reader and its one-net scaling (tests/cases/spef); the
  routes' Elmore delays by hand and the bound one step either side of the spec's limit, a net
  cut, without a driver or with a bad resistance (tests/cases/spef/route_bound_spef.txt); the
  scan of the flow's logs for INF / NaN.
- small: sta_power's Liberty reading and comparison one step past REL_TOL either way.
Run: $PYTHON_EXE -m unittest discover -s tests -p test_block.py -v   (from the repo root)
"""
import hashlib
import json
import os
import pathlib
import re
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "signoff" / "block"))
import run_block  # noqa: E402
import sta_power  # noqa: E402
import spef  # noqa: E402
import timing  # noqa: E402
sys.path.insert(0, str(ROOT / "tests"))
import patched  # noqa: E402

DRIVER = ROOT / "signoff" / "block" / "run_block.py"
# The runs' folders: build/block/{main,off_grid,vdd_line,no_power,gds_clash,timing_cases,test_nokit}
# (PITAIL_BLOCK_WORK moves them); a planted fault's: build/tests/faults/<name>/block (tests/patched.py).
WORK = pathlib.Path(os.environ.get("PITAIL_BLOCK_WORK", ROOT / "build" / "block"))
MAIN = WORK / "main"
MASTERS = run_block.CML_MASTERS
PLACE = run_block.placement()  # [(instance, x, y, orientation)] of macro_place.tcl
CASE_DIR = ROOT / "tests" / "cases" / "block"
# The cells' views, one per master: the build's and the committed Liberty (as `make block` uses
# them); PITAIL_BLOCK_LEF / _GDS / _LIB / _CDL (space-separated, one file per master) point the
# tests at other files (candidate LEFs, say).
VIEWS = {v: [pathlib.Path(p) for p in os.environ[f"PITAIL_BLOCK_{v.upper()}"].split()]
         if os.environ.get(f"PITAIL_BLOCK_{v.upper()}") else paths
         for v, paths in run_block.default_views(ROOT).items()}
INPUTS = [*(p for paths in VIEWS.values() for p in paths),
          *sorted((ROOT / "tests" / "cases" / "block").glob("*")),
          *sorted((ROOT / "signoff" / "block").glob("*.py")), *sorted((ROOT / "signoff" / "block").glob("*.tcl"))]


def python():
    return os.environ.get("PYTHON_EXE", sys.executable)


def driver(*args, env=None, root=ROOT):
    """Run the block driver of the repository at root (this one, or a patched copy); return
    (returncode, output, {gate: pass?}, failed gate or None)."""
    p = subprocess.run([python(), str(root / DRIVER.relative_to(ROOT)), *[str(a) for a in args]], cwd=root, env=env,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, stdin=subprocess.DEVNULL)
    gates, failed = {}, None
    for ln in p.stdout.splitlines():
        for verdict in ("PASS", "FAIL"):
            if ln.startswith(verdict + " ") and ": " in ln:
                g = ln[len(verdict) + 1:].split(":", 1)[0]
                if g != "block":
                    gates[g] = verdict == "PASS"
                    if verdict == "FAIL" and failed is None:
                        failed = g
    return p.returncode, p.stdout, gates, failed


def cell_args():
    return [a for v, paths in VIEWS.items() for a in (f"--{v}", *paths)]


def results():
    return MAIN / "results" / "ihp-sg13g2" / "block" / "base"


def synth_netlist():
    v = results() / "1_2_yosys.v"
    return ["--synth-netlist", v] if v.is_file() else []


def no_power(text):
    """A Liberty text without its static power (cell_leakage_power, leakage_power groups)."""
    out, n = re.subn(r"^\s*cell_leakage_power\s*:[^;]*;\n|^\s*leakage_power\s*\(\s*\)\s*\{[^}]*\}\n", "",
                     text, flags=re.M)
    if n == 0:
        raise AssertionError("no static power in the Liberty to take out")
    return out


def kit_present():
    pdk = os.environ.get("PDK_ROOT", "")
    return bool(pdk) and (pathlib.Path(pdk) / "ihp-sg13g2" / "libs.tech" / "klayout").is_dir()


def scale_net_res(text, net, k):
    """The SPEF text with net's resistances (its *RES section) multiplied by k; other nets' stay (a
    damaged SPEF for the timing gate's route bound)."""
    return spef.scale_net(text, net, k, "*RES")


class GateLogs(unittest.TestCase):
    """run_block's power and route gates on written logs, without the flow: the passing set, then
    one term at a time failing while the rest pass."""
    FLOORPLAN = ("pdn_post.tcl: 6 rail runs of 4 blocks joined to the followpins\n"
                 "[INFO PSM-0040] All shapes on net VDD are connected.\n"
                 "[INFO PSM-0040] All shapes on net VSS are connected.\n"
                 "pdn_post.tcl: check_power_grid passed on VDD and VSS\n")
    FINAL = ("[INFO PSM-0040] All shapes on net VDD are connected.\n"
             "[INFO PSM-0040] All shapes on net VSS are connected.\n")
    GRT = "abut_nets.tcl: 2 pins left to abutment\n"
    ROUTE = ("[INFO DRT-0199]   Number of violations = 3.\n[INFO DRT-0199]   Number of violations = 0.\n"
             "abut_nets.tcl: 2 pins back on their nets\n")

    def gate(self, name, **logs):
        """Run gate `name` on the logs (stem=text; the rest as above); return its message or the
        GateFail."""
        texts = {"2_4_floorplan_pdn": self.FLOORPLAN, "6_report": self.FINAL, "5_1_grt": self.GRT,
                 "5_2_route": self.ROUTE, **logs}
        with tempfile.TemporaryDirectory() as d:
            for stem, text in texts.items():
                (pathlib.Path(d) / f"{stem}.log").write_text(text)
            b = run_block.Block.__new__(run_block.Block)
            b.logs = b.reports = pathlib.Path(d)
            try:
                return getattr(b, f"{name}_gate")()
            except run_block.GateFail as e:
                self.assertEqual(e.gate, name)
                return e

    def test_power(self):
        self.assertIsInstance(self.gate("power"), str)
        vdd, vss = "All shapes on net VDD are connected.", "All shapes on net VSS are connected."
        fails = {
            "floorplan, u_buf0/VDD": dict(**{"2_4_floorplan_pdn": self.FLOORPLAN.replace(
                f"[INFO PSM-0040] {vdd}", "[WARNING PSM-0039] Unconnected instance u_buf0/VDD at location (1, 2).\n"
                "[ERROR PSM-0069] Check connectivity failed on VDD.")}),
            "floorplan, no check": {"2_4_floorplan_pdn": self.FLOORPLAN.replace(
                "pdn_post.tcl: check_power_grid passed on VDD and VSS\n", "")},
            "floorplan, no VSS pin": {"2_4_floorplan_pdn": "Error: pdn.tcl, 9 pdn_post.tcl: u_buf0 (cml_buf_x1) "
                                                          "has no GROUND pin on Metal1: nothing for the grid to join\n"},
            "final, VSS": {"6_report": self.FINAL.replace(f"[INFO PSM-0040] {vss}\n", "")},
            "final, VDD": {"6_report": self.FINAL.replace(f"[INFO PSM-0040] {vdd}\n", "")},
            "final, u_buf3/VSS": {"6_report": self.FINAL + "[WARNING PSM-0039] Unconnected instance u_buf3/VSS "
                                                           "at location (1, 2).\n"},
        }
        for what, logs in fails.items():
            r = self.gate("power", **logs)
            self.assertIsInstance(r, run_block.GateFail, what)
            self.assertIn(what.split(",")[0] + ":", str(r), what)

    def test_route(self):
        self.assertIsInstance(self.gate("route"), str)
        for what, logs in {
            "one violation left": {"5_2_route": self.ROUTE.replace("= 0.", "= 1.")},
            "one pin fewer joined": {"5_2_route": self.ROUTE.replace("2 pins back", "1 pins back")},
            "one pin more joined": {"5_2_route": self.ROUTE.replace("2 pins back", "3 pins back")},
            "no split": {"5_1_grt": ""},
            "a pin off the tracks": {"3_3_place_gp": "[WARNING DRT-0419] No routing tracks pass through the "
                                                     "center of Term inp\n"},
        }.items():
            self.assertIsInstance(self.gate("route", **logs), run_block.GateFail, what)


class NonFinite(unittest.TestCase):
    """The timing gate's scan of the flow's logs and reports: OpenSTA's INF, -INF and NaN, one line
    at a time, in any file; INFO and figures pass."""

    def test_scan(self):
        clean = "[INFO GRT-0001] ok\nwns 0.00\ntns 0.00\nINFINITY is a word here\n"
        with tempfile.TemporaryDirectory() as d:
            a, b = pathlib.Path(d) / "5_1_grt.log", pathlib.Path(d) / "6_finish.rpt"
            a.write_text(clean)
            b.write_text(clean)
            self.assertEqual(run_block.non_finite_lines([a, b]), [])
            for bad in ("tns -INF", "worst slack INF", "slew nan", "0.041 NaN 0.03"):
                b.write_text(clean + bad + "\n")
                self.assertEqual(run_block.non_finite_lines([a, b]), [f"6_finish.rpt: {bad}"], bad)


class PlaceLimits(unittest.TestCase):
    """The place gate's two checks one step past each limit, one block at a time, on the main
    run's databases (no flow): macro_place.tcl on the floorplan (5 nm off the site grid either
    way, 5 nm off a row line either way, a VDD row line one row up or down, MX), and placed.py's
    check on the final database (the same moves, not LOCKED, and a kit cell at the keep-out's
    edge, then 5 nm inside, on each side of the run kept alone)."""

    def openroad(self, *args):
        if not kit_present():
            self.fail("nokit: PDK_ROOT has no ihp-sg13g2")
        p = subprocess.run(["openroad", "-exit", "-no_init", "-no_splash", *map(str, args)], cwd=ROOT,
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, stdin=subprocess.DEVNULL)
        return p.stdout

    def test_placement_script(self):
        odb = results() / "2_1_floorplan.odb"
        self.assertTrue(odb.is_file(), f"no {odb}: test_1 makes it")
        moved = {"x+5nm": (1, 0.005, 0), "x-5nm": (1, -0.005, 0), "y+5nm": (2, 0, 0.005),
                 "y-5nm": (2, 0, -0.005), "vdd_up": (3, 0, 3.78), "vdd_down": (3, 0, -3.78), "mx": (2, 0, 0)}
        cases = []
        for name, (k, dx, dy) in moved.items():
            entries = [list(e) for e in PLACE]
            entries[k][1] = f"{float(entries[k][1]) + dx:.3f}"
            entries[k][2] = f"{float(entries[k][2]) + dy:.3f}"
            if name == "mx":
                entries[k][3] = "MX"
            cases.append((name, PLACE[k][0], entries))
        cases.append(("control", None, [list(e) for e in PLACE]))  # last: it places the blocks
        tcl = [f"read_db {odb}"]
        for name, _, entries in cases:
            tcl.append("set ::env(PITAIL_PLACE) {%s}" % " ".join("{%s}" % " ".join(e) for e in entries))
            tcl.append(f'if {{[catch {{source {CASE_DIR / "macro_place.tcl"}}} err]}} '
                       f'{{puts "CASE {name}: $err"}} else {{puts "CASE {name}: ok"}}')
        with tempfile.TemporaryDirectory() as d:
            script = pathlib.Path(d) / "cases.tcl"
            script.write_text("\n".join(tcl) + "\n")
            out = self.openroad(script)
        said = dict(re.findall(r"^CASE (\S+): (.*)$", out, flags=re.M))
        self.assertEqual(said.get("control"), "ok", out)
        why = {"x": "off the site grid", "y": "on no row line", "vdd": "is a VDD row line", "mx": "R0 or MY only"}
        for name, who, _ in cases[:-1]:
            self.assertIn(name, said, out)
            self.assertIn(f"1 of {len(PLACE)} blocks not placed: {who}: ", said[name])
            self.assertIn(why[re.match(r"[a-z]+", name).group(0)], said[name])

    def test_placed_check(self):
        odb = results() / "6_final.odb"
        self.assertTrue(odb.is_file(), f"no {odb}: test_1 makes it")
        alone, sites = run_block.keepout()
        out = self.openroad("-python", ROOT / "tests" / "placed_cases.py", odb, sites, *alone)
        line = [ln for ln in out.splitlines() if ln.startswith("PLACED_CASES ")]
        self.assertTrue(line, out)
        got = json.loads(line[0].split(" ", 1)[1])
        for name in ("control", "kit_left_at_edge", "kit_right_at_edge"):
            self.assertEqual(got[name], [], name)
        want = {"x+5nm": ("u_buf1", "off the site grid"), "x-5nm": ("u_buf1", "off the site grid"),
                "y+5nm": ("u_buf0", "on no row line"), "y-5nm": ("u_buf0", "on no row line"),
                "vdd_line_up": ("u_buf3", "a VDD row line"), "vdd_line_down": ("u_buf3", "a VDD row line"),
                "placed_not_locked": ("u_buf0", "not LOCKED"), "orient_mx": ("u_buf0", "R0 or MY only"),
                "kit_left_5nm_in": (alone[0], "beside it"), "kit_right_5nm_in": (alone[-1], "beside it")}
        for name, (who, what) in want.items():
            self.assertTrue(got[name], name)
            self.assertTrue(any(what in s for s in got[name]), (name, got[name]))
            self.assertEqual({s.split()[0].rstrip(":") for s in got[name]}, {who}, (name, got[name]))


class SmallPower(unittest.TestCase):
    """sta_power.static_power and compare, without OpenSTA."""
    LIB = ('library (l) {\n  leakage_power_unit : "1nW";\n  cell (c) {\n%s  }\n}\n')

    def static(self, body, unit_line=None):
        text = self.LIB % body
        if unit_line is not None:
            text = text.replace('  leakage_power_unit : "1nW";\n', unit_line)
        with tempfile.TemporaryDirectory() as d:
            p = pathlib.Path(d) / "c.lib"
            p.write_text(text)
            return sta_power.static_power(p, "c")

    def test_units_and_both_forms(self):
        w, why = self.static("    cell_leakage_power : 360000;\n")
        self.assertIsNone(why)
        self.assertAlmostEqual(w, 360e-6, delta=1e-12)
        w, why = self.static("    leakage_power () {\n      value : 360000000;\n    }\n",
                             '  leakage_power_unit : "1pW";\n')
        self.assertIsNone(why)
        self.assertAlmostEqual(w, 360e-6, delta=1e-12)

    def test_no_power_no_unit(self):
        self.assertIsNone(self.static("")[0])
        self.assertIsNone(self.static("    cell_leakage_power : 0;\n")[0])
        self.assertIsNone(self.static("    cell_leakage_power : 1;\n", "")[0])

    def test_groups_against_cell_value_one_step_past(self):
        body = "    cell_leakage_power : 1000000;\n    leakage_power () {\n      value : %s;\n    }\n"
        self.assertIsNone(self.static(body % "1000000.9")[1])     # 0.9e-6 relative
        self.assertIsNotNone(self.static(body % "1000001.1")[1])  # 1.1e-6 relative

    def test_conditional_groups_average_to_cell_value(self):
        body = ('    cell_leakage_power : 360000000;\n'
                '    leakage_power () {\n      value : 361800000;\n      when : "inp&!inn";\n    }\n'
                '    leakage_power () {\n      value : %s;\n      when : "!inp&inn";\n    }\n')
        unit = '  leakage_power_unit : "1pW";\n'
        w, why = self.static(body % "358200000", unit)  # bench/liberty.py's form: the mean
        self.assertIsNone(why)
        self.assertAlmostEqual(w, 360e-6, delta=1e-12)
        self.assertIsNone(self.static(body % "358200648", unit)[1])     # mean 0.9e-6 above
        self.assertIsNotNone(self.static(body % "358200792", unit)[1])  # mean 1.1e-6 above
        mixed = body.replace('      when : "!inp&inn";\n', "")
        self.assertIsNotNone(self.static(mixed % "358200000", unit)[1])
        no_cell = body.replace("    cell_leakage_power : 360000000;\n", "")
        self.assertIsNotNone(self.static(no_cell % "358200000", unit)[1])

    def test_compare_one_step_past(self):
        want = {"c": 1e-3}
        for rel, ok in ((0.9e-6, True), (1.1e-6, False), (-0.9e-6, True), (-1.1e-6, False)):
            got = {"c": [{"name": "u0", "internal": 0.0, "switching": 0.0, "leakage": 1e-3 * (1 + rel),
                          "total": 1e-3 * (1 + rel)}]}
            problems, _, _, _ = sta_power.compare(["c"], want, got, 1)
            self.assertEqual(problems == [], ok, (rel, problems))
        got = {"c": [{"name": "u0", "internal": 0.0, "switching": 0.0, "leakage": 0.0, "total": 0.0}]}
        self.assertTrue(sta_power.compare(["c"], {"c": None}, got, 1)[0])
        self.assertTrue(sta_power.compare(["c"], want, {"c": []}, 1)[0])
        ok = {"c": [{"name": "u0", "internal": 0.0, "switching": 0.0, "leakage": 1e-3, "total": 1e-3}]}
        self.assertFalse(sta_power.compare(["c"], want, ok, 1)[0])
        self.assertTrue(sta_power.compare(["c"], want, ok, 2)[0])  # fewer instances than --min-insts


class SmallTiming(unittest.TestCase):
    """timing.py's pieces without a flow: the SPEF reader and its one-net scaling on a written
    SPEF (tests/cases/spef/two_nets_spef.txt), the nets' SPICE elements (every capacitance,
    coupling ones too, to ground, as OpenSTA takes them), and the comparison one step past its limit on
    each side, for each figure, in the relative and the absolute regime, one item at a time."""
    SPEF = ROOT / "tests" / "cases" / "spef" / "two_nets_spef.txt"   # SPEF text (*.spef is build output)

    def test_read(self):
        nets = spef.read(str(self.SPEF), ["p1", "n1"])
        p1 = nets["p1"]
        self.assertAlmostEqual(p1.total_f, 4e-15)
        self.assertEqual(p1.conn, [("I", "u_a:outp", "O"), ("I", "u_b:inp", "I")])
        self.assertIn(("p1:1", "n1:1", 1e-15), [(a, b, round(f, 20)) for a, b, f in p1.caps])
        # n1's *CAP lists the coupling with p1's node first (as OpenROAD writes it): read as n1's
        self.assertIn(("n1:1", "p1:1", 1e-15), [(a, b, round(f, 20)) for a, b, f in nets["n1"].caps])
        bad = self.SPEF.read_text().replace("3 *1:1 *2:1 0.0010", "3 *1:1 *3:1 0.0010")
        with self.assertRaisesRegex(ValueError, "neither of them a node of n1"):
            spef.read(bad, ["p1", "n1"])
        self.assertEqual([(a, b, r) for a, b, r in p1.ress], [("u_a:outp", "p1:1", 20.0), ("p1:1", "u_b:inp", 30.0)])
        with self.assertRaises(ValueError):
            spef.read(str(self.SPEF), ["p1", "nosuch"])

    def test_scale_one_net(self):
        text = self.SPEF.read_text()
        nets = spef.read(spef.scale_net_caps(text, "p1", 2.0), ["p1", "n1"])
        base = spef.read(text, ["p1", "n1"])
        self.assertAlmostEqual(nets["p1"].total_f, 2 * base["p1"].total_f)
        self.assertEqual([round(f / g, 9) for (_, _, f), (_, _, g) in zip(nets["p1"].caps, base["p1"].caps)],
                         [2.0] * len(base["p1"].caps))
        self.assertEqual(nets["n1"].caps, base["n1"].caps)
        self.assertEqual(nets["n1"].total_f, base["n1"].total_f)
        with self.assertRaises(ValueError):
            spef.scale_net_caps(text, "nosuch", 2.0)

    def test_net_elements(self):
        lines, node_of = timing.net_elements(spef.read(str(self.SPEF), ["p1", "n1"]))
        caps = [ln for ln in lines if ln.startswith("C")]
        self.assertEqual(len(caps), 8, lines)          # every entry of both nets, to ground
        self.assertTrue(all(ln.split()[2] == "0" for ln in caps), caps)
        self.assertEqual(len([ln for ln in caps if "coupling to" in ln]), 3, caps)
        # each coupling capacitance grounded at its own net's node: n1's at n1:1, not at p1:1
        self.assertIn("C8 n_n1_1 0 1e-15 $ coupling to p1:1, grounded", caps)
        self.assertEqual(len([ln for ln in lines if ln.startswith("R")]), 4)
        self.assertEqual(set(node_of), {"u_a/outp", "u_b/inp", "u_a/outn", "u_b/inn"})

    ROUTES = ROOT / "tests" / "cases" / "spef" / "route_bound_spef.txt"   # a chain's nets about the bound
    CAPS_FF = {"cml_buf_x1": {"inp": 10.0, "inn": 10.0}, "cml_buf_x2": {"inp": 20.0, "inn": 20.0}}

    def routes(self, text=None):
        topo = {"load_ff": {"outp": 50.0, "outn": 50.0}}
        nets = spef.read(text or self.ROUTES.read_text(), ["inp", "inn", "p1", "n1", "outp", "outn"])
        return timing.routes(self.ORDER, topo, nets, self.CAPS_FF)

    def test_route_elmore_hand_values(self):
        """The fixture's Elmore delays by hand (ohm x fF = fs): p1 100 x (3 + 20) + 171.5 x 20 = 5730,
        n1 100 x 23 + 173.5 x 20 = 5770 (each :1 node 2 fF to ground and 1 fF of coupling, grounded),
        inp 20 x 10.5 + 30 x 10 = 510, outp 100 x 52 + 100 x 50 = 10200 (the SDC's 50 fF)."""
        rows = {(r[0], r[2]): r for r in self.routes()}
        want = {("p1", "u_b/inp"): (5.73, 271.5, 20.0, True), ("n1", "u_b/inn"): (5.77, 273.5, 20.0, True),
                ("inp", "u_a/inp"): (0.51, 50.0, 10.0, True), ("inn", "u_a/inn"): (0.51, 50.0, 10.0, True),
                ("outp", "outp"): (10.2, 200.0, 50.0, False), ("outn", "outn"): (10.2, 200.0, 50.0, False)}
        self.assertEqual(set(rows), set(want))
        for key, (e, r, c, cml) in want.items():
            self.assertAlmostEqual(rows[key][3], e, places=9, msg=key)
            self.assertAlmostEqual(rows[key][4], r, places=6, msg=key)
            self.assertEqual((rows[key][5], rows[key][6]), (c, cml), key)
        self.assertEqual(rows[("p1", "u_b/inp")][1], "u_a/outp")
        self.assertEqual(rows[("inp", "u_a/inp")][1], "inp")

    def test_route_bound_both_sides(self):
        """The spec's bound between the fixture's p1 (0.02 ps inside) and n1 (0.02 ps past): n1
        alone is named, with its Elmore delay and the limit; the output ports' 10.2 ps routes into
        the SDC's capacitance are not bounded."""
        limit = float(run_block.spec.load()["limits"]["block_timing_elmore_ps"])
        rows = self.routes()
        e = {r[0]: r[3] for r in rows}
        self.assertAlmostEqual(e["p1"], limit - 0.02, places=9, msg="the fixture straddles the spec's bound")
        self.assertAlmostEqual(e["n1"], limit + 0.02, places=9, msg="the fixture straddles the spec's bound")
        m = timing.route_misses(rows, limit)
        self.assertEqual(len(m), 1, m)
        self.assertTrue(m[0].startswith(f"net n1 (u_a/outn -> u_b/inn) Elmore delay {limit + 0.02:.2f} ps past "
                                        f"the spec's block_timing_elmore_ps {limit:g} ps"), m[0])
        self.assertEqual(timing.route_misses(rows, e["n1"]), [])            # on the limit: inside
        self.assertEqual(len(timing.route_misses(rows, e["p1"] - 1e-9)), 2)  # both past

    def test_route_cut_or_garbled(self):
        """A SPEF with a net cut (the resistor into u_b:inn gone), without a driver, or with a
        resistance that is not a positive number: refused, naming the net; a master's Liberty
        without an input's capacitance: refused, naming the master and the pin."""
        text = self.ROUTES.read_text()
        cut = text.replace("2 *2:1 *8:inn 173.5\n", "")
        self.assertNotEqual(cut, text)
        with self.assertRaisesRegex(ValueError, r"n1: u_b:inn not joined to its driver u_a:outn .*cut"):
            self.routes(cut)
        no_drv = text.replace("*I *7:outn O *D cml_buf_x1", "*I *7:outn I *D cml_buf_x1")
        with self.assertRaisesRegex(ValueError, r"n1: 0 drivers"):
            self.routes(no_drv)
        for bad in ("0.0", "-173.5"):
            with self.assertRaisesRegex(ValueError, r"n1: resistor"):
                self.routes(text.replace("*8:inn 173.5", f"*8:inn {bad}"))
        with self.assertRaises(ValueError):
            self.routes(text.replace("*8:inn 173.5", "*8:inn 1x3.5"))
        nets = spef.read(text, ["inp", "inn", "p1", "n1", "outp", "outn"])
        for caps in ({"cml_buf_x1": self.CAPS_FF["cml_buf_x1"]}, dict(self.CAPS_FF, cml_buf_x2={"inp": 20.0})):
            with self.assertRaisesRegex(ValueError, r"cml_buf_x2: its Liberty gives input in[pn] no capacitance"):
                timing.routes(self.ORDER, {"load_ff": {"outp": 50.0, "outn": 50.0}}, nets, caps)

    def test_scale_net_res(self):
        text = self.ROUTES.read_text()
        e = {r[0]: r[3] for r in self.routes(scale_net_res(text, "n1", 2.0))}
        base = {r[0]: r[3] for r in self.routes()}
        self.assertAlmostEqual(e["n1"], 2 * base["n1"], places=9)   # every resistance x 2: the delay x 2
        self.assertEqual({k: v for k, v in e.items() if k != "n1"}, {k: v for k, v in base.items() if k != "n1"})
        with self.assertRaises(ValueError):
            scale_net_res(text, "nosuch", 2.0)

    ORDER = [("u_a", "cml_buf_x1", {"inp": "inp", "inn": "inn", "outp": "p1", "outn": "n1"}),
             ("u_b", "cml_buf_x2", {"inp": "p1", "inn": "n1", "outp": "outp", "outn": "outn"})]
    LOADS = {("u_a", "outp"): "u_b/inp", ("u_a", "outn"): "u_b/inn", ("u_b", "outp"): "outp",
             ("u_b", "outn"): "outn"}

    def pins(self, scale):
        """Arrival/transition pairs (ps) along the two stages; scale 1: the relative regime (10 %
        > 3 ps), small: the absolute one."""
        p = {}
        for k, pin in enumerate(("u_a/inp", "u_a/inn", "u_a/outp", "u_a/outn", "u_b/inp", "u_b/inn",
                                 "u_b/outp", "u_b/outn", "outp", "outn")):
            # a pair's two edges arrive together: OpenSTA's start (the later) = ngspice's (the mean)
            p[pin] = {"rise": [scale * 20.0 * (k // 2), scale * (40.0 + k)],
                      "fall": [scale * 20.0 * (k // 2), scale * (41.0 + k)]}
        return p

    def test_compare_one_step_past(self):
        rel, abs_ps = 0.10, 3.0
        for scale in (1.0, 0.1):
            ref = self.pins(scale)
            rows, misses = timing.compare(self.ORDER, self.LOADS, ref, ref, rel, abs_ps)
            self.assertEqual(misses, [])
            self.assertEqual(len(rows), 2 * 2 * 2 * 3)   # per stage, output pin and edge: 3 figures
            # one figure moved at a time, where it moves nothing else: the last stage's delay to
            # the output port outp, the first stage's transition at outp, the last stage's at the
            # port outn; just past, then just inside the limit, either way
            for fig, pin, idx, who, scale_by in (("delay", "outp", 0, ("u_b", "outp"), 1.0),
                                                 ("transition_out", "u_a/outp", 1, ("u_a", "outp"), 1.0),
                                                 ("transition_load", "outn", 1, ("u_b", "outn"), 1.0)):
                row = next(r for r in rows if r[4] == fig and (r[1], r[2]) == who and r[3] == "rise")
                self.assertEqual(row[7], max(rel * abs(row[6]), abs_ps))
                for sign in (1, -1):
                    for k, caught in ((1.001, True), (0.999, False)):
                        sta = json.loads(json.dumps(ref))
                        sta[pin]["rise"][idx] += sign * k * row[7] * scale_by
                        _, m = timing.compare(self.ORDER, self.LOADS, sta, ref, rel, abs_ps)
                        if caught:
                            self.assertEqual(len(m), 1, (scale, fig, sign, m))
                            self.assertIn(f"{who[0]} ", m[0])
                            self.assertIn(f"{who[1]} rise {fig}:", m[0])
                        else:
                            self.assertEqual(m, [], (scale, fig, sign, k))

    def test_delay_starts(self):
        """A stage's delay starts at the later of its two input edges in OpenSTA's figures and at
        their mean in ngspice's: 4 ps of skew moves the first by 4 ps, the second by 2."""
        ref = self.pins(1.0)
        skewed = json.loads(json.dumps(ref))
        skewed["u_b/inn"]["fall"][0] += 4.0
        rows = {(r[1], r[2], r[3], r[4]): r for r in timing.compare(self.ORDER, self.LOADS, skewed, skewed, 0.1, 3.0)[0]}
        base = {(r[1], r[2], r[3], r[4]): r for r in timing.compare(self.ORDER, self.LOADS, ref, ref, 0.1, 3.0)[0]}
        key = ("u_b", "outp", "rise", "delay")
        self.assertAlmostEqual(base[key][5] - rows[key][5], 4.0)
        self.assertAlmostEqual(base[key][6] - rows[key][6], 2.0)

    def test_non_finite_and_non_positive(self):
        ref = self.pins(1.0)
        for bad in (float("inf"), float("-inf"), float("nan")):
            sta = json.loads(json.dumps(ref))
            sta["u_b/outp"]["fall"][1] = bad
            _, m = timing.compare(self.ORDER, self.LOADS, sta, ref, 0.1, 3.0)
            self.assertEqual(len(m), 1, m)
            self.assertEqual(timing.non_finite(sta), ["u_b/outp fall"])
        sta = json.loads(json.dumps(ref))
        sta["u_a/outn"]["rise"][1] = 0.0
        ref0 = json.loads(json.dumps(ref))
        ref0["u_a/outn"]["rise"][1] = 0.0
        _, m = timing.compare(self.ORDER, self.LOADS, sta, ref0, 0.1, 3.0)
        self.assertEqual(len(m), 1, m)     # equal, but not positive
        self.assertEqual(timing.number("-INF"), float("-inf"))
        self.assertTrue(timing.number("INF") > 1e300 and timing.number("junk") != timing.number("junk"))

    def test_chain_order(self):
        topo = {"chain": {i: {"master": m, "pins": p} for i, m, p in reversed(self.ORDER)},
                "ports": {"inp": "inp", "inn": "inn", "outp": "outp", "outn": "outn"}}
        order = timing.stages(topo)
        self.assertEqual([i for i, _, _ in order], ["u_a", "u_b"])
        self.assertEqual(timing.loads_of(order, topo), self.LOADS)
        topo["chain"]["u_c"] = {"master": "cml_buf_x1", "pins": {"inp": "x", "inn": "y", "outp": "z", "outn": "w"}}
        with self.assertRaises(ValueError):
            timing.stages(topo)


class TimingCases(unittest.TestCase):
    """The timing gate on the main run's routed block (test_1 makes it), OpenSTA only: the
    ngspice reference is the main run's own (timing/reference.json), not simulated again. The
    control passes; each damaged input fails at `timing`: the views as they were (thresholds as
    percentages of VDD near the top rail, the slew's lower threshold on the delay threshold, 3 x 3
    tables: the delay calculator diverges), one Liberty table scaled by 1.2 (that stage off by
    more than the limit, the others within it), one routed net's capacitance doubled in the SPEF
    given to OpenSTA: the input port's net inn, which the SDC's driving cell drives (its
    transitions off; the nets between the stages carry 1-4 fF of wire beside 20-45 fF of pins,
    and doubling one moves no figure past the limit)."""
    SCALED = ("cml_buf_x2", "outp", "inp", "cell_rise")     # master, pin, related pin, table
    DOUBLED = "inn"        # the input port's net, driven by the SDC's driving cell (cml_buf_x1)

    def setUp(self):
        if not kit_present():
            self.fail("nokit: PDK_ROOT has no ihp-sg13g2")
        self.ref = MAIN / "timing" / "reference.json"
        self.assertTrue(self.ref.is_file(), f"no {self.ref}: test_1 makes it")
        self.work = WORK / "timing_cases"
        self.work.mkdir(parents=True, exist_ok=True)

    def timing(self, name, libs=None, spef_path=None):
        """Run timing.py against the main run's reference; (passed, output, verdict line)."""
        kit_lib = run_block.kit_lib(pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2")
        cmd = [python(), ROOT / "signoff" / "block" / "timing.py", "--results", results(), "--kit-lib", kit_lib,
               "--lib", *(libs or VIEWS["lib"]), "--masters", *MASTERS, "--netlist", *VIEWS["spice"],
               "--out", self.work / name, "--reference", self.ref]
        if spef_path:
            cmd += ["--spef", spef_path]
        p = subprocess.run([str(c) for c in cmd], cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                           text=True, stdin=subprocess.DEVNULL)
        verdict = [ln for ln in p.stdout.splitlines() if re.match(r"(PASS|FAIL) timing: ", ln)]
        self.assertTrue(verdict, p.stdout[-2000:])
        self.assertEqual(p.returncode == 0, verdict[-1].startswith("PASS"), p.stdout[-2000:])
        return p.returncode == 0, p.stdout, verdict[-1]

    def off_stages(self, name):
        """The (instance, pin) of every figure off in a run's timing.tsv."""
        rows = [r.split("\t") for r in (self.work / name / "timing.tsv").read_text().splitlines()[1:]]
        return {(r[1], r[2]) for r in rows if r[-1] == "False"}

    def test_control_passes(self):
        ok, out, line = self.timing("control")
        self.assertTrue(ok, line)

    def test_vdd_form_liberty_fails_timing(self):
        libs = [ROOT / "tests" / "cases" / "liberty_vdd_form" / f"{m}_typ.lib" for m in MASTERS]
        ok, out, line = self.timing("vdd_form", libs=libs)
        self.assertFalse(ok, line)
        print(f"\nthe views with thresholds of VDD: caught by timing: {line}")

    def test_one_table_scaled_fails_timing(self):
        master, pin, related, table = self.SCALED
        libs = list(VIEWS["lib"])
        i = MASTERS.index(master)
        libs[i] = self.work / f"{master}_typ_scaled.lib"
        sys.path.insert(0, str(ROOT / "tests"))
        import damage  # tests/damage.py
        text, n = damage.scale_table(VIEWS["lib"][i].read_text(), pin, related, table, 1.2)
        libs[i].write_text(text)
        ok, out, line = self.timing("scaled", libs=libs)
        self.assertFalse(ok, line)
        insts = {i for i, m in json.loads((self.work / "scaled" / "sta" / "sta.json").read_text())["chain"].items()
                 if m["master"] == master}
        off = self.off_stages("scaled")
        self.assertEqual(off, {(i, pin) for i in insts}, off)   # that master's stage, that pin, alone
        print(f"\none table of {master} x 1.2 ({pin} <- {related} {table}): caught by timing: {line}")

    def test_one_net_cap_doubled_fails_timing(self):
        text = (results() / "6_final.spef").read_text()
        bad = self.work / "doubled.spef"
        bad.write_text(spef.scale_net_caps(text, self.DOUBLED, 2.0))
        ok, out, line = self.timing("doubled", spef_path=bad)
        self.assertFalse(ok, line)
        self.assertIn("driver", {i for i, _ in self.off_stages("doubled")}, line)   # the stage driving it
        print(f"\nnet {self.DOUBLED}'s capacitance x 2 in the SPEF: caught by timing: {line}")


    def cut_or_stretched(self, name, how):
        """timing.py on the main run with net n3 (u_buf2 -> u_buf3, both cml_buf_x4) changed in the
        SPEF given to OpenSTA: 'cut' (the resistor into u_buf3's input gone) or 'stretched' (every
        resistance of the net x 2); (passed, verdict line)."""
        text = (results() / "6_final.spef").read_text()
        net = spef.read(text, [self.STRETCHED])[self.STRETCHED]
        load = next(node for kind, node, d in net.conn if d == "I")
        if how == "cut":
            nm = {v: k for k, v in spef.name_map(text).items()}
            inst, pin = load.split(":")
            tok = f"{nm.get(inst, inst)}:{pin}"
            out, inside, sec, dropped = [], False, None, 0
            for ln in text.splitlines(keepends=True):
                w = ln.split()
                if w[:1] == ["*D_NET"]:
                    inside = w[1] == nm.get(net.name, net.name)
                elif w[:1] and w[0] in ("*CONN", "*CAP", "*RES", "*END"):
                    sec = w[0]
                elif inside and sec == "*RES" and len(w) == 4 and tok in w[1:3]:
                    dropped += 1
                    continue
                out.append(ln)
            self.assertEqual(dropped, 1, f"resistors into {load} in *D_NET {net.name}")
            bad = "".join(out)
        else:
            bad = scale_net_res(text, self.STRETCHED, 2.0)
        path = self.work / f"{name}.spef"
        path.write_text(bad)
        ok, out, line = self.timing(name, spef_path=path)
        return ok, line, load

    def test_route_elmore_against_ngspice(self):
        """The routes' Elmore delays (timing.routes, the first moment of each net's RC network)
        against ngspice on the main run's SPEF: every net of the chain as the gate's deck has it
        (timing.net_elements: R, every capacitance to ground), a 1 V step at its driver, the pin's
        capacitance at each load (the Liberty's, the SDC's 50 fF at an output port); the area
        above the load's response, integral of (1 - v) dt, is its Elmore delay: within 1 %."""
        import numpy as np
        sys.path.insert(0, str(ROOT / "bench"))
        import spice
        import views_lib
        topo = json.loads((MAIN / "timing" / "sta" / "sta.json").read_text())
        topo.update(timing.sdc_port_figures((results() / "6_final.sdc").read_text(), topo["ports"]))
        order = timing.stages(topo)
        names = sorted({n for _, _, p in order for n in p.values()})
        nets = spef.read(results() / "6_final.spef", names)
        caps = {m: {k: v["capacitance"] for k, v in views_lib.input_caps_ff(lib.read_text(), m).items()}
                for m, lib in zip(MASTERS, VIEWS["lib"])}
        rows = timing.routes(order, topo, nets, caps)
        lines, node_of = timing.net_elements(nets)
        step = 1.0
        for k, net in enumerate(names):
            drv = spef.driver(nets[net]).replace(":", "/")
            lines.append(f"Vstep{k} {node_of[drv]} 0 PWL(0 0 {step}p 0 {step + 0.001}p 1)")
        for k, (net, drv, load, e, r, ff, cml) in enumerate(rows):
            lines.append(f"Cpin{k} {node_of[load]} 0 {ff}f")
        probes = [node_of[load] for _, _, load, *_ in rows]
        deck = ["* the chain's nets, a step at each driver", *lines, ".option num_threads=1",
                ".tran 0.005p 400p 0 0.02p", ".control", "run", "set wr_singlescale", "set wr_vecnames",
                "wrdata w.txt " + " ".join(f"v({n})" for n in probes), ".endc", ".end"]
        out = self.work / "elmore_ngspice"
        spice.run("\n".join(deck) + "\n", out, name="elmore")
        w = {k: np.array(v) for k, v in spice.read_wrdata(out / "w.txt").items()}
        tt = w["time"] * 1e12
        worst = 0.0
        for net, drv, load, e, r, ff, cml in rows:
            v = w[f"v({node_of[load]})"]
            keep = tt >= step
            area = float(np.trapezoid(1.0 - v[keep], tt[keep]))
            self.assertAlmostEqual(area, e, delta=0.01 * e, msg=f"{net} {drv} -> {load}")
            worst = max(worst, abs(area - e) / e)
        print(f"\n{len(rows)} routes' Elmore delays equal ngspice's step response areas within 1 % "
              f"(largest difference {100 * worst:.2f} %)")

    STRETCHED = "n3"      # u_buf2/outn -> u_buf3/inn: the example's route into a cml_buf_x4 input

    def test_route_past_bound_in_spef_fails_timing(self):
        ok, line, load = self.cut_or_stretched("stretched", "stretched")
        self.assertFalse(ok, line)
        self.assertIn(f"net {self.STRETCHED} (u_buf2/outn -> {load.replace(':', '/')}) Elmore delay ", line)
        self.assertIn("past the spec's block_timing_elmore_ps", line)
        print(f"\nnet {self.STRETCHED}'s resistance x 2 in the SPEF: caught by timing: {line}")

    def test_net_cut_in_spef_fails_timing(self):
        ok, line, load = self.cut_or_stretched("cut", "cut")
        self.assertFalse(ok, line)
        self.assertIn(f"{self.STRETCHED}: {load} not joined to its driver", line)
        print(f"\nnet {self.STRETCHED} cut in the SPEF: caught by timing: {line}")


class ExtraStages(unittest.TestCase):
    """The library's cells the example does not use: each a stage at the start of its chain, placed
    alone on a free row line; a cell without a buffer's pins refused by name. No flow."""

    def setUp(self):
        self.root = pathlib.Path(tempfile.mkdtemp(prefix="extra_", dir=ROOT / "build"))

    def tearDown(self):
        import shutil
        shutil.rmtree(self.root, ignore_errors=True)

    def cell(self, name, width, pins="inp inn outp outn vbias VDD VSS"):
        for rel, text in ((f"cells/{name}/{name}.cdl", f"* {name}\n.SUBCKT {name} {pins}\n.ENDS {name}\n"),
                          (f"build/cells/{name}/{name}.lef", f"MACRO {name}\n  SIZE {width} BY 7.56 ;\nEND {name}\n")):
            (self.root / rel).parent.mkdir(parents=True, exist_ok=True)
            (self.root / rel).write_text(text)

    def test_none_when_the_example_uses_every_cell(self):
        self.assertEqual(run_block.extra_stages(run_block.CML_MASTERS, self.root), [])

    def test_stages_placed_alone_and_chained(self):
        self.cell("cml_a", 7.68)
        self.cell("cml_b", 12.48)
        st = run_block.extra_stages(run_block.CML_MASTERS + ["cml_a", "cml_b"], self.root)
        self.assertEqual([(i, m, y, o) for i, m, _, y, o in st],
                         [("u_cml_a", "cml_a", 56.70, "R0"), ("u_cml_b", "cml_b", 56.70, "R0")])
        self.assertAlmostEqual(st[1][2] - st[0][2], 7.68 + 4 * 0.48)   # 4 sites apart
        v = run_block.block_verilog((run_block.CASE / "block.v").read_text(), st)
        self.assertIn("cml_a u_cml_a (.inp(inp), .inn(inn), .outp(pitail_x1p), .outn(pitail_x1n)", v)
        self.assertIn("cml_b u_cml_b (.inp(pitail_x1p), .inn(pitail_x1n), .outp(pitail_x2p), .outn(pitail_x2n)", v)
        self.assertIn(".inp(pitail_x2p), .inn(pitail_x2n)", v)       # the last drives the example's first
        self.assertEqual(len(re.findall(r"\.inp\(inp\)", v)), 1)
        # a wide cell goes to the next free row line
        self.cell("cml_w", 70.08)
        st = run_block.extra_stages(run_block.CML_MASTERS + ["cml_a", "cml_w"], self.root)
        self.assertEqual([y for *_, y, _ in st], [56.70, 71.82])

    def test_cell_without_a_buffers_pins_refused_by_name(self):
        self.cell("cml_l", 9.6, pins="dp dn clkp clkn qp qn vbias VDD VSS")
        with self.assertRaisesRegex(ValueError, r"cml_l: its pins .* are not a buffer's .* by hand"):
            run_block.extra_stages(run_block.CML_MASTERS + ["cml_l"], self.root)


class BlockGate(unittest.TestCase):
    def test_0_nokit(self):
        env = dict(os.environ, PDK_ROOT="/nonexistent-pdk")
        rc, text, _, _ = driver("--work", WORK / "test_nokit", env=env)
        self.assertEqual(rc, 1, text)
        self.assertIn("nokit", text.splitlines(), text)
        self.assertTrue(text.strip().splitlines()[-1].startswith("FAIL block: nokit"), text)

    def test_1_gate_passes(self):
        if not kit_present():
            self.fail("nokit: PDK_ROOT has no ihp-sg13g2")
        summary = MAIN / "summary.json"
        ok = MAIN / "block.ok"
        fresh = ok.is_file() and summary.is_file() and all(
            ok.stat().st_mtime >= p.stat().st_mtime for p in INPUTS if p.exists())
        if fresh:  # and made from these very views
            used = json.loads(summary.read_text()).get("inputs", {})
            fresh = all([u.get("sha256") for u in used.get(v, [])] ==
                        [hashlib.sha256(p.read_bytes()).hexdigest() if p.is_file() else None for p in paths]
                        for v, paths in VIEWS.items())
        if not fresh:
            rc, text, gates, failed = driver("--work", MAIN, *cell_args())
            self.assertEqual(rc, 0, text)
            ok.touch()
        s = json.loads(summary.read_text())
        self.assertIsNone(s["failed"], s)
        self.assertEqual(sorted(g for g, v in s["gates"].items() if v["pass"]), sorted(run_block.GATES), s)

    def test_2_no_obs_fails_at_crossing(self):
        t = self.patched_run("no-obs")
        for m, lef in zip(MASTERS, t.views["lef"]):
            text = lef.read_text()
            self.assertNotRegex(text, r"(?m)^\s*OBS\s*$", m)
            self.assertIn("PIN VDD", text, m)
        failed, text, gates = self.must_fail(t, "--gates", "flow,place,route,power,nobuf,crossing")
        self.assertEqual(failed, "crossing", text)
        self.assertTrue(gates.get("flow") and gates.get("route") and gates.get("power"), text)

    def test_3_no_vdd_fails_at_power_or_lvs(self):
        t = self.patched_run("no-vdd")
        for m, lef in zip(MASTERS, t.views["lef"]):
            text = lef.read_text()
            self.assertNotIn("PIN VDD", text, m)
            self.assertIn("PIN VSS", text, m)
            self.assertRegex(text, r"(?m)^\s*OBS\s*$", m)
        failed, text, gates = self.must_fail(t, "--gates", "flow,place,route,power,lvs")
        self.assertIn(failed, ("power", "lvs"), text)
        if failed == "lvs":  # else pdn_post.tcl stopped the floorplan: no VDD pin to join
            self.assertTrue(gates.get("flow") and gates.get("route") and gates.get("power"), text)

    def test_4_no_power_fails_at_sta_power(self):
        if not kit_present():
            self.fail("nokit: PDK_ROOT has no ihp-sg13g2")
        netlist = results() / "6_final.v"
        self.assertTrue(netlist.is_file(), f"no {netlist}: test_1 makes it")
        libs = list(VIEWS["lib"])
        work = WORK / "no_power"
        work.mkdir(parents=True, exist_ok=True)
        i = MASTERS.index("cml_buf_x2")  # the middle of the chain; the others keep their power
        libs[i] = work / f"{MASTERS[i]}_typ_no_power.lib"
        libs[i].write_text(no_power(VIEWS["lib"][i].read_text()))
        kit_lib = run_block.kit_lib(pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2")
        p = subprocess.run([python(), str(ROOT / "signoff" / "block" / "sta_power.py"), "--netlist", str(netlist),
                            "--top", run_block.TOP, "--kit-lib", str(kit_lib), "--lib", *map(str, libs),
                            "--masters", *MASTERS, "--min-insts", str(run_block.N_CML), "--out", str(work / "run")],
                           cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                           stdin=subprocess.DEVNULL)
        self.assertEqual(p.returncode, 1, p.stdout)
        self.assertTrue(p.stdout.strip().splitlines()[-1].startswith("FAIL sta_power: "), p.stdout)
        self.assertRegex(p.stdout, r"u_buf1 \(cml_buf_x2\): report_power 0\.000000e\+00 W", p.stdout)

    def test_5_gds_clash_fails_at_flow(self):
        if not kit_present():
            self.fail("nokit: PDK_ROOT has no ihp-sg13g2")
        import klayout.db as db
        work = WORK / "gds_clash"
        work.mkdir(parents=True, exist_ok=True)
        gds = []
        for i, m in enumerate(MASTERS):  # each its own top cell; the first two share a subcell name
            ly = db.Layout()
            top = ly.create_cell(m)
            sub = ly.create_cell("nmos" if i < 2 else f"{m}_nmos")
            sub.shapes(ly.layer(1, 0)).insert(db.Box(0, 0, 100 * (i + 1), 100))
            top.insert(db.CellInstArray(sub.cell_index(), db.Trans()))
            gds.append(work / f"{m}.gds")
            ly.write(str(gds[-1]))
        args = [a for a in cell_args()]
        args[args.index("--gds") + 1:args.index("--gds") + 1 + len(MASTERS)] = gds
        rc, text, gates, failed = driver("--work", work / "run", *args, "--gates", "flow")
        self.assertEqual(rc, 1, text)
        self.assertEqual(failed, "flow", text)
        self.assertIn("nmos in cml_buf_x1.gds and cml_buf_x2.gds", text)
        self.assertFalse((work / "run" / "flow.log").exists(), text)  # stopped before ORFS

    def must_fail(self, where, *args):
        """A driver run from the main run's synthesized netlist that must fail: where is a name
        (this repository's driver, into WORK/name) or a patched copy from patched_run (its own
        driver, design folder and views, into its run folder's block/); returns (failed gate,
        output, {gate: passed?})."""
        if not kit_present():
            self.fail("nokit: PDK_ROOT has no ihp-sg13g2")
        if isinstance(where, str):
            rc, text, gates, failed = driver("--work", WORK / where, *cell_args(), *args, *synth_netlist())
        else:
            views = [a for v, paths in where.views.items() for a in (f"--{v}", *paths)]
            rc, text, gates, failed = driver("--work", where.run / "block", *views, *args, *synth_netlist(),
                                             root=where.src, env=patched.env())
        self.assertEqual(rc, 1, text)
        return failed, text, gates

    def patched_run(self, fault):
        """A copy of the source with tests/faults/<fault>.patch applied (tests/patched.py); when the
        patch changes the engine, the masters are built there and their LEF and GDS are the run's
        (the Liberty, CDL and netlists VIEWS'), else every view is VIEWS'. Sets t.views."""
        if not kit_present():
            self.fail("nokit: PDK_ROOT has no ihp-sg13g2")
        t = patched.tree(fault)
        t.views = {v: list(paths) for v, paths in VIEWS.items()}
        if t.touches_engine():
            outs = [t.build_cell(m) for m in MASTERS]
            t.views["lef"] = [o / f"{m}.lef" for o, m in zip(outs, MASTERS)]
            t.views["gds"] = [o / f"{m}.gds" for o, m in zip(outs, MASTERS)]
        return t

    def place_case(self, name, who, x, y):
        """The placement list with one block moved to (x, y); the flow must stop at gate place,
        naming that block alone."""
        entries = []
        for e in PLACE:
            inst, ex, ey, orient = e
            entries.append(f"{{{inst} {x if inst == who else ex} {y if inst == who else ey} {orient}}}")
        failed, text, _ = self.must_fail(name, "--place", " ".join(entries))
        said = [ln for ln in text.splitlines() if ln.startswith(f"FAIL {failed}:")][0]
        self.assertIn(f"macro_place.tcl: {who}:", said)
        self.assertEqual([i for i, *_ in PLACE if f"{i}:" in said], [who], said)
        return failed, said

    def test_6_block_half_a_site_off_the_grid_fails_at_place(self):
        inst, x, y, _ = PLACE[1]  # u_buf1, mirrored, in the middle of the run of three
        failed, said = self.place_case("off_grid", inst, f"{float(x) + 0.24:.2f}", y)
        self.assertEqual(failed, "place", said)
        self.assertIn("0.24 um off the site grid", said)

    def test_7_block_on_a_vdd_row_line_fails_at_place(self):
        inst, x, y, _ = PLACE[2]  # u_buf0, one row up: its lower edge on the VDD line
        failed, said = self.place_case("vdd_line", inst, x, f"{float(y) + 3.78:.2f}")
        self.assertEqual(failed, "place", said)
        self.assertIn("is a VDD row line", said)

    def test_8_no_rails_fails_at_power(self):
        t = self.patched_run("no-rails")
        self.assertNotRegex((t.src / "tests" / "cases" / "block" / "config.mk").read_text(), r"(?m)^export POST_PDN_TCL")
        failed, text, gates = self.must_fail(t, "--gates", "flow,place,route,power")
        self.assertEqual(failed, "power", text)
        said = [ln for ln in text.splitlines() if ln.startswith("FAIL power:")][0]
        self.assertIn("floorplan: no power check after pdngen", said)
        alone, _ = run_block.keepout()
        hit = sorted(set(re.findall(r"Unconnected instance (\w+)/", said)))
        self.assertEqual(hit, sorted(alone), said)  # the run kept alone, not u_buf3 beside kit cells

    def test_9_bias_jog_fails_at_lvs(self):
        t = self.patched_run("bias-jog")
        self.bias_jog_drawn(t)
        failed, text, gates = self.must_fail(t, "--gates", "flow,place,route,power,lvs")
        self.assertEqual(failed, "lvs", text)
        self.assertTrue(gates.get("flow") and gates.get("place") and gates.get("route") and gates.get("power"), text)
        self.assertIn("port vbias:", text)  # vbias of the layout is not the schematic's

    def test_10_no_abut_fails_at_route(self):
        t = self.patched_run("no-abut")
        config = (t.src / "tests" / "cases" / "block" / "config.mk").read_text()
        self.assertNotRegex(config, r"(?m)^export (PRE_GLOBAL_ROUTE_TCL|POST_DETAIL_ROUTE_TCL)")
        failed, text, gates = self.must_fail(t, "--gates", "flow,place,route")
        self.assertEqual(failed, "route", text)
        self.assertIn("DRT-0206", text)  # checkConnectivity: the run of three, vbias to every block

    def test_11_fault_options_refused(self):
        for opt in (["--damage", "no-vdd"], ["--damage", "bias-jog"], ["--no-rails"], ["--no-abut"]):
            work = WORK / "refused"
            rc, text, _, _ = driver("--work", work, *opt)
            self.assertEqual(rc, 1, text)
            self.assertIn(f"FAIL block: arguments: unrecognized arguments: {' '.join(opt)}", text)
            self.assertFalse(work.exists(), text)

    # Routes and the timing bound (README, "Timing"): placements of the example with every corner on
    # the site grid and a VSS row line, as the placement rules allow, run through the gates up to timing.
    PAST_BOUND = {"u_buf2": ("26.40", "MY"), "u_buf0": ("64.80", "R0")}   # gaps of 5 and 7 sites in the run
    INSIDE_BOUND = {"u_buf0": ("86.40", "R0")}                            # u_buf0 52 sites right of u_buf1

    def moved(self, moves):
        return " ".join(f"{{{i} {moves[i][0] if i in moves else x} {y} {moves[i][1] if i in moves else o}}}"
                        for i, x, y, o in PLACE)

    def test_12_route_past_bound_fails_at_timing(self):
        """u_buf2 five sites left of u_buf1, u_buf0 seven sites right of it: the router takes u_buf2's
        output to u_buf3 a longer way (176 ohm, 6.96 ps of Elmore delay in the runs that set the
        bound) and the gate fails timing naming that net and the spec's bound."""
        failed, text, gates = self.must_fail("route_past_bound", "--place", self.moved(self.PAST_BOUND),
                                             "--gates", "flow,place,route,power,sta_power,timing")
        self.assertEqual(failed, "timing", text)
        self.assertTrue(all(gates.get(g) for g in ("flow", "place", "route", "power", "sta_power")), text)
        said = [ln for ln in text.splitlines() if ln.startswith("FAIL timing:")][0]
        limit = float(run_block.spec.load()["limits"]["block_timing_elmore_ps"])
        hits = re.findall(r"net (\S+) \((u_buf\d)/out[pn] -> (u_buf\d)/in[pn]\) Elmore delay ([\d.]+) ps past the "
                          r"spec's block_timing_elmore_ps ([\d.]+) ps", said)
        self.assertTrue(hits, said)
        self.assertIn(("u_buf2", "u_buf3"), {(a, b) for _, a, b, _, _ in hits}, said)
        self.assertTrue(all(float(e) > limit and float(lim) == limit for *_, e, lim in hits), said)
        print(f"\nroute past the bound: {said[:300]}")

    def test_13_route_inside_bound_passes_timing(self):
        """u_buf0 52 sites right of u_buf1 (long input-port routes and u_buf0 -> u_buf1): every
        route into a CML input within the bound, the longest near it, and timing passes."""
        if not kit_present():
            self.fail("nokit: PDK_ROOT has no ihp-sg13g2")
        work = WORK / "route_inside_bound"
        rc, text, gates, failed = driver("--work", work, *cell_args(), "--place", self.moved(self.INSIDE_BOUND),
                                         "--gates", "flow,place,route,power,sta_power,timing", *synth_netlist())
        self.assertEqual(rc, 0, text)
        self.assertTrue(all(gates.get(g) for g in ("flow", "place", "route", "power", "sta_power", "timing")), text)
        limit = float(run_block.spec.load()["limits"]["block_timing_elmore_ps"])
        rows = [ln.split("\t") for ln in (work / "timing" / "routes.tsv").read_text().splitlines()[1:]]
        cml = [float(r[3]) for r in rows if r[6] != "port"]
        self.assertEqual(len(cml), 8, rows)      # the two input ports and three pairs between stages
        self.assertLessEqual(max(cml), limit)
        self.assertGreater(max(cml), 0.8 * limit, "not near the bound: the case shows nothing about it")
        print(f"\nroute inside the bound: longest {max(cml):.2f} ps of {limit:g} ps; timing passed")

    JOG = "cml_buf_x2"   # u_buf1, mirrored, in the middle of the run of three

    def bias_jog_drawn(self, t):
        """The copy's masters are what bias-jog.patch says: cml_buf_x2's Metal3 bias rail's ends
        (2 sites each) one track down, its middle, Via2, Metal2 and Metal1 where they were, its LEF
        the main build's; the other masters byte for byte the main build's."""
        import klayout.db as db
        for m, lef, gds in zip(MASTERS, t.views["lef"], t.views["gds"]):
            self.assertEqual(lef.read_bytes(), VIEWS["lef"][MASTERS.index(m)].read_bytes(), m)
            if m != self.JOG:
                self.assertEqual(gds.read_bytes(), VIEWS["gds"][MASTERS.index(m)].read_bytes(), m)
        i = MASTERS.index(self.JOG)
        regions = []
        for p in (VIEWS["gds"][i], t.views["gds"][i]):
            ly = db.Layout()
            ly.read(str(p))
            top = ly.cell(self.JOG)
            regions.append({(li, dt): db.Region(top.begin_shapes_rec(ly.layer(li, dt))).merged()
                            for li, dt in ((30, 0), (30, 2), (29, 0), (10, 0), (8, 0))})
        before, after = regions
        for key in ((29, 0), (10, 0), (8, 0)):  # Via2, Metal2, Metal1 untouched
            self.assertTrue((before[key] ^ after[key]).is_empty(), key)
        width = int(round(run_block.liberty.lef_size(self.JOG, VIEWS["lef"][i])[0] * 1000))
        for r in (db.Region(db.Box(0, -1, 1, 10000)), db.Region(db.Box(width - 1, -1, width, 10000))):  # the edges
            ys_before = sorted((q.bbox().bottom, q.bbox().top) for q in (before[(30, 0)] & r).each())
            ys_after = sorted((q.bbox().bottom, q.bbox().top) for q in (after[(30, 0)] & r).each())
            self.assertIn((740, 940), ys_before)
            self.assertNotIn((740, 940), ys_after)
            self.assertIn((320, 520), ys_after)
        # the middle of the rail (where the tails' Via2 land) is where it was, one piece with the ends
        mid = db.Region(db.Box(2000, 700, width - 2000, 1000))
        self.assertTrue(((before[(30, 0)] & mid) ^ (after[(30, 0)] & mid)).is_empty())
        self.assertEqual(len([q for q in after[(30, 0)].each() if q.bbox().bottom == 320]), 1)
        # the Metal3 pin shape on the middle piece only
        self.assertTrue((after[(30, 2)] - after[(30, 0)]).is_empty())


if __name__ == "__main__":
    unittest.main()
