"""Helpers for the gates' tests (tests/test_signoff*.py): subjects and gate commands.

Subjects:
- `kit_subject(dir)`: the kit's sg13g2_buf_4, copied at run time under build/ (GDS from the
  stdcell GDS, its .SUBCKT from the stdcell CDL, its MACRO from the stdcell LEF with the LEF's
  header): a known-clean cell to prove each gate passes a good cell and fails a damaged one.
- `cell_subject(name)`: a Pitail cell as the build writes it (build/cells/<name>/<name>.gds/.lef)
  with its hand-written CDL (cells/<name>/<name>.cdl).
Gates are run as commands, exactly as signoff/signoff.mk runs them; `damage(...)` runs the test tool
tests/damage.py that writes damaged copies.
"""
import os
import pathlib
import re
import shutil
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import gatelib as g  # noqa: E402

ROOT = g.ROOT
SIGNOFF = ROOT / "signoff"
KIT_CELL = "sg13g2_buf_4"


def python():
    return g.python_exe()


def require_kit():
    """The kit root; without it `nokit` and a failure (never a silent pass)."""
    try:
        return g.spec.kit_root()
    except g.spec.NoKit as e:
        print("nokit")
        raise AssertionError(str(e))


def fresh(path):
    path = pathlib.Path(path)
    if path.exists():
        shutil.rmtree(path)
    path.mkdir(parents=True)
    return path


def gate(script, *args, env=None):
    """Run signoff/<script> with args; return (returncode, output, closing PASS/FAIL line)."""
    p = subprocess.run([python(), str(SIGNOFF / script)] + [str(a) for a in args], cwd=ROOT,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, env=env,
                       stdin=subprocess.DEVNULL)
    lines = [ln for ln in p.stdout.splitlines() if ln.startswith(("PASS ", "FAIL "))]
    return p.returncode, p.stdout, (lines[-1] if lines else "")


def damage(*args, env=None):
    """Run the test tool tests/damage.py (damaged copies) with args; returned as gate() does."""
    p = subprocess.run([python(), str(ROOT / "tests" / "damage.py")] + [str(a) for a in args], cwd=ROOT,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, env=env,
                       stdin=subprocess.DEVNULL)
    lines = [ln for ln in p.stdout.splitlines() if ln.startswith(("PASS ", "FAIL "))]
    return p.returncode, p.stdout, (lines[-1] if lines else "")


def kit_subject(where):
    """Copy sg13g2_buf_4's GDS, CDL and LEF from the kit into `where`; return the subject dict."""
    import klayout.db as db
    where = pathlib.Path(where)
    where.mkdir(parents=True, exist_ok=True)
    ref = g.kit() / "libs.ref" / "sg13g2_stdcell"
    src = db.Layout()
    src.read(str(ref / "gds" / "sg13g2_stdcell.gds"))
    ly = db.Layout()
    ly.dbu = src.dbu
    ly.create_cell(KIT_CELL).copy_tree(src.cell(KIT_CELL))
    gds = where / f"{KIT_CELL}.gds"
    ly.write(str(gds))
    cdl_text = (ref / "cdl" / "sg13g2_stdcell.cdl").read_text()
    m = re.search(rf"^\.SUBCKT {KIT_CELL}\b.*?^\.ENDS\b[^\n]*\n", cdl_text, re.M | re.S)
    cdl = where / f"{KIT_CELL}.cdl"
    cdl.write_text(m.group(0))
    lef_text = (ref / "lef" / "sg13g2_stdcell.lef").read_text()
    head = lef_text[:lef_text.index("\nMACRO ") + 1]
    mac = re.search(rf"^MACRO {KIT_CELL}\n.*?^END {KIT_CELL}\n", lef_text, re.M | re.S)
    lef = where / f"{KIT_CELL}.lef"
    lef.write_text(head + mac.group(0) + "\nEND LIBRARY\n")
    # its interface is the kit's own netlist's (the kit's Verilog model names no supply pins)
    return {"gds": gds, "cdl": cdl, "lef": lef, "top": KIT_CELL, "inner_net": "net1", "swap": "A,X",
            "lvs_args": ["--ports", " ".join(g.parse_cdl_ports(cdl, KIT_CELL))]}


def cell_subject(name="cml_buf_x1"):
    """The built Pitail cell; AssertionError (a failure, not a skip) when it has not been built."""
    built = ROOT / "build" / "cells" / name
    subj = {"gds": built / f"{name}.gds", "lef": built / f"{name}.lef",
            "cdl": ROOT / "cells" / name / f"{name}.cdl", "top": name,
            "inner_net": "tail", "swap": "inp,inn", "lvs_args": []}
    missing = [str(p) for k, p in subj.items() if k in ("gds", "lef", "cdl") and not p.exists()]
    if missing:
        raise AssertionError(f"{name} is not built (missing {', '.join(missing)}): build the cell first")
    return subj


def kit_env_without():
    env = dict(os.environ)
    env.pop("PDK_ROOT", None)
    return env
