"""Build one Pitail cell (a recipe cell or a primitive) into GDS and LEF with the PCell library.

    klayout -zz -r pcell/build_cell.py -rd cell=cml_buf_x1 -rd out=build/cells/cml_buf_x1
        [-rd params=OVERRIDES.toml]

cell: a recipe's name (cells/<cell>/recipe.toml) or a primitive (diff_pair, load_pair, tail,
tap_strip). params: a TOML of string overrides, handed to the engine as it is (missing keys take
the defaults). The work happens in a temporary folder; on success OUT gets <name>.gds (top cell
<name>: the engine's shapes plus the kit devices as sub-cells; no timestamps, so the same
parameters give the same bytes), <name>.lef, <name>.cell.json and kit_abstracts.json. On any
refusal or failure nothing at all is written and the exit code is 1, with the engine's or the
kit's message; so is it for any other -rd name (`unknown key ...`, with the ones taken), before
anything is read. Run it with KLAYOUT_PATH at the kit's klayout folder. With no TMPDIR (or the
system's /tmp) it takes a temp folder of its own under /tmp, removed at exit (kitdev.private_tempdir):
the kit's library loader writes fixed-name files into the temp folder, and builds started together
must not share them.
"""
_AT_START = list(globals())  # the -rd names (and KLayout's own), for pitail_lib.check_rd
import pathlib
import shutil
import sys
import tempfile
import traceback

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import pitail_lib  # noqa: E402


def _arg(name):
    v = globals().get(name)  # -rd name=value
    return v if v not in (None, "") else None


KEYS = ("cell", "out", "params")


def main():
    pitail_lib.check_rd("build_cell.py", KEYS, _AT_START)
    pitail_lib.kitdev.private_tempdir()  # first: everything below writes temporary files
    cell, out = _arg("cell"), _arg("out")
    if cell is None or out is None:
        raise pitail_lib.PitailError("usage: klayout -zz -r pcell/build_cell.py -rd cell=NAME -rd out=DIR "
                                     "[-rd params=F.toml]")
    params = _arg("params")
    if params is not None and not pathlib.Path(params).is_file():
        raise pitail_lib.PitailError(f"no params file {params!r}")
    out = pathlib.Path(out).resolve()
    pitail_lib.kitdev.kit_library()  # no kit, or a kit that failed to load: say so before anything
    work = pathlib.Path(tempfile.mkdtemp(prefix="pitail_build_"))
    try:
        res = pitail_lib.run_engine(cell, work, params_file=params, cached=False)
        ly, _top = pitail_lib.build_layout(res)
        name = res["name"]
        gds = work / f"{name}.gds"
        pitail_lib.save_gds(ly, gds, prefix=name)
        files = [(gds, f"{name}.gds"), (res["lef"], f"{name}.lef"), (res["cell_json"], f"{name}.cell.json"),
                 (res["abstracts"], "kit_abstracts.json")]
        for src, _ in files:
            if not pathlib.Path(src).is_file():
                raise pitail_lib.PitailError(f"the build wrote no {src.name}")
        out.mkdir(parents=True, exist_ok=True)
        for src, dst in files:
            part = out / f".{dst}.part"
            shutil.copyfile(src, part)
            part.replace(out / dst)
        print(f"built {out / (name + '.gds')}")
    finally:
        shutil.rmtree(work, ignore_errors=True)


try:
    main()
except (pitail_lib.PitailError, pitail_lib.kitdev.KitDeviceError, OSError) as e:
    print(f"build_cell: {e}", file=sys.stderr)
    sys.exit(1)
except Exception as e:  # a crash is a failure too, with its trace
    traceback.print_exc()
    print(f"build_cell: internal error {type(e).__name__}: {e}", file=sys.stderr)
    sys.exit(1)
