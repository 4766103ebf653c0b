"""The planted faults as patches (tests/faults/<name>.patch, tests/patched.py), checked without the
kit, in a second or two, so that the source moving on makes a patch fail here, loudly:

- tests/faults/ holds exactly the patches of patched.FAULTS, the one fixed list;
- each applies to the current source (`git apply --check`, no fuzz);
- each opens with `Deliberate test bug, never part of the product: <name>.`, says what it breaks
  and what catches it, naming a test method that exists in a TestCase its file runs, whose file
  applies this very patch (patched.tree("<name>")) and which names each gate the header claims;
- every hunk adds the comment `DELIBERATE TEST BUG (tests/faults/<name>.patch)`, and no tracked
  file outside tests/ carries that mark (no patch left applied in the product);
- an unknown fault name is refused.
The copies themselves are made, built and gated by the tests each header names.
"""
import pathlib
import re
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests"))
sys.path.insert(0, str(ROOT / "signoff"))
import patched  # noqa: E402
import deliverables as dl  # noqa: E402  (its readers of test files: find_function, run_classes, names_gate)

GATES = ("lvs", "drc", "template", "abutkit", "bench/function", "crossing", "power", "route", "views_regen")


class FaultPatches(unittest.TestCase):
    def test_the_list_is_the_folder(self):
        self.assertEqual(sorted(p.stem for p in patched.FAULTS_DIR.glob("*.patch")), sorted(patched.FAULTS))
        self.assertEqual(len(set(patched.FAULTS)), len(patched.FAULTS))
        with self.assertRaises(patched.PatchError):
            patched.patch_path("no-such-fault")

    def test_each_applies_to_the_current_source(self):
        for name in patched.FAULTS:
            with self.subTest(fault=name):
                ok, said = patched.check_applies(name)
                self.assertTrue(ok, f"tests/faults/{name}.patch no longer applies to the source:\n{said}")

    def test_each_says_what_it_is(self):
        for name in patched.FAULTS:
            with self.subTest(fault=name):
                head = patched.header(name)
                self.assertEqual(head[0], f"{patched.HEAD}{name}.")
                text = "\n".join(head)
                self.assertRegex(text, r"\nWhat it breaks: \S")
                caught = text[text.index("Caught by:"):]
                refs = re.findall(r"(tests/test_\w+\.py) (\w+)\.(\w+)", caught.replace("\n", " "))
                self.assertEqual(len(refs), 1, f"{name}: the header names {len(refs)} test methods")
                path, cls, meth = refs[0]
                tree = dl._parse(ROOT / path)
                self.assertIsNotNone(tree, path)
                func = dl.find_function(tree, f"{cls}.{meth}")
                self.assertIsNotNone(func, f"{name}: no {cls}.{meth} in {path}")
                self.assertIn(cls, dl.run_classes(tree), f"{name}: {cls} is no TestCase of {path}")
                src = (ROOT / path).read_text()
                self.assertTrue(f'patched.tree("{name}")' in src or f'patched_run("{name}")' in src,
                                f"{name}: {path} does not apply the patch")
                claimed = caught[:caught.index("(")]
                for g in GATES:
                    if re.search(rf"(?<![\w/]){re.escape(g)}(?![\w/])", claimed):
                        self.assertTrue(dl.names_gate(func, g), f"{name}: {meth} does not name {g}")

    def test_every_hunk_is_marked(self):
        for name in patched.FAULTS:
            with self.subTest(fault=name):
                mark = f"{patched.MARK} (tests/faults/{name}.patch)"
                body = patched.text(name)
                hunks = re.split(r"(?m)^@@ ", body)[1:]
                self.assertTrue(hunks, f"{name}: no hunk")
                for h in hunks:
                    added = [ln for ln in h.splitlines() if ln.startswith("+") and not ln.startswith("+++")]
                    self.assertTrue(any(mark in ln for ln in added), f"{name}: a hunk without `{mark}`:\n@@ {h}")

    def test_nothing_left_applied_in_the_product(self):
        hits = []
        for rel in patched.tracked_files():
            if rel.startswith("tests/"):
                continue
            p = ROOT / rel
            try:
                if f"{patched.MARK} (tests/faults/" in p.read_text(errors="strict"):
                    hits.append(rel)
            except (UnicodeDecodeError, OSError):
                continue
        self.assertEqual(hits, [], "a deliberate test bug in the product")


if __name__ == "__main__":
    unittest.main()
