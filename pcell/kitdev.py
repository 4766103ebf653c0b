"""The kit's device PCells (library SG13_dev), instantiated safely, and measured.

Runs inside KLayout (`klayout -zz -r`, KLAYOUT_PATH at the kit's klayout folder, layouts with
technology_name 'sg13g2'). The kit's PCell code can fail half-way and leave a partial cell with
only a message on stderr (rppd with b=2 or b=3, for instance): `instantiate` captures stderr at
the file-descriptor level around the call and checks the result's layers, and raises
`KitDeviceError` on either, so a caller never keeps a partial device.

`kit_library()` says what is wrong when SG13_dev is missing: no kit on KLAYOUT_PATH ("nokit: ..."),
or a kit whose loader failed at KLayout's start (its message replayed and captured).

`private_tempdir()` gives a process that would use the system's shared temp folder one of its own
before the kit's library loads: the kit's loader writes fixed-name files there (see its doc).
"""
import atexit
import importlib
import json
import os
import pathlib
import re
import shutil
import sys
import tempfile
import xml.etree.ElementTree as ET

import pya

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "spec"))
import pitail_spec as spec  # noqa: E402


class KitDeviceError(RuntimeError):
    pass


# ---------------------------------------------------------------- the temp folder

# The system's shared temp folders (what Python's tempfile falls back to with no TMPDIR, TEMP, TMP).
SHARED_TMP = ("/tmp", "/var/tmp", "/usr/tmp")
# dir: this process's own temp folder; late: made after KLayout's start had loaded the kit (in the
# shared folder); reloaded: the kit's loader has run again in it
_PRIVATE = {"dir": None, "late": False, "reloaded": False}


def shared_tempdir():
    """The temp folder this process would write into (tempfile.gettempdir(): TMPDIR, TEMP or TMP,
    else the system's), when it is one of the system's shared folders; None when it is its own."""
    cur = tempfile.gettempdir()
    shared = {os.path.realpath(p) for p in SHARED_TMP}
    return cur if os.path.realpath(cur) in shared else None


def private_tempdir(at_start=False):
    """Give this process a temp folder of its own when it would use a shared one (no TMPDIR, or
    TMPDIR the system's /tmp); returns it (None: the process has its own already). at_start: called
    before the kit's library loads (pymacros/pitail_tmp.lym, an early autorun); else from a script
    KLayout runs after its start, when the kit's loader has already run in the shared folder, and
    `kit_library()` then runs it again here if it failed there.

    The kit's library loader (libs.tech/klayout/python/sg13g2_pycell_lib/__init__.py, class
    PyCellLib) preprocesses each device module holding `#ifdef` lines into
    `tempfile.gettempdir()/<module>_pre.py` (bondpad_code_pre.py, ptap1_code_pre.py, ... twelve of
    them), imports it from there, which leaves Python's byte code beside it in
    `__pycache__/<module>_pre.cpython-*.pyc`, and deletes the .py. Processes sharing the folder
    overwrite and delete each other's files, and a loader that finds its file gone registers no
    SG13_dev. The folder made here lies under the shared one (pitail_tmp_*); it becomes
    `tempfile.tempdir` and `TMPDIR` (so the kit's loader, this process's own temporary files and
    the engine it starts all use it) and is removed at exit."""
    if _PRIVATE["dir"] is not None:
        return _PRIVATE["dir"]
    base = shared_tempdir()
    if base is None:
        return None
    d = tempfile.mkdtemp(prefix="pitail_tmp_", dir=base)
    tempfile.tempdir = d
    os.environ["TMPDIR"] = d
    atexit.register(shutil.rmtree, d, True)
    _PRIVATE["dir"] = d
    _PRIVATE["late"] = not at_start
    return d


def _reload_kit(kitdir):
    """Run the kit's library loader again in this process (its temp folder now its own); returns
    what it printed or raised, if anything. For a loader that ran at KLayout's start in a shared
    temp folder, before this process had its own, and lost its files to a process beside it."""
    for m in [m for m in sys.modules if m == "sg13g2_pycell_lib" or m.startswith("sg13g2_pycell_lib.")]:
        del sys.modules[m]
    said, outcome = _run_loader(kitdir)
    return "; ".join(x for x in (" / ".join(said[-4:]), outcome) if x)


def _run_loader(kitdir):
    """Import the kit's library loader under capture: (the lines it printed, what it raised or
    None)."""
    for p in (kitdir / "python", kitdir / "python" / "pycell4klayout-api" / "source" / "python"):
        if str(p) not in sys.path:
            sys.path.append(str(p))
    with _StderrCapture() as cap:
        try:
            importlib.import_module("sg13g2_pycell_lib")
            outcome = None
        except BaseException as e:  # the loader ends in sys.exit(1) on some failures
            outcome = f"{type(e).__name__}: {e}"
    plain = re.sub(r"\x1b\[[0-9;]*m|[\x00-\x08]", "", cap.text)
    return [ln.strip() for ln in plain.splitlines() if ln.strip()], outcome


# What every kit device must hold, by kit layer name, to count as whole.
REQUIRED = {
    "nmos": ["Activ.drawing", "GatPoly.drawing", "Cont.drawing", "Metal1.drawing"],
    "rppd": ["GatPoly.drawing", "PolyRes.drawing", "SalBlock.drawing", "pSD.drawing",
             "Cont.drawing", "Metal1.drawing"],
    "ptap1": ["Activ.drawing", "pSD.drawing", "Substrate.drawing", "Cont.drawing", "Metal1.drawing"],
    "ntap1": ["Activ.drawing", "NWell.drawing", "Cont.drawing", "Metal1.drawing"],
}


_LAYER_NAMES = None


def layer_names():
    """Kit layer name ('Metal1.drawing') -> (layer, datatype), read from the kit's .lyp."""
    global _LAYER_NAMES
    if _LAYER_NAMES is None:
        _LAYER_NAMES = _read_layer_names()
    return dict(_LAYER_NAMES)


def _read_layer_names():
    lyp = spec.kit_root() / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    names = {}
    for p in ET.parse(lyp).getroot().iter("properties"):
        n, s = p.findtext("name"), p.findtext("source")
        if not n or not s:
            continue
        m = re.match(r"\s*(\d+)/(\d+)", s)
        if m and n not in names:
            names[n] = (int(m.group(1)), int(m.group(2)))
    return names


class _StderrCapture:
    """Capture what C++ and Python write to fds 1 and 2 while active (the kit prints its range
    messages to stdout and its tracebacks through KLayout's log)."""

    def __enter__(self):
        sys.stdout.flush()
        sys.stderr.flush()
        self._tmp = tempfile.TemporaryFile(mode="w+b")
        self._saved = (os.dup(1), os.dup(2))
        os.dup2(self._tmp.fileno(), 1)
        os.dup2(self._tmp.fileno(), 2)
        return self

    def __exit__(self, *exc):
        sys.stdout.flush()
        sys.stderr.flush()
        os.dup2(self._saved[0], 1)
        os.dup2(self._saved[1], 2)
        os.close(self._saved[0])
        os.close(self._saved[1])
        self._tmp.seek(0)
        self.text = self._tmp.read().decode(errors="replace")
        self._tmp.close()
        return False


def _klayout_path():
    return [p for p in os.environ.get("KLAYOUT_PATH", "").split(os.pathsep) if p]


def kit_on_path():
    """The KLAYOUT_PATH folder that holds the kit (tech/sg13g2.lyt and python/sg13g2_pycell_lib),
    or None."""
    for p in _klayout_path():
        d = pathlib.Path(p)
        if (d / "tech" / "sg13g2.lyt").is_file() and (d / "python" / "sg13g2_pycell_lib").is_dir():
            return d
    return None


def _replay_loader(kitdir):
    """Run the kit's library loader again under capture, only to learn what it says."""
    if "sg13g2_pycell_lib" in sys.modules:
        return "its module is imported but registered no library"
    said, outcome = _run_loader(kitdir)
    parts = []
    if said:
        parts.append("the loader printed: " + " / ".join(said[-4:]))
    if outcome:
        parts.append("a second load in this process: " + outcome)
    else:
        parts.append("a second load in this process succeeded: a transient failure, such as another "
                     "KLayout process sharing the temp folder")
    return "; ".join(parts)


def kit_library():
    """The kit's device library (SG13_dev), or KitDeviceError saying why it is missing."""
    name = spec.load()["kit"]["device_library"]
    lib = pya.Library.library_by_name(name)
    if lib is not None:
        return lib
    kitdir = kit_on_path()
    kp = os.environ.get("KLAYOUT_PATH")
    if kitdir is None:
        raise KitDeviceError(
            f"nokit: no kit on KLAYOUT_PATH={kp!r}: none of its folders holds the kit's tech/sg13g2.lyt "
            f"and python/sg13g2_pycell_lib (set it to $PDK_ROOT/ihp-sg13g2/libs.tech/klayout)")
    if _PRIVATE["late"] and not _PRIVATE["reloaded"]:
        # the loader ran at KLayout's start in the shared temp folder: load it again in our own
        _PRIVATE["reloaded"] = True
        said = _reload_kit(kitdir)
        lib = pya.Library.library_by_name(name)
        if lib is not None:
            sys.stderr.write(f"Pitail: the kit's device library {name} did not load at KLayout's start, in the shared "
                             f"temp folder; loaded again in this process's own\n")
            return lib
        raise KitDeviceError(
            f"the kit's device library {name} failed to load (kit {kitdir}), at KLayout's start in the shared "
            f"temp folder and again in this process's own {_PRIVATE['dir']}: {said or 'it said nothing'}")
    tmp = os.environ.get("TMPDIR") or tempfile.gettempdir()
    raise KitDeviceError(
        f"the kit's device library {name} failed to load (kit {kitdir}, TMPDIR={tmp}: the loader writes "
        f"fixed-name files there; {_replay_loader(kitdir)})")


def instantiate(layout, pcell, params):
    """Create a variant of SG13_dev.<pcell> with string parameters; raise on any kit error.

    Returns the pya.Cell. On failure the partial variant is deleted before raising.
    """
    lib = kit_library()
    decl = lib.layout().pcell_declaration(pcell)
    if decl is None:
        raise KitDeviceError(f"kit PCell {pcell!r} not found in SG13_dev")
    known = {p.name for p in decl.get_parameters()}
    unknown = sorted(set(params) - known)
    if unknown:
        raise KitDeviceError(f"kit PCell {pcell}: unknown parameter(s) {unknown}")
    with _StderrCapture() as cap:
        try:
            cell = layout.create_cell(pcell, lib.name(), dict(params))
            err = None
        except Exception as e:  # the kit code raised through KLayout
            cell, err = None, e
    problems = []
    if err is not None:
        problems.append(f"{type(err).__name__}: {err}")
    # the kit reports range problems ("Width < 0.5") and clamps by printing, and crashes
    # half-way with a traceback: anything it prints means the device is not what was asked
    plain = re.sub(r"\x1b\[[0-9;]*m|[\x00-\x08]", "", cap.text)
    said = [ln.strip() for ln in plain.splitlines() if ln.strip()]
    if said:
        problems.append(" / ".join(said[-3:]))
    if cell is not None and not problems:
        # by GDS number from the kit's table: a layout that already held the layer unnamed (a
        # PCell library's layout, after the engine's shapes) maps the device's layer onto it
        table = layer_names()
        for need in REQUIRED.get(pcell, []):
            li = layout.find_layer(*table[need]) if need in table else None
            if li is None or cell.bbox_per_layer(li).empty():
                problems.append(f"the result has no {need} shape")
    if problems:
        if cell is not None:
            try:
                layout.delete_cell(cell.cell_index())
            except Exception:
                pass
        raise KitDeviceError(f"kit PCell {pcell} {params}: " + "; ".join(problems))
    return cell


def shapes_of(layout, cell):
    """Every shape of a (device) cell as {'layer': name, 'rect': {x0,y0,x1,y1}} in nm, sorted."""
    out = []
    for li in layout.layer_indexes():
        info = layout.get_info(li)
        name = info.name or f"{info.layer}/{info.datatype}"
        it = cell.begin_shapes_rec(li)
        while not it.at_end():
            s = it.shape()
            if not s.is_text():
                b = s.bbox().transformed(it.trans())
                if s.is_box() or (s.is_polygon() and s.polygon.transformed(it.trans()).is_box()) \
                        or (s.is_path() and s.path.polygon().transformed(it.trans()).is_box()):
                    rects = [b]
                else:  # decompose polygons into boxes
                    reg = pya.Region(s.polygon.transformed(it.trans()) if s.is_polygon() else
                                     s.path.polygon().transformed(it.trans()))
                    rects = [p.bbox() for p in reg.decompose_trapezoids_to_region().each()]
                for r in rects:
                    out.append({"layer": name,
                                "rect": {"x0": r.left, "y0": r.bottom, "x1": r.right, "y1": r.top}})
            it.next()
    out.sort(key=lambda s: (s["layer"], s["rect"]["x0"], s["rect"]["y0"], s["rect"]["x1"], s["rect"]["y1"]))
    dedup = []
    for s in out:
        if not dedup or dedup[-1] != s:
            dedup.append(s)
    return dedup


def new_layout():
    ly = pya.Layout()
    ly.technology_name = spec.load()["kit"]["technology"]
    ly.dbu = spec.load()["kit"]["dbu"]
    return ly


def _measure_one(ly, req):
    cell = instantiate(ly, req["pcell"], req["params"])
    return {"pcell": req["pcell"], "params": dict(sorted(req["params"].items())),
            "shapes": shapes_of(ly, cell)}


def _kit_tables():
    kit = spec.kit_root()
    rules = {k: v for k, v in sorted(spec.rules().items())
             if isinstance(v, (int, float)) and not isinstance(v, bool)}
    layers = {k: list(v) for k, v in sorted(layer_names().items())}
    return {"kit": kit.name, "layers": layers, "rules": rules}


def measure(requests):
    """Measure each requested kit device; return the kit-abstracts dict the engine reads."""
    ly = new_layout()
    devices = [_measure_one(ly, req) for req in requests]
    return dict(_kit_tables(), devices=devices)


_TABLES = None
_MEASURED = {}  # request (canonical JSON) -> measured device
stats = {"measured": 0, "cached": 0}


def measure_cached(requests):
    """measure(), remembering each device request's result in this process: a PCell redrawn with
    a parameter changed measures only the devices that changed. Same result as measure()."""
    global _TABLES
    if _TABLES is None:
        _TABLES = _kit_tables()
    devices = []
    for req in requests:
        key = json.dumps({"pcell": req["pcell"], "params": req["params"]}, sort_keys=True)
        if key not in _MEASURED:
            _MEASURED[key] = _measure_one(new_layout(), req)
            stats["measured"] += 1
        else:
            stats["cached"] += 1
        devices.append(_MEASURED[key])
    return dict(_TABLES, devices=devices)  # shared with the cache: read, do not modify
