"""Build one Pitail cell into a GDS (and its LEF) with the PCell library.

    klayout -zz -r pcell/build_cell.py -rd params=cells/<cell>/params.toml -rd out=build/cells/<cell>
        [-rd fault=cut-tail|bias-off-track]

Writes OUT/<cell>.gds (top cell <cell>: the engine's shapes plus the kit devices as sub-cells),
OUT/<cell>.lef (the engine's), OUT/kit_abstracts.json (what was measured). Exit 1 with the
engine's or the kit's message on any failure; nothing is written then.
"""
import pathlib
import shutil
import sys
import tomllib

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import pitail_lib  # noqa: E402

try:
    _params = tomllib.loads(pathlib.Path(params).read_text())  # noqa: F821  (-rd params)
    _out = pathlib.Path(out)  # noqa: F821  (-rd out)
    _fault = globals().get("fault") or None
    _name = _params["cell"]
    _work = _out / "work"
    if _work.exists():
        shutil.rmtree(_work)
    cellj, place, files = pitail_lib.run_engine(_params, _work, fault=_fault)
    ly = pitail_lib.kitdev.new_layout()
    top = ly.create_cell(_name)
    pitail_lib.draw(ly, top, files["gds"], place)
    _out.mkdir(parents=True, exist_ok=True)
    opt = pitail_lib.pya.SaveLayoutOptions()
    opt.write_context_info = False  # plain GDS: the kit devices as static cells
    ly.write(str(_out / f"{_name}.gds"), opt)
    shutil.copy(files["lef"], _out / f"{_name}.lef")
    shutil.copy(files["abstracts"], _out / "kit_abstracts.json")
    shutil.copy(files["gds"].with_suffix(".cell.json"), _out / f"{_name}.cell.json")
    print(f"built {_out / (_name + '.gds')}")
except (pitail_lib.PitailError, KeyError, OSError) as e:
    print(f"build_cell: {e}", file=sys.stderr)
    sys.exit(1)
