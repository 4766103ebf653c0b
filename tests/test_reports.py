"""The reports gate: committed datasheet within limits.views_rel of the benches, unmet lists with
the same rows; just past the limit fails, just inside passes. No kit needed."""
import pathlib
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "spec"))
sys.path.insert(0, str(ROOT / "signoff"))
sys.path.insert(0, str(ROOT / "bench"))
import datasheet  # noqa: E402
import pitail_spec as spec  # noqa: E402
import reports_check as rc  # noqa: E402

HEAD = "\t".join(datasheet.COLUMNS) + "\n"
# one row in the order of datasheet.COLUMNS, the fan-out-one delay left to fill in
ROW = ["c", "typ", "0.3773", "264.8", "317.8", "{delay}", "55.12", "1.000", "15", "0.628", "54.432"]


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
        head = "# cell\tcorner\tfigure\tstated\tmeasured\n"
        empty = self.write("u0.tsv", head)
        one = self.write("u1.tsv", head + "c\tslow\tmax_rate_gbps\t>= 10\t5\n")
        self.assertEqual(rc.compare_unmet(empty, empty), [])
        self.assertTrue(rc.compare_unmet(empty, one))
        self.assertTrue(rc.compare_unmet(one, empty))

    def test_committed_unmet_list_has_one_line_per_figure(self):
        lines = [ln for ln in (ROOT / "reports" / "unmet.tsv").read_text().splitlines() if ln.strip()]
        self.assertTrue(lines[0].startswith("#"))
        for ln in lines[1:]:
            self.assertEqual(len(ln.split("\t")), 5, ln)


if __name__ == "__main__":
    unittest.main()
