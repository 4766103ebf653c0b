"""bench/datasheet.py: LEF area, datasheet rows of every cell and corner, unmet rows (the
limits.py checker), the new figures (fan-out-four delay, static power, delay vs the unit cell)
each just past and just inside. No kit."""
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
import pitail_spec as spec  # noqa: E402

CELL = "cml_buf_x1"
UNIT = spec.load()["bias"]["unit_cell"]
RUN = ROOT / "build" / "test_bench_datasheet"
STEP = 1e-6


def inside(lim):
    """A value inside a limit."""
    if lim.lo is not None and lim.hi is not None:
        return 0.5 * (lim.lo + lim.hi)
    return lim.hi * 0.5 if lim.hi is not None else lim.lo * 2.0


def cells():
    return datasheet.cells_with_datasheet()


def lim_of(cell, corner, figure):
    return [lm for lm in limits.datasheet_limits(cell, corner) if lm.figure == figure][0]


def common_delay():
    """One fan-out-one delay inside every cell's delay_ps_max: every delay_vs_unit is then 1."""
    return 0.5 * min(lim_of(c, k, "delay_ps").hi for c in cells() for k in limits.datasheet_corners(c))


def edges(v):
    return {"rise": v, "fall": v, "mean": v}


class Datasheet(unittest.TestCase):
    def setUp(self):
        if RUN.exists():
            shutil.rmtree(RUN)
        RUN.mkdir(parents=True)

    def results(self, cell, corner, **over):
        r = {"cell": cell, "corner": corner, "mode": "full", "eye_at_max": 0.7}
        for lim in limits.datasheet_limits(cell, corner):
            v = inside(lim)
            if lim.figure == "delay_ps":
                r["delay_ps"] = edges(common_delay())
            elif lim.figure == "fo4_delay_ps":
                r["delay_fo4_ps"] = edges(v)
            elif lim.figure not in limits.NOT_FROM_ONE_RUN:
                r[lim.figure] = v
        r.update(over)
        p = RUN / f"{cell}_{corner}.json"
        p.write_text(json.dumps(r))
        return p

    def all_files(self):
        return {(c, k): self.results(c, k) for c in cells() for k in limits.datasheet_corners(c)}

    def areas(self):
        return {c: inside(lim_of(c, limits.datasheet_corners(c)[0], "area_um2")) for c in cells()}

    def unmet_of(self, files):
        _, unmet = datasheet.collect(list(files.values()), RUN, self.areas())
        return [(u["cell"], u["corner"], u["figure"]) for u in unmet]

    def test_lef_area(self):
        lef = RUN / f"{CELL}.lef"
        lef.write_text(f"VERSION 5.8 ;\nMACRO other\n  SIZE 1 BY 1 ;\nEND other\nMACRO {CELL}\n"
                       f"  CLASS CORE ;\n  SIZE 4.32 BY 7.56 ;\nEND {CELL}\nEND LIBRARY\n")
        self.assertAlmostEqual(datasheet.lef_area(lef, CELL), 4.32 * 7.56)
        self.assertIsNone(datasheet.lef_area(RUN / "none.lef", CELL))

    def test_three_drives_two_corners_and_the_new_columns(self):
        files = self.all_files()
        rows, unmet = datasheet.collect(list(files.values()), RUN, self.areas())
        self.assertEqual(unmet, [])
        self.assertEqual({(r["cell"], r["corner"]) for r in rows}, set(files))
        for c in ("cml_buf_x1", "cml_buf_x2", "cml_buf_x4"):
            self.assertEqual(sorted(limits.datasheet_corners(c)), ["slow", "typ"], c)
        for r in rows:
            for col in ("power_uw", "fo4_delay_ps", "delay_vs_unit", "area_um2"):
                self.assertIsNotNone(r[col], (r["cell"], r["corner"], col))
        out = RUN / "ds.tsv"
        datasheet.write_tsv(out, datasheet.COLUMNS, rows)
        self.assertEqual(out.read_text().splitlines()[0].split("\t"), datasheet.COLUMNS)

    def test_worse_edge_is_compared(self):
        files = self.all_files()
        k = limits.datasheet_corners(CELL)[0]
        hi = lim_of(CELL, k, "delay_ps").hi
        files[(CELL, k)] = self.results(CELL, k, delay_ps={"rise": 1.0, "fall": hi * 1.01, "mean": 1.0})
        self.assertEqual(self.unmet_of(files), [(CELL, k, "delay_ps")])

    def test_each_new_figure_just_past_and_just_inside(self):
        """fo4_delay_ps (worse edge) and power_uw of every cell and corner: one step past the
        stated max is one unmet row naming the figure, one step inside is met."""
        for (c, k) in self.all_files():
            for fig in ("fo4_delay_ps", "power_uw"):
                hi = lim_of(c, k, fig).hi
                for where, v in (("past", hi * (1 + STEP)), ("inside", hi * (1 - STEP))):
                    files = self.all_files()
                    over = {"delay_fo4_ps": {"rise": 1.0, "fall": v, "mean": 1.0}} \
                        if fig == "fo4_delay_ps" else {fig: v}
                    files[(c, k)] = self.results(c, k, **over)
                    with self.subTest(cell=c, corner=k, figure=fig, where=where):
                        self.assertEqual(self.unmet_of(files), [(c, k, fig)] if where == "past" else [])

    def test_delay_vs_unit(self):
        """A drive above one whose fan-out-one delay is above the unit's at the same corner is an
        unmet delay_vs_unit row; one step below is met; without the unit's results, missing."""
        d = common_delay()
        for (c, k) in self.all_files():
            if c == UNIT:
                continue
            for where, v in (("past", d * (1 + STEP)), ("inside", d * (1 - STEP))):
                files = self.all_files()
                files[(c, k)] = self.results(c, k, delay_ps=edges(v))
                with self.subTest(cell=c, corner=k, where=where):
                    self.assertEqual(self.unmet_of(files),
                                     [(c, k, "delay_vs_unit")] if where == "past" else [])
        files = {key: p for key, p in self.all_files().items() if key[0] != UNIT}
        _, unmet = datasheet.collect(list(files.values()), RUN, self.areas())
        vs = [u for u in unmet if u["figure"] == "delay_vs_unit"]
        self.assertTrue(vs)
        self.assertTrue(all(u["measured"] == "missing" for u in vs))

    def test_missing_results_and_area_are_unmet(self):
        rows, unmet = datasheet.collect([], RUN, {})
        mine = [u for u in unmet if u["cell"] == CELL]
        n = sum(len(limits.datasheet_limits(CELL, c)) for c in limits.datasheet_corners(CELL))
        self.assertEqual(len(mine), n)
        self.assertTrue(all(u["measured"] == "missing" for u in mine))

    def test_duplicate_results_refused(self):
        p = self.results(CELL, limits.datasheet_corners(CELL)[0])
        with self.assertRaises(ValueError):
            datasheet.collect([p, p], RUN, {})

    def test_function_only_results_refused(self):
        p = self.results(CELL, limits.datasheet_corners(CELL)[0], mode="function-only")
        with self.assertRaises(ValueError):
            datasheet.collect([p], RUN, {})


if __name__ == "__main__":
    unittest.main()
