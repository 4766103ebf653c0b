"""The block gate (signoff/block/run_block.py, `make block`): it passes on the cell as built, and
real flow runs with a damaged cell LEF fail at the gate that names the damage.

- test_1_gate_passes: the gate's run in build/block/main (made by `make block`, or here when
  missing or older than its inputs) passed every gate: flow, route, power, nobuf, crossing, drc, lvs.
- test_2_no_obs_fails_at_crossing: the LEF without its OBS; the flow (from the synthesized
  netlist of the main run) routes foreign nets over the cells and the crossing check fails.
- test_3_no_vdd_fails_at_power_or_lvs: the LEF without PIN VDD; the gates flow, route, power, lvs
  run (nobuf, crossing and drc skipped to keep it cheap) and the first failure is power or lvs.
- test_0_nokit: without the kit the driver prints `nokit` and fails.
- small: lef_variant removes exactly one block and refuses a LEF without it.
Run: $PYTHON_EXE -m unittest discover -s tests -p test_block.py -v   (from the repo root)
"""
import hashlib
import json
import os
import pathlib
import subprocess
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "signoff" / "block"))
import lef_variant  # noqa: E402

DRIVER = ROOT / "signoff" / "block" / "run_block.py"
# The runs' folders: build/block/{main,no_obs,no_vdd,test_nokit} (PITAIL_BLOCK_WORK moves them).
WORK = pathlib.Path(os.environ.get("PITAIL_BLOCK_WORK", ROOT / "build" / "block"))
MAIN = WORK / "main"
CELL = "cml_buf_x1"
# The cell's views: the build's (as `make block` uses them); PITAIL_BLOCK_LEF / _GDS / _CDL point
# the tests at other files (a candidate LEF, say).
LEF = pathlib.Path(os.environ.get("PITAIL_BLOCK_LEF", ROOT / "build" / "cells" / CELL / f"{CELL}.lef"))
GDS = pathlib.Path(os.environ.get("PITAIL_BLOCK_GDS", ROOT / "build" / "cells" / CELL / f"{CELL}.gds"))
CDL = pathlib.Path(os.environ.get("PITAIL_BLOCK_CDL", ROOT / "cells" / CELL / f"{CELL}.cdl"))
INPUTS = [LEF, GDS, ROOT / "views" / f"{CELL}_typ.lib", CDL,
          *sorted((ROOT / "tests" / "cases" / "block").glob("*")),
          *sorted((ROOT / "signoff" / "block").glob("*.py")), *sorted((ROOT / "signoff" / "block").glob("*.tcl"))]


def python():
    return os.environ.get("PYTHON_EXE", sys.executable)


def driver(*args, env=None):
    """Run the block driver; return (returncode, output, {gate: pass?}, failed gate or None)."""
    p = subprocess.run([python(), str(DRIVER), *[str(a) for a in args]], cwd=ROOT, env=env,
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
    return ["--lef", LEF, "--gds", GDS, "--lib", ROOT / "views" / f"{CELL}_typ.lib",
            "--cdl", CDL]


def synth_netlist():
    v = MAIN / "results" / "ihp-sg13g2" / "block" / "base" / "1_2_yosys.v"
    return ["--synth-netlist", v] if v.is_file() else []


def kit_present():
    pdk = os.environ.get("PDK_ROOT", "")
    return bool(pdk) and (pathlib.Path(pdk) / "ihp-sg13g2" / "libs.tech" / "klayout").is_dir()


class Small(unittest.TestCase):
    LEF = ("VERSION 5.8 ;\nMACRO c\n    CLASS CORE ;\n    PIN VDD\n        USE POWER ;\n        PORT\n"
           "            LAYER Metal1 ;\n                RECT 0 1 2 3 ;\n        END\n    END VDD\n"
           "    PIN VSS\n        USE GROUND ;\n    END VSS\n    OBS\n        LAYER Metal2 ;\n"
           "            RECT 0 0 1 1 ;\n    END\nEND c\nEND LIBRARY\n")

    def test_no_vdd(self):
        out = lef_variant.damage(self.LEF, "no-vdd", "c")
        self.assertNotIn("PIN VDD", out)
        self.assertIn("PIN VSS", out)
        self.assertIn("OBS", out)
        self.assertIn("END c", out)

    def test_no_obs(self):
        out = lef_variant.damage(self.LEF, "no-obs", "c")
        self.assertNotIn("OBS", out)
        self.assertIn("PIN VDD", out)
        self.assertIn("END VSS", out)
        self.assertIn("END c", out)

    def test_nothing_to_remove_is_an_error(self):
        with self.assertRaises(SystemExit):
            lef_variant.damage(lef_variant.damage(self.LEF, "no-obs", "c"), "no-obs", "c")
        with self.assertRaises(SystemExit):
            lef_variant.damage(self.LEF, "no-vdd", "other")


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
            now = {"lef": LEF, "gds": GDS, "cdl": CDL}
            fresh = all(used.get(k, {}).get("sha256") == hashlib.sha256(p.read_bytes()).hexdigest()
                        for k, p in now.items() if p.is_file())
        if not fresh:
            rc, text, gates, failed = driver("--work", MAIN, *cell_args())
            self.assertEqual(rc, 0, text)
            ok.touch()
        s = json.loads(summary.read_text())
        self.assertIsNone(s["failed"], s)
        self.assertEqual(sorted(g for g, v in s["gates"].items() if v["pass"]),
                         sorted(["flow", "route", "power", "nobuf", "crossing", "drc", "lvs"]), s)

    def test_2_no_obs_fails_at_crossing(self):
        if not kit_present():
            self.fail("nokit: PDK_ROOT has no ihp-sg13g2")
        rc, text, gates, failed = driver("--work", WORK / "no_obs", *cell_args(),
                                         "--damage", "no-obs", "--gates", "flow,route,power,nobuf,crossing",
                                         *synth_netlist())
        self.assertEqual(rc, 1, text)
        self.assertEqual(failed, "crossing", text)
        self.assertTrue(gates.get("flow") and gates.get("route") and gates.get("power"), text)

    def test_3_no_vdd_fails_at_power_or_lvs(self):
        if not kit_present():
            self.fail("nokit: PDK_ROOT has no ihp-sg13g2")
        rc, text, gates, failed = driver("--work", WORK / "no_vdd", *cell_args(),
                                         "--damage", "no-vdd", "--gates", "flow,route,power,lvs",
                                         *synth_netlist())
        self.assertEqual(rc, 1, text)
        self.assertIn(failed, ("power", "lvs"), text)
        self.assertTrue(gates.get("flow") and gates.get("route"), text)


if __name__ == "__main__":
    unittest.main()
