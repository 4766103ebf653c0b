"""The README's template and datasheet tables are generated from the spec and the datasheet,
and the check notices a table that drifted."""
import pathlib
import subprocess
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "spec"))
sys.path.insert(0, str(ROOT / "signoff"))
import pitail_spec as spec  # noqa: E402
import readme_template  # noqa: E402


class Readme(unittest.TestCase):
    def test_tables_are_generated(self):
        p = subprocess.run([spec.python_exe(), str(ROOT / "signoff" / "readme_template.py"), "--check"],
                           capture_output=True, text=True)
        self.assertEqual(p.returncode, 0, p.stdout)

    def test_table_holds_the_spec_numbers(self):
        t = readme_template.table()
        s = spec.load()
        self.assertIn(f"{s['template']['height']} um", t)
        self.assertIn(f"track {s['template']['bias']['track']}", t)
        for c in s["corners"].values():
            self.assertIn(f"{c['mos']} / {c['res']}", t)

    def test_bias_states_the_measured_tail_currents(self):
        """What the shared vbias sets is the datasheet's tail current, per corner and drive."""
        text = (ROOT / "README.md").read_text()
        b = readme_template.bias()
        self.assertIn(b, text)
        s = spec.load()
        unit, iref = s["bias"]["unit_cell"], float(s["bias"]["iref_ua"])
        head, body = readme_template.datasheet_rows()
        col = {n: i for i, n in enumerate(head)}
        tail = {(r[col["cell"]], r[col["corner"]]): float(r[col["tail_ua"]]) for r in body}
        for k in s["corners"]:
            self.assertIn(f"{tail[(unit, k)]:.1f} uA at {k} ({tail[(unit, k)] / iref:.2f} of it)", b)
            for (c, corner), t in tail.items():
                if corner == k and c != unit:
                    self.assertIn(f"{t / tail[(unit, k)]:.2f} x at {k}", b)
        self.assertNotIn(f"x {iref:g} uA in each", text)
        self.assertNotIn("x iref_ua in each", (ROOT / "spec" / "pitail.toml").read_text())

    def test_two_commands(self):
        text = (ROOT / "README.md").read_text()
        self.assertIn("    make          #", text)
        self.assertIn("    make test     #", text)
        ci = (ROOT / ".ci" / "run").read_text()
        self.assertIn("make test", ci)


if __name__ == "__main__":
    unittest.main()
