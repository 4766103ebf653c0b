"""bench/datasheet.py: LEF area, datasheet rows, unmet rows (the limits.py checker). No kit."""
import json
import pathlib
import shutil
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "spec"))
import datasheet  # noqa: E402
import limits  # noqa: E402

CELL = "cml_buf_x1"
RUN = ROOT / "build" / "test_bench_datasheet"


def inside(lim):
    """A value inside a limit."""
    if lim.lo is not None and lim.hi is not None:
        return 0.5 * (lim.lo + lim.hi)
    return lim.hi * 0.5 if lim.hi is not None else lim.lo * 2.0


class Datasheet(unittest.TestCase):
    def setUp(self):
        if RUN.exists():
            shutil.rmtree(RUN)
        RUN.mkdir(parents=True)

    def results(self, corner, **over):
        r = {"cell": CELL, "corner": corner, "eye_at_max": 0.7}
        for lim in limits.datasheet_limits(CELL, corner):
            v = inside(lim)
            if lim.figure == "delay_ps":
                r["delay_ps"] = {"rise": v, "fall": v, "mean": v}
            elif lim.figure != "area_um2":
                r[lim.figure] = v
        r.update(over)
        p = RUN / f"{corner}.json"
        p.write_text(json.dumps(r))
        return p, r

    def test_lef_area(self):
        lef = RUN / f"{CELL}.lef"
        lef.write_text(f"VERSION 5.8 ;\nMACRO other\n  SIZE 1 BY 1 ;\nEND other\nMACRO {CELL}\n"
                       f"  CLASS CORE ;\n  SIZE 4.32 BY 7.56 ;\nEND {CELL}\nEND LIBRARY\n")
        self.assertAlmostEqual(datasheet.lef_area(lef, CELL), 4.32 * 7.56)
        self.assertIsNone(datasheet.lef_area(RUN / "none.lef", CELL))

    def test_all_met_then_one_unmet(self):
        corners = limits.datasheet_corners(CELL)
        files = [self.results(c)[0] for c in corners]
        area = inside([lm for lm in limits.datasheet_limits(CELL, corners[0]) if lm.figure == "area_um2"][0])
        rows, unmet = datasheet.collect(files, RUN, {CELL: area})
        self.assertEqual(len([r for r in rows if r["cell"] == CELL]), len(corners))
        self.assertEqual([u for u in unmet if u["cell"] == CELL], [])
        # the worse edge is what delay_ps_max is compared with
        lim = [lm for lm in limits.datasheet_limits(CELL, corners[0]) if lm.figure == "delay_ps"][0]
        files[0] = self.results(corners[0], delay_ps={"rise": 1.0, "fall": lim.hi * 1.01, "mean": 1.0})[0]
        rows, unmet = datasheet.collect(files, RUN, {CELL: area})
        self.assertEqual([(u["corner"], u["figure"]) for u in unmet if u["cell"] == CELL],
                         [(corners[0], "delay_ps")])

    def test_missing_results_and_area_are_unmet(self):
        rows, unmet = datasheet.collect([], RUN, {})
        mine = [u for u in unmet if u["cell"] == CELL]
        n = sum(len(limits.datasheet_limits(CELL, c)) for c in limits.datasheet_corners(CELL))
        self.assertEqual(len(mine), n)
        self.assertTrue(all(u["measured"] == "missing" for u in mine))

    def test_duplicate_results_refused(self):
        p, _ = self.results(limits.datasheet_corners(CELL)[0])
        with self.assertRaises(ValueError):
            datasheet.collect([p, p], RUN, {})


if __name__ == "__main__":
    unittest.main()
