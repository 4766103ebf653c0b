"""Build a chain of abutted cells (the engine routes stage to stage) into a GDS.

    klayout -zz -r pcell/build_chain.py -rd params=cells/<cell>/params.toml -rd cellgds=build/cells/<cell>/<cell>.gds
        -rd stages=2 -rd out=DIR [-rd name=NAME] [-rd swap=K]

`swap=K` plants a fault: stage K's inp/inn are driven crossed, so the chain output inverts.
Writes DIR/<name>.gds with the built cell as a sub-cell.
"""
import json
import pathlib
import subprocess
import sys
import tomllib

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import pitail_lib  # noqa: E402

pya = pitail_lib.pya
try:
    _params = tomllib.loads(pathlib.Path(params).read_text())  # noqa: F821
    _cellgds = pathlib.Path(cellgds)  # noqa: F821
    _out = pathlib.Path(out)  # noqa: F821
    _stages = str(int(stages))  # noqa: F821
    _name = globals().get("name") or f"{_params['cell']}_chain{_stages}"
    _swap = globals().get("swap")
    work = _out / f"work_{_name}"
    work.mkdir(parents=True, exist_ok=True)
    kitj = _cellgds.parent / "kit_abstracts.json"
    exe = pitail_lib.engine_binary()
    args = [exe, "chain", "--spec", str(pitail_lib.SPEC), "--params", str(params), "--kit", str(kitj),  # noqa: F821
            "--stages", _stages, "--out", str(work), "--name", _name]
    if _swap:
        args += ["--swap-stage", str(int(_swap))]
    p = subprocess.run(args, capture_output=True, text=True)
    if p.returncode != 0:
        raise pitail_lib.PitailError(p.stderr.strip())
    place = json.loads((work / f"{_name}.place.json").read_text())
    ly = pitail_lib.kitdev.new_layout()
    ly.read(str(_cellgds))
    sub = ly.cell(_params["cell"])
    if sub is None:
        raise pitail_lib.PitailError(f"{_cellgds} has no cell {_params['cell']}")
    top = ly.create_cell(_name)
    src = pya.Layout()
    src.read(str(work / f"{_name}.gds"))
    for li in src.layer_indexes():
        info = src.get_info(li)
        tli = ly.layer(info.layer, info.datatype)
        for s in src.top_cell().shapes(li).each():
            top.shapes(tli).insert(s)
    for inst in place["instances"]:
        top.insert(pya.CellInstArray(sub.cell_index(), pya.Trans(pya.Trans.R0, inst["x"], inst["y"])))
    _out.mkdir(parents=True, exist_ok=True)
    opt = pya.SaveLayoutOptions()
    opt.write_context_info = False
    ly.write(str(_out / f"{_name}.gds"), opt)
    print(f"built {_out / (_name + '.gds')}")
except (pitail_lib.PitailError, KeyError, OSError, NameError) as e:
    print(f"build_chain: {e}", file=sys.stderr)
    sys.exit(1)
