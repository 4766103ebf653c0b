"""KLayout library `Pitail` (technology sg13g2): a thin wrapper around the Rust engine.

PCells: the primitives diff_pair, load_pair, tail, tap_strip, and one per cells/*/recipe.toml,
named by the recipe (cml_buf_x1). Their parameters (all strings: "4u", "130n", "2", "inp") and
ranges come from `pitail params`. Drawing a PCell: write its values to a params TOML, ask the
engine which kit devices it needs (`pitail devices`, which refuses bad values first), measure
those kit PCells (kitdev.measure_cached: each distinct device once per process), run
`pitail build`, then draw what the engine wrote: the SG13_dev devices where it placed them, then
its own shapes and labels. Nothing is drawn until every step has succeeded: a bad parameter gives
an error that names it and no partial cell.

Use (KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout:<this folder> registers the library at
KLayout's start through pymacros/pitail.lym):
    klayout -zz -r pcell/build_cell.py -rd cell=cml_buf_x1 -rd out=DIR
or, in a script, `import pitail_lib; pitail_lib.register()` and
    layout.create_cell("cml_buf_x1", "Pitail", {"pair_w": "4u", ...}).
"""
import json
import os
import pathlib
import re
import subprocess
import sys
import tempfile
import tomllib

import pya

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "spec"))
import kitdev  # noqa: E402
import pitail_spec as spec  # noqa: E402

SPEC = spec.SPEC_FILE
PRIMITIVES = spec.PRIMITIVES
LIBRARY = "Pitail"


class PitailError(RuntimeError):
    pass


# names KLayout itself puts into a script's globals (besides Python's own __dunder__ names)
_KLAYOUT_GLOBALS = {"pya"}


def rd_keys(at_start=None):
    """The names given with `-rd name=value` on KLayout's command line, in order.

    Read from the process's command line (/proc/self/cmdline: KLayout keeps no argv for a
    script); where that cannot be read, from at_start, the script's global names taken as its
    first statement, less KLayout's own (`pya`, names starting with `_`)."""
    try:
        raw = pathlib.Path("/proc/self/cmdline").read_bytes()
    except OSError:
        raw = None
    if raw is not None:
        argv = [a.decode(errors="replace") for a in raw.split(b"\0")]
        return [argv[i + 1].split("=", 1)[0] for i in range(len(argv) - 1) if argv[i] == "-rd"]
    if at_start is None:
        raise PitailError("the -rd names given cannot be read (no /proc/self/cmdline, no globals at start)")
    return [k for k in at_start if not k.startswith("_") and k not in _KLAYOUT_GLOBALS]


def check_rd(script, known, at_start=None):
    """Refuse a `-rd` name that script does not take (named, with the ones it takes) before
    anything is read or written: a misspelt or retired key never passes unseen."""
    unknown = [k for k in rd_keys(at_start) if k not in known]
    if unknown:
        shown = [k if k.isidentifier() and len(k) <= spec.ECHO_CHARS else spec.echo(k) for k in unknown]
        raise PitailError(f"unknown key {', '.join(shown)} (-rd): {script} takes -rd {', '.join(known)}")


def engine_binary():
    exe = spec.engine_binary()
    if not exe.is_file():
        raise PitailError(f"the engine binary {exe} is missing: build it with "
                          "`cargo build --release --locked` in engine/ (or `make engine`)")
    return str(exe)


def cell_names():
    """The library's PCells: the primitives, then the recipe cells."""
    return list(PRIMITIVES) + sorted(spec.recipes())


def source_args(cell):
    """The engine's --prim/--recipe arguments for a PCell name."""
    if cell in PRIMITIVES:
        return ["--prim", cell]
    rec = spec.recipes().get(cell)
    if rec is None:
        raise PitailError(f"unknown cell {spec.echo(cell)}: not a primitive ({', '.join(PRIMITIVES)}) "
                          f"and no cells/*/recipe.toml names it")
    return ["--recipe", str(rec)]


def call_engine(*args):
    """Run the engine; its stdout, or PitailError with its message."""
    p = subprocess.run([engine_binary(), *[str(a) for a in args]], capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    if p.returncode != 0:
        raise PitailError((p.stderr or p.stdout).strip() or f"engine failed ({p.returncode})")
    return p.stdout


_DECLS = {}


def declarations(cell):
    """`pitail params` of a cell: [{"name", "kind", "default", "min", "max", "doc"}, ...]."""
    if cell not in _DECLS:
        _DECLS[cell] = json.loads(call_engine("params", "--spec", SPEC, *source_args(cell)))
    return _DECLS[cell]


def defaults(cell):
    return {d["name"]: d["default"] for d in declarations(cell)}


def write_params(path, values):
    """A params TOML of string values (what the PCell hands the engine), each key and value
    escaped in full (spec.toml_key, spec.toml_string): a value holding a quote, a backslash or a line
    break reaches the engine as written, and the engine says what is wrong with it."""
    pathlib.Path(path).write_text("".join(f"{spec.toml_key(k)} = {spec.toml_string(v)}\n" for k, v in values.items()))


FIT_TRIES = 8  # the nearest size sets a refusal's hint is chosen from, built in turn
_TAKE = re.compile(r': take ((?:[A-Za-z0-9_]+ = "(?:[^"\\]|\\.)*"(?:, )?)+)$')
_PAIR = re.compile(r'([A-Za-z0-9_]+) = "((?:[^"\\]|\\.)*)"')


def _given(params_file, values):
    """The set as given (a dict of strings), or None when it is not one (the engine refused it as such)."""
    if values is not None:
        return dict(values)
    if params_file is None:
        return {}
    try:
        with open(params_file, "rb") as f:
            t = tomllib.load(f)
    except (OSError, tomllib.TOMLDecodeError):
        return None
    return t if all(isinstance(v, str) for v in t.values()) else None


def verified_fit(cell, message, given):
    """A refusal's message whose `take ...` builds: the engine's own hint, then the nearest sets
    that pass every check made before building (`pitail fit`), each built in turn (kit devices
    measured, `pitail build`: the builder's fit into the template and the router) until one builds;
    if none of them does, the message says so. A message without a hint is returned as it is."""
    m = _TAKE.search(message)
    if m is None or given is None:
        return message
    own = [(k, json.loads(f'"{v}"')) for k, v in _PAIR.findall(m.group(1))]
    with tempfile.TemporaryDirectory(prefix="pitail_fit_") as d:
        pf = pathlib.Path(d) / "given.toml"
        write_params(pf, given)
        try:
            out = json.loads(call_engine("fit", "--spec", SPEC, *source_args(cell), "--params", pf,
                                         "--count", FIT_TRIES))
        except PitailError:
            out = {}
        cands = [own] + [[tuple(x) for x in c] for c in out.get("candidates", []) if [tuple(x) for x in c] != own]
        first_error = None
        for k, ch in enumerate(cands):
            if not ch:
                continue
            try:
                run_engine(cell, pathlib.Path(d) / f"try{k}", values=dict(given, **dict(ch)), verify=False)
            except (PitailError, kitdev.KitDeviceError) as e:
                first_error = first_error or str(e)
                continue
            take = "take " + ", ".join(f"{n} = {spec.toml_string(v)}" for n, v in ch)
            return message[:m.start()] + ": " + take
    return (message[:m.start()] + f": nothing near builds: the {len(cands)} nearest sets that pass every check "
            f"fail to build (the nearest: {first_error})")


def run_engine(cell, workdir, params_file=None, values=None, name=None, cached=True, verify=True):
    """`pitail devices`, measure the kit devices, `pitail build` into workdir.

    params_file goes to the engine as it is (the engine refuses non-strings, unknown keys, ...);
    values (a dict of strings) is written to a params TOML first. Returns a dict: name, place
    (the engine's place.json), gds, lef, cell_json, abstracts (paths in workdir). A refusal's
    hint is one that builds (verified_fit; verify=False: the engine's as it is).
    """
    try:
        return _run_engine(cell, workdir, params_file, values, name, cached)
    except PitailError as e:
        if not verify:
            raise
        raise PitailError(verified_fit(cell, str(e), _given(params_file, values))) from None


def _run_engine(cell, workdir, params_file, values, name, cached):
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    src = source_args(cell)
    pargs = []
    if values is not None:
        params_file = workdir / "params.toml"
        write_params(params_file, values)
    if params_file is not None:
        pargs = ["--params", pathlib.Path(params_file).resolve()]
    reqs = json.loads(call_engine("devices", "--spec", SPEC, *src, *pargs))
    (workdir / "requests.json").write_text(json.dumps(reqs, indent=1))
    try:
        abstracts = (kitdev.measure_cached if cached else kitdev.measure)(reqs)
    except kitdev.KitDeviceError as e:
        raise PitailError(str(e)) from None
    kfile = workdir / "kit_abstracts.json"
    kfile.write_text(json.dumps(abstracts, indent=1, sort_keys=True) + "\n")
    out = workdir / "engine"
    args = ["build", "--spec", SPEC, *src, *pargs, "--kit", kfile, "--out", out]
    if name:
        args += ["--name", name]
    call_engine(*args)
    places = sorted(out.glob("*.place.json"))
    if len(places) != 1:
        raise PitailError(f"the engine wrote {len(places)} place files into {out}")
    place = json.loads(places[0].read_text())
    n = place.get("cell") or places[0].name[:-len(".place.json")]
    return {"name": n, "place": place, "gds": out / f"{n}.gds", "lef": out / f"{n}.lef",
            "cell_json": out / f"{n}.cell.json", "abstracts": kfile}


def copy_shapes(engine_gds, layout, target):
    """Copy the top cell's shapes of engine_gds into target (layers by GDS number)."""
    src = pya.Layout()
    src.read(str(engine_gds))
    scell = src.top_cell()
    for li in src.layer_indexes():
        info = src.get_info(li)
        tli = layout.layer(info.layer, info.datatype)
        for s in scell.shapes(li).each():
            target.shapes(tli).insert(s)


def draw(layout, target, engine_gds, place):
    """Instantiate the kit devices the engine placed, then copy the engine's shapes into target.

    All kit devices are created first; if one fails, the ones made are deleted and nothing is
    drawn into target.
    """
    made = []
    try:
        for inst in place["instances"]:
            made.append((inst, kitdev.instantiate(layout, inst["pcell"], inst["params"])))
    except kitdev.KitDeviceError as e:
        for _, c in made:
            try:
                layout.delete_cell(c.cell_index())
            except Exception:
                pass
        raise PitailError(str(e)) from None
    copy_shapes(engine_gds, layout, target)
    for inst, c in made:
        t = pya.Trans(pya.Trans.M90 if inst["mirror"] else pya.Trans.R0, inst["x"], inst["y"])
        target.insert(pya.CellInstArray(c.cell_index(), t))


def build_layout(result):
    """A new sg13g2 layout holding the built cell (top cell = result["name"])."""
    ly = kitdev.new_layout()
    top = ly.create_cell(result["name"])
    draw(ly, top, result["gds"], result["place"])
    return ly, top


def save_gds(layout, path, prefix=None):
    """Plain GDS (the kit devices as static cells), no timestamps: same cell -> same bytes.

    prefix: the sub-cells are renamed <prefix>_<name> ('$' -> '_'), e.g. cml_buf_x1_nmos_1. The
    kit's PCell variants are otherwise written as `nmos`, `nmos$1`, `rppd` in every cell, and a
    block's GDS merge makes one cell of each name: the drives would take each other's devices."""
    opt = pya.SaveLayoutOptions()
    opt.format = "GDS2"
    opt.write_context_info = False
    opt.gds2_write_timestamps = False
    layout.write(str(path), opt)
    if prefix:
        plain = pya.Layout()
        plain.read(str(path))
        for c in list(plain.each_cell()):
            if c.name != prefix and not c.name.startswith(prefix + "_"):
                plain.rename_cell(c.cell_index(), f"{prefix}_{c.name.replace('$', '_')}")
        plain.write(str(path), opt)


# ---------------------------------------------------------------- the PCells

def _describe(d):
    """A parameter's description in the PCell dialog: what it is and its range as `pitail params`
    states it, with the finger-width range beside a MOS's w and ng
    (`pair_w: ... (1.2u..32u; pair_w/pair_ng in 0.6u..2.2u)`)."""
    if d.get("kind") == "net":
        rng = "net"
    else:
        rng = f"{d.get('min')}..{d.get('max')}" + (", even" if d.get("even") else "")
        f = d.get("finger_w")
        if f:
            rng += f"; {f['of']} in {f['min']}..{f['max']}"
    doc = (d.get("doc") or "").strip()
    return f"{d['name']}: {doc} ({rng})" if doc else f"{d['name']} ({rng})"


produced = {"calls": 0}  # how many times a Pitail PCell was drawn in this process (speed.py)


class PitailPCell(pya.PCellDeclaration):
    """One engine cell (a primitive or a recipe) as a PCell. All parameters are strings."""

    def __init__(self, cell, decls):
        super().__init__()
        self.cellname = cell
        self.decls = decls
        self.names = [d["name"] for d in decls]

    def get_parameters(self):
        out = []
        for d in self.decls:
            p = pya.PCellParameterDeclaration(d["name"], pya.PCellParameterDeclaration.TypeString,
                                              _describe(d), d["default"])
            tip = " ".join(x for x in (d.get("doc"), d.get("even_why") and f"(even: {d['even_why']})") if x)
            if tip:
                p.tooltip = tip
            out.append(p)
        return out

    def get_layers(self, parameters):
        return []

    def display_text(self, parameters):
        changed = [f"{k}={v}" for k, v, d in zip(self.names, parameters, self.decls) if str(v) != d["default"]]
        return f"{self.cellname}" + (" " + " ".join(changed) if changed else "")

    def values(self, parameters):
        out = {}
        for k, v in zip(self.names, parameters):
            if not isinstance(v, str):  # create_cell(..., {"pair_w": 4}) keeps the number
                raise PitailError(f"{k} = {spec.echo(v)}: not a string (parameters are strings with their unit, e.g. \"4u\")")
            out[k] = v
        return out

    def produce(self, layout, layers, parameters, cell):
        produced["calls"] += 1
        try:
            values = self.values(parameters)
            with tempfile.TemporaryDirectory(prefix="pitail_pcell_") as d:
                res = run_engine(self.cellname, d, values=values)
                draw(layout, cell, res["gds"], res["place"])
        except (PitailError, kitdev.KitDeviceError) as e:
            raise PitailError(f"{LIBRARY}.{self.cellname}: {e}") from None


class PitailLibrary(pya.Library):
    def __init__(self):
        self.description = "Pitail CML cells for IHP SG13G2"
        tech = technology()
        self.add_technology(tech)  # shown in the library browser for sg13g2 layouts
        self.layout().dbu = spec.load()["kit"]["dbu"]
        self.layout().technology_name = tech
        failed = []
        for cell in cell_names():
            try:
                self.layout().register_pcell(cell, PitailPCell(cell, declarations(cell)))
            except PitailError as e:  # one bad recipe does not take the others with it
                failed.append(f"{cell}: {e}")
        if len(failed) == len(cell_names()):
            raise PitailError("no Pitail PCell could be declared: " + "; ".join(failed))
        for f in failed:
            sys.stderr.write(f"Pitail: PCell not registered: {f}\n")
        self.register(LIBRARY)


def technology():
    return spec.load()["kit"]["technology"]


_lib = None


def library():
    """The registered library Pitail (it is bound to the sg13g2 technology), or None."""
    return pya.Library.library_by_name(LIBRARY, technology())


def register():
    """Register the library Pitail once per process; return it."""
    global _lib
    if library() is None:
        _lib = PitailLibrary()
    return library()
