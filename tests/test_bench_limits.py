"""Every bench limit, each side: a value just past fails, just inside (and on the limit) passes.

Generated from every cells/*/datasheet.toml (each corner table) and from the spec limits the
benches use (bench/limits.py SPEC_LIMITS). No kit needed.
"""
import pathlib
import sys
import tomllib
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "spec"))
import limits  # noqa: E402
import pitail_spec as spec  # noqa: E402

REL_STEP = 1e-6


def step(x):
    return REL_STEP * max(1.0, abs(x))


def all_limits():
    out = []
    for ds in sorted((ROOT / "cells").glob("*/datasheet.toml")):
        cell = ds.parent.name
        for corner in limits.datasheet_corners(cell):
            out += limits.datasheet_limits(cell, corner)
    return out + limits.spec_limits()


class LimitsCoverEveryKey(unittest.TestCase):
    def test_every_datasheet_key_is_a_limit(self):
        """Count the datasheet's sides independently of limits.py: none is skipped."""
        files = sorted((ROOT / "cells").glob("*/datasheet.toml"))
        self.assertTrue(files, "no datasheet found")
        for ds in files:
            raw = tomllib.loads(ds.read_text())
            cell = ds.parent.name
            for corner, table in raw.items():
                if not isinstance(table, dict):
                    continue
                sides = sum(2 if isinstance(v, list) else 1 for v in table.values())
                lims = limits.datasheet_limits(cell, corner)
                got = sum((lim.lo is not None) + (lim.hi is not None) for lim in lims)
                self.assertEqual(sides, got, f"{cell}[{corner}]")

    def test_spec_limits_read_from_spec(self):
        s = spec.load()
        for lim in limits.spec_limits():
            sec, key, side = limits.SPEC_LIMITS[lim.figure]
            self.assertEqual(lim.lo if side == "min" else lim.hi, float(s[sec][key]))

    def test_unknown_key_form_is_an_error(self):
        with self.assertRaises(ValueError):
            limits.parse_datasheet_table({"swing_v": 0.4}, "t")
        with self.assertRaises(ValueError):
            limits.parse_datasheet_table({"swing_v": [0.4]}, "t")
        with self.assertRaises(ValueError):
            limits.parse_datasheet_table({"swing_v": [0.5, 0.4]}, "t")

    def test_polarity_stated_and_read(self):
        """Every datasheet states a polarity the benches know; any other word is an error."""
        for ds in sorted((ROOT / "cells").glob("*/datasheet.toml")):
            p = limits.stated_polarity(ds.parent.name)
            self.assertIn(limits.polarity_sign(p), (1, -1))
        self.assertEqual(limits.polarity_sign("non-inverting"), 1)
        self.assertEqual(limits.polarity_sign("inverting"), -1)
        for bad in ("buffer", "Non-inverting", "", None, 1):
            with self.assertRaises(ValueError):
                limits.polarity_sign(bad)

    def test_new_figures_read_from_results(self):
        r = {"delay_ps": {"rise": 10.0, "fall": 12.0, "mean": 11.0},
             "delay_fo4_ps": {"rise": 30.0, "fall": 28.0, "mean": 29.0}, "power_uw": 321.0}
        self.assertEqual(limits.figure_value(r, "fo4_delay_ps"), 30.0)     # the worse edge
        self.assertEqual(limits.figure_value(r, "power_uw"), 321.0)
        self.assertIsNone(limits.figure_value({}, "fo4_delay_ps"))
        unit = {"delay_ps": {"rise": 11.0, "fall": 11.5, "mean": 11.25}}
        self.assertAlmostEqual(limits.delay_vs_unit(r, unit), 12.0 / 11.5)
        self.assertIsNone(limits.delay_vs_unit(r, None))
        self.assertIsNone(limits.delay_vs_unit({}, unit))

    def test_missing_or_bad_values_fail(self):
        lim = limits.Limit("x", 0.0, 1.0, "t")
        for v in (None, float("nan"), float("inf"), "abc", True):
            self.assertFalse(limits.check(lim, v), repr(v))


def make_case(lim, side, where):
    def test(self):
        x = lim.lo if side == "min" else lim.hi
        if where == "past":
            v = x - step(x) if side == "min" else x + step(x)
            self.assertFalse(limits.check(lim, v), f"{lim} passed {v!r}")
        elif where == "inside":
            v = x + step(x) if side == "min" else x - step(x)
            self.assertTrue(limits.check(lim, v), f"{lim} failed {v!r}")
        else:
            self.assertTrue(limits.check(lim, x), f"{lim} failed its own bound {x!r}")
    return test


class GeneratedLimitCases(unittest.TestCase):
    pass


_n = 0
for _lim in all_limits():
    for _side in ("min", "max"):
        if (_lim.lo if _side == "min" else _lim.hi) is None:
            continue
        for _where in ("past", "inside", "on"):
            _name = f"test_{_n:03d}_{_lim.source}_{_lim.figure}_{_side}_{_where}"
            _name = "".join(ch if ch.isalnum() else "_" for ch in _name)
            setattr(GeneratedLimitCases, _name, make_case(_lim, _side, _where))
        _n += 1

if _n == 0:
    raise RuntimeError("no limits found: the generated test would pass vacuously")

if __name__ == "__main__":
    unittest.main()
