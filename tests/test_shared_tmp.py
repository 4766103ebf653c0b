"""Builds started together with no TMPDIR of their own do not break each other's kit.

The kit's library loader (sg13g2_pycell_lib/__init__.py) writes `<module>_pre.py` for each device
module holding `#ifdef` lines into tempfile.gettempdir(), imports it from there (Python's byte
code lands beside it in __pycache__/), and deletes it: KLayout processes sharing the system's /tmp
delete each other's files and a loader that finds its file gone registers no SG13_dev.
kitdev.private_tempdir gives each process a temp folder of its own under /tmp, removed at exit:
from pymacros/pitail_tmp.lym (an early autorun, before the kit's loader runs) when pcell/ is on
KLAYOUT_PATH, and from build_cell.py itself, which then loads the kit again in it when the load at
KLayout's start (in /tmp) failed.

  four_at_once: four `klayout -zz -r pcell/build_cell.py` builds of cml_buf_x1 at once, each into
      its own OUT, with TMPDIR unset (the environment without it): KLAYOUT_PATH the kit's folder
      alone, as the README's build command; then the kit's folder and pcell/ (the PCell install).
      Each round: all four exit 0 with byte-identical GDS, and no pitail_tmp_* folder of theirs is
      left in /tmp.
  reload: a loader that failed at KLayout's start in the shared folder (a TMPDIR where its
      fixed-name file cannot be written, taken as the shared folder) loads in the process's own
      folder after private_tempdir(): SG13_dev is there and draws an nmos.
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

OUT = ROOT / "build" / "tests" / "shared_tmp"
CELL = "cml_buf_x1"
SYSTEM_TMP = pathlib.Path("/tmp")


def env_without_tmpdir(extra_path=None):
    """The environment of a user who set no temp folder: no TMPDIR, TEMP or TMP."""
    env = spec.klayout_env(extra_path=extra_path, tmpdir="-")
    for k in ("TMPDIR", "TEMP", "TMP"):
        env.pop(k, None)
    return env


def ours():
    return {p.name for p in SYSTEM_TMP.glob("pitail_tmp_*")}


def four_at_once(tag, env):
    outs = [OUT / tag / f"build{i}" for i in range(4)]
    args = lambda o: ["klayout", "-zz", "-r", str(ROOT / "pcell" / "build_cell.py"), "-rd", f"cell={CELL}",
                      "-rd", f"out={o}"]
    with concurrent.futures.ThreadPoolExecutor(max_workers=4) as ex:
        jobs = [ex.submit(subprocess.run, args(o), cwd=ROOT, env=env, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=600) for o in outs]
        return [(j.result(), o) for j, o in zip(jobs, outs)]


RELOAD_SCRIPT = r'''
import json, pathlib, sys
sys.path.insert(0, str(pathlib.Path(ROOT) / "pcell"))
import pya, kitdev
res = {"at_start": pya.Library.library_by_name("SG13_dev") is not None}
kitdev.SHARED_TMP = (kitdev.tempfile.gettempdir(),)   # this broken TMPDIR plays the shared /tmp
own = kitdev.private_tempdir()
res["own"] = own
try:
    kitdev.kit_library()
    ly = kitdev.new_layout()
    c = kitdev.instantiate(ly, "nmos", {"w": "4u", "l": "0.13u", "ng": "2"})
    res["drawn"] = not c.bbox().empty()
except kitdev.KitDeviceError as e:
    res["error"] = str(e)
pathlib.Path(OUTFILE).write_text(json.dumps(res))
'''


class SharedTemp(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        spec.require_kit()
        if OUT.exists():
            shutil.rmtree(OUT)
        OUT.mkdir(parents=True)

    def check_round(self, tag, env):
        before = ours()
        res = four_at_once(tag, env)
        gds = []
        for p, out in res:
            self.assertEqual(p.returncode, 0, f"{tag} {out.name}: exit {p.returncode}\n{p.stdout[-800:]}{p.stderr[-1500:]}")
            gds.append((out / f"{CELL}.gds").read_bytes())
        self.assertTrue(all(g == gds[0] for g in gds), f"{tag}: the four GDS differ")
        self.assertEqual(ours() - before, set(), f"{tag}: private temp folders left in /tmp")
        return gds[0]

    def test_four_builds_at_once_without_tmpdir(self):
        a = self.check_round("kit", env_without_tmpdir())
        b = self.check_round("kit_pcell", env_without_tmpdir(extra_path=ROOT / "pcell"))
        self.assertEqual(a, b, "the builds with and without pcell/ on KLAYOUT_PATH differ")

    def test_a_loader_that_failed_in_the_shared_folder_loads_again_in_its_own(self):
        tmp = spec.fresh_tmpdir("broken_", base=OUT / "tmp")
        (tmp / "bondpad_code_pre.py").mkdir()  # where the kit's loader writes its preprocessed module
        script, res = OUT / "reload.py", OUT / "reload.json"
        script.write_text(RELOAD_SCRIPT)
        p = subprocess.run(["klayout", "-zz", "-r", str(script), "-rd", f"ROOT={ROOT}", "-rd", f"OUTFILE={res}"],
                           cwd=ROOT, env=spec.klayout_env(tmpdir=tmp), capture_output=True, text=True,
                           stdin=subprocess.DEVNULL, timeout=600)
        self.assertTrue(res.exists(), p.stdout[-800:] + p.stderr[-1500:])
        r = json.loads(res.read_text())
        self.assertFalse(r["at_start"], "the broken folder did not stop the kit's loader at start")
        self.assertTrue(r["own"] and pathlib.Path(r["own"]).parent == tmp, r)
        self.assertTrue(r.get("drawn"), r)
        self.assertFalse(pathlib.Path(r["own"]).exists(), "the process's own temp folder was not removed at exit")


if __name__ == "__main__":
    unittest.main()
