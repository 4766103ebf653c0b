"""Bad input through the wrapper (pcell/build_cell.py), and the kit's loading.

Each refused set exits 1 with the engine's message naming the parameter, and leaves nothing in
OUT (no OUT at all when it did not exist; an OUT that held a file keeps just that file):
  load_w = "1000u"            above its maximum (the message names load_w and the maximum)
  pair_wdth = "4u"            an unknown key
  pair_w = "4.0004u"          off the 5 nm grid
  pair_w = "0.000004"         no unit
  pair_w = 4                  not a string (unquoted)
  pair_w = "4.005u" (ng 2)    a finger 2.0025 um wide: off the 5 nm grid
  pair_w = "4um", "4U"        a unit a length does not take: the message names the ones it takes
  pair_w = " 4u", "4u\n"      padded, a line break: refused saying so (a value is not trimmed)
  pair_w = "7777...u"         10,000 characters: echoed cut, its first characters and its length
The same values through the PCell Pitail.cml_buf_x1 in one KLayout process: an error naming
the parameter, and an empty cell. The PCell writes its values into its own params TOML escaped in
full: "4u\n" reaches the engine as written and is refused for its line break, not as broken TOML.
Same parameters twice: byte-identical GDS and LEF.
Kit loading: KLAYOUT_PATH at a made-up kit folder named `nokit` -> "nokit: ...", exit 1; a
loader broken in the temp folder (a folder where the kit's loader writes its fixed-name file
bondpad_code_pre.py: measured to stop SG13_dev registering, while a read-only TMPDIR does not,
as root and since Python then falls back to /tmp) -> "the kit's device library SG13_dev failed
to load (...)", exit 1; nothing written.
The KLayout processes run four at a time, each with its own TMPDIR.
Needs the kit and the engine binary; without the kit: `nokit`, failure.
"""
import concurrent.futures
import json
import os
import pathlib
import shutil
import subprocess
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "spec"))
import pitail_spec as spec  # noqa: E402

OUT = ROOT / "build" / "tests" / "bad_input"
CELL = "cml_buf_x1"
BAD = {  # tag: (params TOML, words the message must hold)
    "above_max": ('load_w = "1000u"\n', ["load_w", "1000u"]),
    "unknown_key": ('pair_wdth = "4u"\n', ["pair_wdth", "unknown"]),
    "off_grid": ('pair_w = "4.0004u"\n', ["pair_w", "grid"]),
    "no_unit": ('pair_w = "0.000004"\n', ["pair_w", "unit"]),
    "not_a_string": ("pair_w = 4\n", ["pair_w", "string"]),
    "finger_off_grid": ('pair_w = "4.005u"\npair_ng = "2"\n', ["pair_w", "pair_ng", "finger", "grid"]),
    "unit_um": ('pair_w = "4um"\n', ["pair_w", 'the unit "um" is not one', "u (micrometres)", "n (nanometres)"]),
    "unit_upper": ('pair_w = "4U"\n', ["pair_w", 'the unit "U" is not one', "u (micrometres)"]),
    "padded": ('pair_w = " 4u"\n', ["pair_w", "spaces around"]),
    "line_break": ('pair_w = "4u\\n"\n', ["pair_w", "line break"]),
    "long": ('pair_w = "' + "7" * 10000 + 'u"\n', ["pair_w", "... (10001 characters)"]),
}
LONG_ECHO = 200  # a refusal of a 10,000-character value is no longer than this
R = {}


def build_cell(tag, params=None, env=None, out=None):
    """Run build_cell.py for CELL into OUT/<tag>/cell (or out); return (CompletedProcess, out)."""
    out = pathlib.Path(out or OUT / tag / "cell")
    args = ["klayout", "-zz", "-r", str(ROOT / "pcell" / "build_cell.py"), "-rd", f"cell={CELL}", "-rd", f"out={out}"]
    if params is not None:
        pf = OUT / tag / "params.toml"
        pf.write_text(params)
        args += ["-rd", f"params={pf}"]
    p = subprocess.run(args, cwd=ROOT, env=env or spec.klayout_env(base=OUT / "tmp"), capture_output=True, text=True,
                       stdin=subprocess.DEVNULL, timeout=600)
    return p, out


PCELL_SCRIPT = r'''
import json, pathlib, sys
sys.path.insert(0, str(pathlib.Path(ROOT) / "pcell"))
import kitdev, pitail_lib
pitail_lib.register()
res = {}
for tag, (key, val) in json.loads(CASES).items():
    p = pitail_lib.defaults("cml_buf_x1")
    p[key] = val
    ly = kitdev.new_layout()
    with kitdev._StderrCapture() as cap:
        c = ly.create_cell("cml_buf_x1", "Pitail", p)
    empty = c is None or (c.child_instances() == 0 and all(c.shapes(li).is_empty() for li in ly.layer_indexes()))
    res[tag] = {"empty": bool(empty), "log": cap.text[-600:]}
pathlib.Path(OUTFILE).write_text(json.dumps(res))
'''
PCELL_CASES = {"above_max": ("load_w", "1000u"), "off_grid": ("pair_w", "4.0004u"),
               "no_unit": ("pair_w", "0.000004"), "not_a_string": ("pair_w", 4),
               "finger_off_grid": ("pair_w", "4.005u"), "unit_um": ("pair_w", "4um"),
               "unit_upper": ("pair_w", "4U"), "padded": ("pair_w", " 4u"), "line_break": ("pair_w", "4u\n"),
               "long": ("pair_w", "7" * 10000 + "u")}


def pcell_run():
    script = OUT / "pcell_bad.py"
    script.write_text(PCELL_SCRIPT)
    res = OUT / "pcell_bad.json"
    p = subprocess.run(["klayout", "-zz", "-r", str(script), "-rd", f"ROOT={ROOT}", "-rd", f"OUTFILE={res}",
                        "-rd", f"CASES={json.dumps(PCELL_CASES)}"], cwd=ROOT, env=spec.klayout_env(base=OUT / "tmp"),
                       capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=600)
    if not res.exists():
        raise AssertionError("the PCell run wrote nothing:\n" + p.stdout[-1500:] + p.stderr[-1500:])
    return json.loads(res.read_text())


def broken_loader_env():
    tmp = spec.fresh_tmpdir("broken_", base=OUT / "tmp")
    (tmp / "bondpad_code_pre.py").mkdir()  # where the kit's loader writes its preprocessed module
    return spec.klayout_env(tmpdir=tmp)


def nokit_env():
    fake = OUT / "nokit"
    fake.mkdir(parents=True, exist_ok=True)
    (fake / "README").write_text("a made-up kit folder: not the kit\n")
    env = spec.klayout_env(base=OUT / "tmp")
    env["KLAYOUT_PATH"] = str(fake)
    return env


def setUpModule():
    spec.require_kit()
    if OUT.exists():
        shutil.rmtree(OUT)
    OUT.mkdir(parents=True)
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=4) as ex:
        for tag, (params, _) in BAD.items():
            (OUT / tag).mkdir()
            jobs[tag] = ex.submit(build_cell, tag, params)
        # an OUT that already holds a file: a refusal leaves exactly that
        (OUT / "kept").mkdir()
        (OUT / "kept" / "cell").mkdir()
        (OUT / "kept" / "cell" / "old.txt").write_text("from before\n")
        jobs["kept"] = ex.submit(build_cell, "kept", BAD["above_max"][0])
        for k in ("same1", "same2"):
            (OUT / k).mkdir()
            jobs[k] = ex.submit(build_cell, k, 'pair_w = "3u"\n')
        (OUT / "nokit").mkdir()
        jobs["nokit"] = ex.submit(build_cell, "nokit", None, nokit_env(), OUT / "nokit_cell")
        jobs["broken"] = ex.submit(build_cell, "broken", None, broken_loader_env(), OUT / "broken_cell")
        jobs["pcell"] = ex.submit(pcell_run)
        for k, f in jobs.items():
            R[k] = f.result()


class BuildCellRefuses(unittest.TestCase):
    def refused(self, tag, words):
        p, out = R[tag]
        msg = p.stderr + p.stdout
        self.assertEqual(p.returncode, 1, f"{tag}: exit {p.returncode}\n{msg[-1500:]}")
        self.assertIn("build_cell: ", p.stderr, tag)
        for w in words:
            self.assertIn(w, p.stderr, f"{tag}: the message does not name {w!r}:\n{p.stderr[-800:]}")
        return out

    def test_each_bad_input_is_refused_naming_it_and_leaves_nothing(self):
        for tag, (_, words) in BAD.items():
            with self.subTest(tag):
                out = self.refused(tag, words)
                self.assertFalse(out.exists(), f"{tag}: OUT was made")
                self.assertEqual(sorted(x.name for x in (OUT / tag).iterdir()), ["params.toml"], tag)

    def test_a_long_value_is_echoed_cut(self):
        p, _ = R["long"]
        line = [ln for ln in p.stderr.splitlines() if ln.startswith("build_cell: ")][0]
        self.assertLess(len(line), LONG_ECHO, line)
        self.assertNotIn("7" * 100, p.stderr)

    def test_above_max_names_the_maximum(self):
        p = subprocess.run([str(spec.engine_binary()), "params", "--spec", str(spec.SPEC_FILE),
                            "--recipe", str(spec.recipe_path(CELL))], capture_output=True, text=True, check=True)
        mx = {d["name"]: d for d in json.loads(p.stdout)}["load_w"]["max"]
        self.assertIn(f'"{mx}"', R["above_max"][0].stderr)

    def test_refusal_keeps_an_existing_out_as_it_was(self):
        out = self.refused("kept", BAD["above_max"][1])
        self.assertEqual(sorted(x.name for x in out.iterdir()), ["old.txt"])

    def test_same_parameters_give_byte_identical_gds_and_lef(self):
        outs = []
        for k in ("same1", "same2"):
            p, out = R[k]
            self.assertEqual(p.returncode, 0, p.stdout[-800:] + p.stderr[-800:])
            self.assertEqual(sorted(x.name for x in out.iterdir()),
                             sorted([f"{CELL}.gds", f"{CELL}.lef", f"{CELL}.cell.json", "kit_abstracts.json"]))
            outs.append(out)
        for f in (f"{CELL}.gds", f"{CELL}.lef"):
            self.assertEqual((outs[0] / f).read_bytes(), (outs[1] / f).read_bytes(), f"{f} differs between two builds")


class PCellRefuses(unittest.TestCase):
    def test_bad_values_through_the_pcell_name_the_parameter_and_draw_nothing(self):
        res = R["pcell"]
        for tag, (key, val) in PCELL_CASES.items():
            with self.subTest(tag):
                self.assertTrue(res[tag]["empty"], f"{tag}: the PCell drew something")
                self.assertIn(f"{key} = ", res[tag]["log"], f"{tag}: the error does not name {key}")
                for w in BAD[tag][1]:
                    if w != "pair_ng":  # the PCell run keeps the default pair_ng
                        self.assertIn(w, res[tag]["log"], tag)
                self.assertNotIn("not TOML", res[tag]["log"], f"{tag}: the PCell's own params TOML broke")
        self.assertNotIn("7" * 100, res["long"]["log"])


class KitLoading(unittest.TestCase):
    def test_no_kit_on_klayout_path_says_nokit(self):
        p, out = R["nokit"]
        self.assertEqual(p.returncode, 1, p.stdout[-800:] + p.stderr[-800:])
        self.assertIn("build_cell: nokit: ", p.stderr)
        self.assertIn("nokit", p.stderr.split("KLAYOUT_PATH=")[1])
        self.assertFalse(out.exists())

    def test_a_loader_that_failed_is_reported_as_such(self):
        p, out = R["broken"]
        self.assertEqual(p.returncode, 1, p.stdout[-800:] + p.stderr[-800:])
        self.assertIn("the kit's device library SG13_dev failed to load (", p.stderr)
        self.assertNotIn("nokit", p.stderr)
        self.assertIn("UnboundLocalError", p.stderr.split("failed to load")[1], "the loader's message was not captured")
        self.assertFalse(out.exists())


if __name__ == "__main__":
    unittest.main()
