"""The reports gate: committed datasheet within limits.views_rel of the benches, unmet lists with
the same rows (figures not met and deliverables not built); just past the limit fails, just inside
passes. No kit needed."""
import pathlib
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "spec"))
sys.path.insert(0, str(ROOT / "signoff"))
sys.path.insert(0, str(ROOT / "bench"))
import datasheet  # noqa: E402
import deliverables  # noqa: E402
import pitail_spec as spec  # noqa: E402
import reports_check as rc  # noqa: E402

HEAD = "\t".join(datasheet.COLUMNS) + "\n"
# one row in the order of datasheet.COLUMNS, the fan-out-one delay left to fill in
ROW = ["c", "typ", "0.3773", "264.8", "317.8", "{delay}", "55.12", "1.000", "9.5", "0.755", "5",
       "54.432"]


class ReportsGate(unittest.TestCase):
    def setUp(self):
        self.d = pathlib.Path(tempfile.mkdtemp(dir=ROOT / "build" if (ROOT / "build").exists() else None))
        self.rel = spec.load()["limits"]["views_rel"]

    def write(self, name, text):
        p = self.d / name
        p.write_text(text)
        return str(p)

    def sheet(self, delay):
        return HEAD + "\t".join(ROW).format(delay=f"{delay:.4f}") + "\n"

    def test_datasheet_tolerance(self):
        old = self.write("old.tsv", self.sheet(22.40))
        inside = self.write("in.tsv", self.sheet(22.40 * (1 + 0.9 * self.rel)))
        past = self.write("past.tsv", self.sheet(22.40 * (1 + 1.1 * self.rel)))
        below = self.write("below.tsv", self.sheet(22.40 * (1 - 1.1 * self.rel)))
        self.assertEqual(rc.compare_datasheet(old, inside, self.rel), [])
        self.assertTrue(rc.compare_datasheet(old, past, self.rel))
        self.assertTrue(rc.compare_datasheet(old, below, self.rel))

    def test_columns_differ(self):
        old = self.write("old.tsv", self.sheet(22.40))
        fewer = self.write("fewer.tsv", "\n".join("\t".join(ln.split("\t")[:-1])
                                                   for ln in self.sheet(22.40).splitlines()) + "\n")
        self.assertTrue(rc.compare_datasheet(old, fewer, self.rel))

    def test_unmet_rows(self):
        head = "# item\tcorner\tfigure\tstated\tmeasured\n"
        empty = self.write("u0.tsv", head)
        one = self.write("u1.tsv", head + "c\tslow\tmax_rate_gbps\t>= 10\t5\n")
        built = self.write("u2.tsv", head + "cml_latch\t-\tbuilt\tcell: folder\tno cells/cml_latch/\n")
        reworded = self.write("u3.tsv", head + "cml_latch\t-\tbuilt\tcell: folder\tno views/cml_latch.lef\n")
        self.assertEqual(rc.compare_unmet(empty, empty), [])
        self.assertTrue(rc.compare_unmet(empty, one))
        self.assertTrue(rc.compare_unmet(one, empty))
        self.assertTrue(rc.compare_unmet(empty, built))
        self.assertTrue(rc.compare_unmet(built, one))
        # the same deliverable not built, missing something else: the same row (item, corner, figure)
        self.assertEqual(rc.compare_unmet(built, reworded), [])

    def test_committed_unmet_list_has_one_line_per_row(self):
        """The column names on a `#` line; every other line one row of five columns: a figure not
        met (cell, spec corner, figure, stated, measured) or a deliverable of the spec not built
        (name, `-`, built or cells, stated, what is missing)."""
        lines = [ln for ln in (ROOT / "reports" / "unmet.tsv").read_text().splitlines() if ln.strip()]
        self.assertEqual(lines[0], "# " + "\t".join(deliverables.HEADER))
        self.assertEqual(deliverables.HEADER, ["item", "corner", "figure", "stated", "measured"])
        corners = set(spec.load()["corners"])
        for ln in lines[1:]:
            r = ln.split("\t")
            self.assertEqual(len(r), 5, ln)
            self.assertFalse(ln.startswith("#"), ln)
            if deliverables.is_deliverable_row(r):
                self.assertIn(r[2], ("built", "cells"), ln)
            else:
                self.assertIn(r[1], corners, ln)
                self.assertTrue((ROOT / "cells" / r[0] / "datasheet.toml").is_file(), ln)


if __name__ == "__main__":
    unittest.main()
