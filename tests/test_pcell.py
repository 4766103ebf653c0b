"""The KLayout PCell library: draws the cell, refuses bad parameters cleanly, catches the kit's
partial cells, and measures the kit exactly as the committed fixture says."""
import json
import os
import pathlib
import subprocess
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "spec"))
import pitail_spec as spec  # noqa: E402


class PCellLibrary(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        kit = spec.require_kit()
        out = ROOT / "build" / "tests" / "pcell"
        out.mkdir(parents=True, exist_ok=True)
        res = out / "selftest.json"
        if res.exists():
            res.unlink()
        env = dict(os.environ, KLAYOUT_PATH=str(kit / "libs.tech" / "klayout"))
        p = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "pcell" / "selftest.py"), "-rd", f"out={res}"],
                           env=env, capture_output=True, text=True, timeout=600)
        if not res.exists():
            raise AssertionError("selftest wrote nothing:\n" + p.stdout[-2000:] + p.stderr[-2000:])
        cls.r = json.loads(res.read_text())

    def test_default_cell_has_the_kit_devices(self):
        self.assertTrue(self.r["default_cell"])
        self.assertEqual(self.r["default_devices"], ["nmos", "nmos", "nmos", "rppd", "rppd"])
        self.assertGreater(self.r["default_shapes"], 50)

    def test_bad_parameters_give_a_clear_error_and_no_cell(self):
        for key, word in (("bad_pair_ng", "ng = 2"), ("bad_pair_w", "not a length")):
            self.assertTrue(self.r[key]["empty"], key)
            self.assertIn(word, self.r[key]["error"])
            self.assertIn(word, self.r[key]["log"])

    def test_kit_partial_cells_are_caught_and_removed(self):
        for key, word in (("rppd_partial", "ZeroDivisionError"), ("rppd_narrow", "Width < 0.5")):
            self.assertTrue(self.r[key]["raised"], key)
            self.assertIn(word, self.r[key]["message"])
            self.assertEqual(self.r[key]["cells_left"], 0)

    def test_fixture_is_the_kit_measured_now(self):
        self.assertTrue(self.r["fixture_equal"], "tests/fixtures/kit_abstracts.json differs from a fresh measurement")


if __name__ == "__main__":
    unittest.main()
