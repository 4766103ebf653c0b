"""The KLayout PCell library Pitail: registered at KLayout's start from KLAYOUT_PATH (the kit's
folder, then pcell/), draws every PCell with its defaults, refuses bad parameters cleanly (an
error naming the parameter, an empty cell), catches the kit's partial cells, measures the kit
exactly as the committed fixture says, and measures only the new device on a redraw.
Needs the kit and the engine binary; without the kit: `nokit`, failure."""
import json
import pathlib
import shutil
import subprocess
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "spec"))
import pitail_spec as spec  # noqa: E402


def engine_params(*src):
    p = subprocess.run([str(spec.engine_binary()), "params", "--spec", str(spec.SPEC_FILE), *src],
                       capture_output=True, text=True)
    if p.returncode != 0:
        raise AssertionError(f"pitail params {src}: {p.stderr}")
    return {d["name"]: d for d in json.loads(p.stdout)}


class PCellLibrary(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        spec.require_kit()
        out = ROOT / "build" / "tests" / "pcell"
        out.mkdir(parents=True, exist_ok=True)
        res = out / "selftest.json"
        if res.exists():
            res.unlink()
        shutil.rmtree(out / "tmp", ignore_errors=True)
        # as a user installs it: the kit's klayout folder, then pcell/ (its pymacros/pitail.lym)
        env = spec.klayout_env(extra_path=ROOT / "pcell", base=out / "tmp")
        p = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "pcell" / "selftest.py"), "-rd", f"out={res}"],
                           env=env, cwd=ROOT, capture_output=True, text=True, timeout=600, stdin=subprocess.DEVNULL)
        if not res.exists():
            raise AssertionError("selftest wrote nothing:\n" + p.stdout[-2000:] + p.stderr[-2000:])
        cls.r = json.loads(res.read_text())
        if "crash" in cls.r:
            raise AssertionError("selftest crashed:\n" + cls.r["crash"])

    def test_library_registered_at_start_with_every_cell(self):
        self.assertTrue(self.r["registered_at_start"], "KLAYOUT_PATH=kit:pcell did not register Pitail at start")
        self.assertEqual(self.r["library"]["technologies"], [spec.load()["kit"]["technology"]])
        want = sorted(list(spec.PRIMITIVES) + list(spec.recipes()))
        self.assertIn("cml_buf_x1", want)
        self.assertEqual(self.r["library"]["pcells"], want)

    def test_defaults_draw_the_kit_devices(self):
        want = {"cml_buf_x1": ["nmos", "nmos", "nmos", "rppd", "rppd"], "diff_pair": ["nmos", "nmos"],
                "load_pair": ["rppd", "rppd"], "tail": ["nmos"], "tap_strip": []}
        for cell, devices in want.items():
            got = self.r["default"][cell]
            self.assertIsNotNone(got, cell)
            self.assertEqual(got["devices"], devices, cell)
            self.assertGreater(got["shapes"], 20, cell)

    def test_bad_parameters_give_an_error_naming_them_and_no_cell(self):
        load_max = engine_params("--recipe", str(spec.recipe_path("cml_buf_x1")))["load_w"]["max"]
        words = {("pair_ng", "'3'"): "even", ("pair_w", "'abc'"): "unit", ("load_w", "'1000u'"): load_max,
                 ("pair_w", "4"): "not a string", ("w", "'4.0004u'"): "grid"}
        seen = set()
        for b in self.r["bad"]:
            key = (b["key"], b["value"])
            seen.add(key)
            self.assertTrue(b["empty"], f"{b['cell']} {key}: something was drawn")
            self.assertIn(f"{b['key']} = ", b["log"], f"{b['cell']} {key}: the error does not name it")
            self.assertIn(words[key], b["log"], f"{b['cell']} {key}")
        self.assertEqual(seen, set(words))

    def test_kit_partial_cells_are_caught_and_removed(self):
        for key, word in (("rppd_partial", "ZeroDivisionError"), ("rppd_narrow", "Width < 0.5")):
            self.assertTrue(self.r[key]["raised"], key)
            self.assertIn(word, self.r[key]["message"])
            self.assertEqual(self.r[key]["cells_left"], 0)

    def test_fixture_is_the_kit_measured_now(self):
        fixture = json.loads((ROOT / "tests" / "fixtures" / "kit_abstracts.json").read_text())
        self.assertEqual(self.r["fixture_requests"],
                         [{"pcell": d["pcell"], "params": d["params"]} for d in fixture["devices"]],
                         "the engine asks for other devices for cml_buf_x1 than the fixture holds")
        self.assertTrue(self.r["fixture_equal"], "tests/fixtures/kit_abstracts.json differs from a fresh measurement")
        self.assertTrue(self.r["cached_equal"], "measure_cached differs from measure")
        self.assertTrue(self.r["more_equal"], "tests/fixtures/kit_abstracts_more.json differs from a fresh measurement")

    def test_redraw_measures_only_the_new_device(self):
        rd = self.r["redraw"]
        self.assertEqual(rd["produced"], 1)
        self.assertEqual((rd["measured"], rd["cached"]), (1, 2))
        self.assertEqual(rd["cell"]["devices"], ["nmos", "nmos", "nmos", "rppd", "rppd"])


if __name__ == "__main__":
    unittest.main()
