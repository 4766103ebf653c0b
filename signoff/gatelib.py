"""Shared pieces of the sign-off gates (signoff/*.py).

- Every gate ends in one line naming it: `PASS <gate>: ...` (exit 0) or `FAIL <gate>: ...` (exit 1).
- Without the kit a gate prints `nokit` and exits 1 (spec.require_kit()): never a silent pass.
- Kit layers are looked up by name ("Metal1", "drawing") in the kit's own layer properties
  (libs.tech/klayout/tech/sg13g2.lyp); LEF layer names map to GDS through the kit's sg13g2.map.
- One run folder per run: `run_dir()` makes OUT, and clears it only if an earlier gate run made it
  (marker file), so a mistyped OUT never wipes anything else.
"""
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ET

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "spec"))
import pitail_spec as spec  # noqa: E402

MARKER = ".signoff_run"


class GateFail(Exception):
    """Raised inside a gate; main() turns it into `FAIL <gate>: <msg>` and exit 1."""


def say_pass(gate, msg):
    print(f"PASS {gate}: {msg}", flush=True)


def say_fail(gate, msg):
    print(f"FAIL {gate}: {msg}", flush=True)


def gate_main(gate, fn):
    """Run fn() -> pass message; print the closing line and exit 0/1 (no kit: `nokit`, exit 1)."""
    try:
        spec.kit_root()
    except spec.NoKit as e:
        print(str(e), file=sys.stderr)
        print("nokit", flush=True)
        say_fail(gate, "nokit")
        sys.exit(1)
    t0 = time.monotonic()
    try:
        msg = fn()
    except GateFail as e:
        say_fail(gate, f"{e} [{time.monotonic() - t0:.1f} s]")
        sys.exit(1)
    except Exception as e:  # a crash is a failure that still names the gate
        import traceback
        traceback.print_exc()
        say_fail(gate, f"internal error {type(e).__name__}: {e} [{time.monotonic() - t0:.1f} s]")
        sys.exit(1)
    say_pass(gate, f"{msg} [{time.monotonic() - t0:.1f} s]")
    sys.exit(0)


def kit():
    return spec.kit_root()


def kit_klayout_tech():
    return kit() / "libs.tech" / "klayout" / "tech"


def python_exe():
    return spec.python_exe()


def run_dir(out):
    """Make the run folder OUT (fresh). Refuses to clear a non-empty folder it did not make."""
    out = pathlib.Path(out).resolve()
    if out.exists():
        if any(out.iterdir()) and not (out / MARKER).exists():
            raise GateFail(f"run folder {out} exists and was not made by a gate; give a new --out")
        shutil.rmtree(out)
    out.mkdir(parents=True)
    (out / MARKER).write_text("made by a signoff gate; cleared on the next run into this folder\n")
    return out


def run(cmd, log, env=None, cwd=None):
    """Run cmd (list), stdout+stderr to log; return (returncode, seconds).

    The process gets a fresh TMPDIR of its own (build/tmp/run_*, removed afterwards): the kit's
    KLayout library loader writes fixed-name files into the temp folder, so KLayout processes
    (DRC, LVS, kpex) started together must not share one.
    """
    t0 = time.monotonic()
    tmp = spec.fresh_tmpdir("run_")
    env = dict(os.environ if env is None else env, TMPDIR=str(tmp))
    try:
        with open(log, "w") as f:
            f.write("$ " + " ".join(str(c) for c in cmd) + "\n")
            f.flush()
            p = subprocess.run([str(c) for c in cmd], stdout=f, stderr=subprocess.STDOUT,
                               env=env, cwd=cwd, stdin=subprocess.DEVNULL)
    finally:
        shutil.rmtree(tmp, ignore_errors=True)
    return p.returncode, time.monotonic() - t0


# ---------------------------------------------------------------- kit layers

_LYP = None


def _lyp():
    global _LYP
    if _LYP is None:
        _LYP = {}
        root = ET.parse(kit_klayout_tech() / "sg13g2.lyp").getroot()
        for p in root.iter("properties"):
            name, src = p.findtext("name"), p.findtext("source")
            if name and src and "." in name:
                m = re.match(r"(\d+)/(\d+)", src)
                if m:
                    _LYP[name] = (int(m.group(1)), int(m.group(2)))
    return _LYP


def layer(name, purpose="drawing"):
    """GDS (layer, datatype) of a kit layer by name, e.g. layer('Metal1') == (8, 0)."""
    key = f"{name}.{purpose}"
    if key not in _lyp():
        raise GateFail(f"layer {key} not in the kit layer map")
    return _lyp()[key]


def lef_layer_map():
    """From the kit's sg13g2.map: LEF layer name -> {'shape': (l,d) drawing, 'pin': (l,d), 'label': (l,d)}."""
    out = {}
    for raw in (kit_klayout_tech() / "sg13g2.map").read_text(errors="replace").splitlines():
        line = raw.split("#", 1)[0].split()
        if len(line) != 4:
            continue
        name, kinds, ln, dt = line
        try:
            ld = (int(ln), int(dt))
        except ValueError:
            continue
        kinds = kinds.split(",")
        if name == "NAME":
            lefname = kinds[0].split("/")[0]
            out.setdefault(lefname, {})["label"] = ld
        elif "NET" in kinds:
            out.setdefault(name, {})["shape"] = ld
        elif "PIN" in kinds or "LEFPIN" in kinds:
            out.setdefault(name, {})["pin"] = ld
    return out


# ---------------------------------------------------------------- layouts

def read_layout(gds, top):
    import klayout.db as db
    gds = pathlib.Path(gds)
    if not gds.is_file():
        raise GateFail(f"no GDS {gds}")
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise GateFail(f"no cell {top} in {gds} (top cells: {[c.name for c in ly.top_cells()]})")
    return ly, cell


def region(ly, cell, ld):
    """Flat region of one GDS layer (l, d) under cell (empty if the layer is absent)."""
    import klayout.db as db
    li = ly.find_layer(ld[0], ld[1])
    if li is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(li))


def texts(ly, cell, ld):
    """[(string, DPoint)] of the text shapes of layer (l, d) under cell, flattened, in um."""
    import klayout.db as db
    li = ly.find_layer(ld[0], ld[1])
    out = []
    if li is None:
        return out
    it = cell.begin_shapes_rec(li)
    while not it.at_end():
        s = it.shape()
        if s.is_text():
            t = s.text.transformed(it.trans())
            out.append((t.string, db.DPoint(t.x * ly.dbu, t.y * ly.dbu)))
        it.next()
    return out


def outline(ly, cell):
    """Cell outline (DBox, um) from a prBoundary shape (boundary, then drawing purpose), or None."""
    import klayout.db as db
    for purpose in ("boundary", "drawing"):
        r = region(ly, cell, layer("prBoundary", purpose))
        if not r.is_empty():
            b = r.bbox()
            return db.DBox(b.left * ly.dbu, b.bottom * ly.dbu, b.right * ly.dbu, b.top * ly.dbu)
    return None


def verilog_ports(path, top):
    """Ports of `module top (...)` in a Verilog file, in their order (comments dropped; ANSI
    declarations such as `input wire inp` give their last name). GateFail when the file, the
    module or its port list is missing, or an item is not a name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise GateFail(f"no Verilog file {path} (the interface of {top})")
    text = re.sub(r"/\*.*?\*/", " ", path.read_text(errors="replace"), flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    m = re.search(rf"\bmodule\s+{re.escape(top)}\s*(#\s*\((?:[^()]|\([^()]*\))*\)\s*)?\(([^)]*)\)\s*;", text)
    if m is None:
        raise GateFail(f"no `module {top} (...);` in {path}")
    ports = []
    for item in m.group(2).split(","):
        toks = re.findall(r"[A-Za-z_][A-Za-z0-9_$]*|\S", re.sub(r"\[[^\]]*\]", " ", item))
        if not toks or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", toks[-1]):
            raise GateFail(f"module {top} in {path}: port list item {item.strip()!r} is not a name")
        ports.append(toks[-1])
    if not ports:
        raise GateFail(f"module {top} in {path} has no ports")
    return ports


def parse_cdl_ports(cdl, top):
    """Ports of `.SUBCKT top ...` in a CDL/SPICE file (continuations joined, params dropped)."""
    lines, cur = [], None
    for raw in pathlib.Path(cdl).read_text(errors="replace").splitlines():
        s = raw.rstrip()
        if s.startswith("+") and cur is not None:
            cur += " " + s[1:]
            continue
        if cur is not None:
            lines.append(cur)
        cur = s
    if cur is not None:
        lines.append(cur)
    for s in lines:
        toks = s.split()
        if len(toks) >= 2 and toks[0].upper() == ".SUBCKT" and toks[1].lower() == top.lower():
            ports = []
            for t in toks[2:]:
                if "=" in t or t.upper().startswith("PARAM"):
                    break
                ports.append(t)
            return ports
    raise GateFail(f"no .SUBCKT {top} in {cdl}")
