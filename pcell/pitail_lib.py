"""KLayout library `Pitail`: the PCell `cml_buf`, a thin wrapper around the Rust engine.

The PCell takes string parameters, asks the engine which kit devices it needs, measures those
kit PCells (kitdev.measure), runs the engine, then draws what the engine wrote: its shapes and
labels, and the SG13_dev devices (sg13_lv_nmos, rppd) where the engine placed them.
Nothing is drawn until every step has succeeded: a bad parameter gives a clear error and no
partial cell.

Use (KLAYOUT_PATH at the kit's klayout folder):
    klayout -zz -r pcell/build_cell.py -rd params=cells/cml_buf_x1/params.toml -rd out=DIR
or, in a script, `import pitail_lib; pitail_lib.register()` and
    layout.create_cell("cml_buf", "Pitail", {"pair_w": "4u", ...}).
"""
import json
import os
import pathlib
import subprocess
import sys
import tempfile

import pya

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
import kitdev  # noqa: E402

SPEC = ROOT / "spec" / "pitail.toml"
# PCell parameter names; "cellname" is the engine's "cell" (PCellDeclarationHelper owns `cell`)
PARAM_NAMES = ["cell", "pair_w", "pair_l", "pair_ng", "tail_w", "tail_l", "tail_ng", "load_w", "load_l"]
DEFAULTS = {"cell": "cml_buf_x1", "pair_w": "4u", "pair_l": "0.13u", "pair_ng": "2",
            "tail_w": "4u", "tail_l": "0.26u", "tail_ng": "2", "load_w": "1u", "load_l": "5.32u"}


class PitailError(RuntimeError):
    pass


def _pcell_name(k):
    return "cellname" if k == "cell" else k


def pcell_params(params):
    """Engine parameter dict -> the PCell's parameter dict."""
    return {_pcell_name(k): v for k, v in params.items()}


def engine_binary():
    exe = os.environ.get("PITAIL_ENGINE") or str(ROOT / "engine" / "target" / "release" / "pitail")
    if not pathlib.Path(exe).is_file():
        raise PitailError(f"the engine binary {exe} is missing: build it with `cargo build --release` in engine/")
    return exe


def _toml_value(v):
    return '"' + str(v).replace("\\", "\\\\").replace('"', '\\"') + '"'


def run_engine(params, workdir, fault=None):
    """Run `pitail devices`, measure, `pitail build`; return (cell.json dict, place dict, files)."""
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    missing = [k for k in PARAM_NAMES if k not in params]
    if missing:
        raise PitailError(f"cml_buf: missing parameter(s) {missing}")
    pfile = workdir / "params.toml"
    pfile.write_text("".join(f"{k} = {_toml_value(params[k])}\n" for k in PARAM_NAMES))
    exe = engine_binary()

    def call(*args):
        p = subprocess.run([exe, *args], capture_output=True, text=True)
        if p.returncode != 0:
            raise PitailError((p.stderr or p.stdout).strip() or f"engine failed ({p.returncode})")
        return p.stdout

    reqs = json.loads(call("devices", "--spec", str(SPEC), "--params", str(pfile)))
    (workdir / "requests.json").write_text(json.dumps(reqs, indent=1))
    try:
        abstracts = kitdev.measure(reqs)
    except kitdev.KitDeviceError as e:
        raise PitailError(str(e)) from None
    kfile = workdir / "kit_abstracts.json"
    kfile.write_text(json.dumps(abstracts, indent=1, sort_keys=True) + "\n")
    out = workdir / "engine"
    args = ["build", "--spec", str(SPEC), "--params", str(pfile), "--kit", str(kfile), "--out", str(out)]
    if fault:
        args += ["--fault", fault]
    call(*args)
    name = params["cell"]
    cell = json.loads((out / f"{name}.cell.json").read_text())
    place = json.loads((out / f"{name}.place.json").read_text())
    return cell, place, {"gds": out / f"{name}.gds", "lef": out / f"{name}.lef", "abstracts": kfile}


def draw(layout, target, engine_gds, place):
    """Copy the engine's shapes into `target` and instantiate the kit devices it placed.

    All kit devices are created first; if one fails, the ones made are deleted and nothing is
    drawn into `target`.
    """
    made = []
    try:
        for inst in place["instances"]:
            made.append((inst, kitdev.instantiate(layout, inst["pcell"], inst["params"])))
    except kitdev.KitDeviceError as e:
        for _, c in made:
            layout.delete_cell(c.cell_index())
        raise PitailError(str(e)) from None
    src = pya.Layout()
    src.read(str(engine_gds))
    scell = src.top_cell()
    for li in src.layer_indexes():
        info = src.get_info(li)
        tli = layout.layer(info.layer, info.datatype)
        it = scell.shapes(li).each()
        for s in it:
            target.shapes(tli).insert(s)
    for inst, c in made:
        t = pya.Trans(pya.Trans.M90 if inst["mirror"] else pya.Trans.R0, inst["x"], inst["y"])
        target.insert(pya.CellInstArray(c.cell_index(), t))


class CmlBuf(pya.PCellDeclarationHelper):
    """CML buffer: NMOS pair, tail source, rppd loads, tap. Parameters are strings ('4u')."""

    def __init__(self):
        super().__init__()
        for k in PARAM_NAMES:
            self.param(_pcell_name(k), self.TypeString, k, default=DEFAULTS[k])

    def display_text_impl(self):
        return f"cml_buf {self.cellname} pair {self.pair_w}/{self.pair_l} tail {self.tail_w}/{self.tail_l}"

    def produce_impl(self):
        params = {k: getattr(self, _pcell_name(k)) for k in PARAM_NAMES}
        with tempfile.TemporaryDirectory(prefix="pitail_") as d:
            cellj, place, files = run_engine(params, d)
            draw(self.layout, self.cell, files["gds"], place)


class PitailLibrary(pya.Library):
    def __init__(self):
        self.description = "Pitail CML cells for IHP SG13G2"
        self.layout().register_pcell("cml_buf", CmlBuf())
        self.register("Pitail")


_lib = None


def register():
    global _lib
    if pya.Library.library_by_name("Pitail") is None:
        _lib = PitailLibrary()
    return pya.Library.library_by_name("Pitail")
