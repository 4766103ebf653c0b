"""Shared pieces of the sign-off gates (signoff/*.py).

- Every gate ends in one line naming it: `PASS <gate>: ...` (exit 0) or `FAIL <gate>: ...` (exit 1).
  Every gate's main() goes through gate_main(): whatever its check raises (a missing, empty, cut
  or unreadable input, a bad argument, a crash, a time-out) becomes `FAIL <gate>: <what could not
  be read or done>`, exit 1 -- never a traceback as the last word, never a pass.
- Without the kit a gate prints `nokit` and exits 1 (spec.require_kit()): never a silent pass.
- Kit layers are looked up by name ("Metal1", "drawing") in the kit's own layer properties
  (libs.tech/klayout/tech/sg13g2.lyp); LEF layer names map to GDS through the kit's sg13g2.map.
- One run folder per run: `run_dir()` makes OUT, and clears it only if an earlier gate run made it
  (marker file), so a mistyped OUT never wipes anything else.
"""
import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time
import traceback
import xml.etree.ElementTree as ET

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "spec"))
import pitail_spec as spec  # noqa: E402

MARKER = ".signoff_run"


class GateFail(Exception):
    """Raised inside a gate; main() turns it into `FAIL <gate>: <msg>` and exit 1."""


class _Usage(Exception):
    """argparse asked to stop (--help: status 0) without a gate run."""

    def __init__(self, status):
        super().__init__(status)
        self.status = status


class ArgumentParser(argparse.ArgumentParser):
    """argparse for a gate: a bad or missing argument is the gate's failure (`FAIL <gate>:
    arguments: ...`, exit 1, through gate_main), not argparse's usage message and exit 2. No
    option is taken by an abbreviation of its name."""

    def __init__(self, *args, **kwargs):
        kwargs.setdefault("allow_abbrev", False)
        super().__init__(*args, **kwargs)

    def error(self, message):
        raise GateFail(f"arguments: {message} (usage: {' '.join(self.format_usage().split()[1:])})")

    def exit(self, status=0, message=None):
        if message:
            sys.stderr.write(message)
        raise _Usage(status)


def say_pass(gate, msg):
    print(f"PASS {gate}: {msg}", flush=True)


def say_fail(gate, msg):
    print(f"FAIL {gate}: {msg}", flush=True)


def _one_line(s):
    return " ".join(str(s).split())


def describe(e):
    """What could not be read or done, from an exception a gate did not catch: the file and the
    system's reason for an OSError, else the exception and the line of the project's code it
    came from."""
    if isinstance(e, GateFail):
        return _one_line(e)
    if isinstance(e, OSError) and e.filename is not None:
        other = f" -> {e.filename2}" if e.filename2 is not None else ""
        return f"cannot open {e.filename}{other}: {e.strerror or type(e).__name__}"
    if isinstance(e, subprocess.TimeoutExpired):
        return f"timed out after {e.timeout:g} s: {' '.join(str(c) for c in e.cmd) if isinstance(e.cmd, (list, tuple)) else e.cmd}"
    where = ""
    for f in reversed(traceback.extract_tb(e.__traceback__)):
        try:
            rel = pathlib.Path(f.filename).resolve().relative_to(ROOT)
        except ValueError:
            continue
        where = f" (at {rel}:{f.lineno}, in {f.name})"
        break
    return _one_line(f"{type(e).__name__}: {e}") + where


def run_gate(gate, fn, needs_kit=True, verdict=True):
    """Run fn() -> pass message; print exactly one closing line naming the gate and return the exit
    status: `PASS <gate>: <msg>` 0, or `FAIL <gate>: <why>` 1. Anything fn raises is a failure
    that names what could not be read or done: GateFail its message, an OSError its file, an
    argument error, an exit from inside, a time-out, any other exception its type, message and the
    line it came from (its traceback goes to stderr first, so the verdict stays the last line).
    Without the kit (needs_kit): `nokit` and a failure. verdict=False (a writer, not a check): on
    success fn's message is printed as it is, not as a PASS line; a failure is still `FAIL`."""
    t0 = time.monotonic()

    def fail(msg):
        sys.stdout.flush()
        sys.stderr.flush()
        say_fail(gate, f"{msg} [{time.monotonic() - t0:.1f} s]")
        return 1

    if needs_kit:
        try:
            spec.kit_root()
        except spec.NoKit as e:
            print(str(e), file=sys.stderr)
            print("nokit", flush=True)
            say_fail(gate, "nokit")
            return 1
    try:
        msg = fn()
    except _Usage as e:
        if e.status == 0:
            return 0          # --help: no gate run, no verdict
        return fail(f"arguments: exit {e.status}")
    except GateFail as e:
        return fail(describe(e))
    except spec.NoKit as e:   # the kit needed further in
        print(str(e), file=sys.stderr)
        print("nokit", flush=True)
        return fail("nokit")
    except SystemExit as e:   # an exit from inside the gate is no verdict of its own
        code = e.code
        if isinstance(code, str):
            m = re.match(rf"(?:FAIL|PASS) {re.escape(gate)}: (.*)", code, re.S)
            return fail(_one_line(m.group(1) if m else code))
        return fail(f"stopped with exit status {code} before its verdict")
    except KeyboardInterrupt:
        return fail("interrupted")
    except Exception as e:  # a crash is a failure that still names the gate and what failed
        if not isinstance(e, (OSError, ValueError)):
            traceback.print_exc()
        return fail(describe(e))
    if not isinstance(msg, str) or not msg.strip():
        return fail(f"no verdict: the check returned {msg!r}")
    sys.stdout.flush()
    if verdict:
        say_pass(gate, f"{msg} [{time.monotonic() - t0:.1f} s]")
    else:
        print(msg, flush=True)
    return 0


def gate_main(gate, fn, needs_kit=True, verdict=True):
    """run_gate(), then exit with its status: every gate's main() goes through here."""
    sys.exit(run_gate(gate, fn, needs_kit, verdict))


def check_input(path, what):
    """GateFail naming an input file that is missing, not a file or empty (a large binary input,
    a database, is not read here: its reader says whether it is whole)."""
    p = pathlib.Path(path)
    if not p.exists():
        raise GateFail(f"no {what} {p}")
    if not p.is_file():
        raise GateFail(f"{what} {p} is not a file")
    if p.stat().st_size == 0:
        raise GateFail(f"{what} {p} is empty")
    return p


def read_input(path, what, binary=False):
    """The text (or bytes) of an input file; GateFail naming it when it is missing, not a file,
    unreadable, empty, or (text) binary (a NUL byte). A byte that is not UTF-8 in a text file
    (a comment in another encoding) is read as U+FFFD, as the readers did before."""
    p = pathlib.Path(path)
    if not p.exists():
        raise GateFail(f"no {what} {p}")
    if not p.is_file():
        raise GateFail(f"{what} {p} is not a file")
    try:
        data = p.read_bytes()
    except OSError as e:
        raise GateFail(f"cannot read {what} {p}: {e.strerror}") from None
    if not data.strip():
        raise GateFail(f"{what} {p} is empty")
    if binary:
        return data
    nul = data.find(b"\x00")
    if nul >= 0:
        raise GateFail(f"{what} {p} is not text (a NUL byte at {nul})")
    return data.decode("utf-8", errors="replace")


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

def read_gds(gds, what="GDS"):
    """The layout of a GDS file; GateFail naming it when it is missing, empty or unreadable (KLayout
    stops on a file cut short)."""
    import klayout.db as db
    gds = pathlib.Path(gds)
    if not gds.is_file():
        raise GateFail(f"no {what} {gds}")
    if gds.stat().st_size == 0:
        raise GateFail(f"{what} {gds} is empty")
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:
        raise GateFail(f"cannot read {what} {gds}: {_one_line(e)}") from None
    return ly


def read_layout(gds, top):
    ly = read_gds(gds)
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
    """Ports of `.SUBCKT top ...` in a CDL/SPICE file (continuations joined, params dropped).
    GateFail when the file is missing or empty, holds no such subckt, or that subckt has no
    `.ENDS` (a file cut short)."""
    lines, cur = [], None
    for raw in read_input(cdl, "CDL").splitlines():
        s = raw.rstrip()
        if s.startswith("+") and cur is not None:
            cur += " " + s[1:]
            continue
        if cur is not None:
            lines.append(cur)
        cur = s
    if cur is not None:
        lines.append(cur)
    for k, s in enumerate(lines):
        toks = s.split()
        if len(toks) >= 2 and toks[0].upper() == ".SUBCKT" and toks[1].lower() == top.lower():
            ports = []
            for t in toks[2:]:
                if "=" in t or t.upper().startswith("PARAM"):
                    break
                ports.append(t)
            if not any(ln.split()[:1] and ln.split()[0].upper() == ".ENDS" for ln in lines[k + 1:]):
                raise GateFail(f"CDL {cdl}: .SUBCKT {top} has no .ENDS (the file is cut short)")
            return ports
    raise GateFail(f"no .SUBCKT {top} in {cdl}")
