"""Build a chain of abutted cells (the engine routes stage to stage) into a GDS.

    klayout -zz -r pcell/build_chain.py -rd cell=cml_buf_x1 -rd cellgds=build/cells/cml_buf_x1/cml_buf_x1.gds
        -rd stages=2 -rd out=DIR [-rd name=NAME] [-rd params=OVERRIDES.toml]

The cell is the recipe cells/<cell>/recipe.toml, built before (build_cell.py): its GDS and the
kit_abstracts.json beside it. Stage k's outp/outn drive stage k+1's inp/inn. The work happens in
a temporary folder; on success OUT gets <name>.gds (default name <cell>_chain<stages>) with the
built cell as a sub-cell; on failure, or any other -rd name (`unknown key ...`), nothing is
written and the exit code is 1.
"""
_AT_START = list(globals())  # the -rd names (and KLayout's own), for pitail_lib.check_rd
import json
import pathlib
import shutil
import subprocess
import sys
import tempfile
import traceback

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import pitail_lib  # noqa: E402

pya = pitail_lib.pya


def _arg(name):
    v = globals().get(name)  # -rd name=value
    return v if v not in (None, "") else None


KEYS = ("cell", "cellgds", "stages", "out", "name", "params")


def main():
    pitail_lib.check_rd("build_chain.py", KEYS, _AT_START)
    pitail_lib.kitdev.private_tempdir()  # no TMPDIR: a temp folder of its own (see build_cell.py)
    cell, cellgds, out, stages = _arg("cell"), _arg("cellgds"), _arg("out"), _arg("stages")
    if None in (cell, cellgds, out, stages):
        raise pitail_lib.PitailError("usage: klayout -zz -r pcell/build_chain.py -rd cell=NAME -rd cellgds=G "
                                     "-rd stages=N -rd out=DIR [-rd name=NAME] [-rd params=F]")
    recipe = pitail_lib.spec.recipe_path(cell)
    if not recipe.is_file():
        raise pitail_lib.PitailError(f"no recipe {recipe}")
    cellgds, out = pathlib.Path(cellgds).resolve(), pathlib.Path(out).resolve()
    stages = str(int(stages))
    name = _arg("name") or f"{cell}_chain{stages}"
    params = _arg("params")
    kitj = cellgds.parent / "kit_abstracts.json"
    if not kitj.is_file():
        raise pitail_lib.PitailError(f"no {kitj}: build the cell with pcell/build_cell.py first")
    work = pathlib.Path(tempfile.mkdtemp(prefix="pitail_chain_"))
    try:
        args = ["chain", "--spec", pitail_lib.SPEC, "--recipe", recipe, "--kit", kitj,
                "--stages", stages, "--out", work, "--name", name]
        if params:
            args += ["--params", pathlib.Path(params).resolve()]
        pitail_lib.call_engine(*args)
        place = json.loads((work / f"{name}.place.json").read_text())
        ly = pitail_lib.kitdev.new_layout()
        ly.read(str(cellgds))
        sub = ly.cell(cell)
        if sub is None:
            raise pitail_lib.PitailError(f"{cellgds} has no cell {cell}")
        top = ly.create_cell(name)
        pitail_lib.copy_shapes(work / f"{name}.gds", ly, top)
        for inst in place["instances"]:
            t = pya.Trans(pya.Trans.M90 if inst.get("mirror") else pya.Trans.R0, inst["x"], inst["y"])
            top.insert(pya.CellInstArray(sub.cell_index(), t))
        gds = work / f"{name}.out.gds"
        pitail_lib.save_gds(ly, gds)
        out.mkdir(parents=True, exist_ok=True)
        part = out / f".{name}.gds.part"
        shutil.copyfile(gds, part)
        part.replace(out / f"{name}.gds")
        print(f"built {out / (name + '.gds')}")
    finally:
        shutil.rmtree(work, ignore_errors=True)


try:
    main()
except (pitail_lib.PitailError, OSError, ValueError, subprocess.SubprocessError) as e:
    print(f"build_chain: {e}", file=sys.stderr)
    sys.exit(1)
except Exception as e:
    traceback.print_exc()
    print(f"build_chain: internal error {type(e).__name__}: {e}", file=sys.stderr)
    sys.exit(1)
