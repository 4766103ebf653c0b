"""PCell library self-test, run inside KLayout (tests/test_pcell.py calls it):

    klayout -zz -r pcell/selftest.py -rd out=RESULT.json

1. the PCell `Pitail.cml_buf` with its defaults draws the cell: the engine's shapes and the kit
   devices (3 sg13_lv_nmos, 2 rppd, taps);
2. a bad parameter (pair_ng = 3, pair_w = "abc") gives an error naming it and an empty cell;
3. the kit's rppd with b = -1 fails half-way inside the kit code (ZeroDivisionError): `kitdev.instantiate` raises and
   leaves no cell behind;
4. measuring the devices of cells/cml_buf_x1 again gives exactly tests/fixtures/kit_abstracts.json.
Writes a JSON of findings; the unittest judges them.
"""
import json
import pathlib
import sys
import tomllib

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import kitdev  # noqa: E402
import pitail_lib  # noqa: E402

pya = pitail_lib.pya
res = {}
pitail_lib.register()

# 1. defaults
ly = kitdev.new_layout()
c = ly.create_cell("cml_buf", "Pitail", pitail_lib.pcell_params(pitail_lib.DEFAULTS))
res["default_cell"] = c is not None
if c is not None:
    names = sorted(ly.cell(i.cell_index).name.split("$")[0] for i in c.each_inst())
    res["default_devices"] = names
    res["default_shapes"] = sum(c.shapes(li).size() for li in ly.layer_indexes())

# 2. bad parameters through the library (errors go to KLayout's log; the cell must stay empty)
for key, val in (("pair_ng", "3"), ("pair_w", "abc")):
    p = dict(pitail_lib.DEFAULTS)
    p[key] = val
    ly2 = kitdev.new_layout()
    with kitdev._StderrCapture() as cap:
        bad = ly2.create_cell("cml_buf", "Pitail", pitail_lib.pcell_params(p))
    empty = bad is None or (bad.child_instances() == 0 and all(bad.shapes(li).is_empty() for li in ly2.layer_indexes()))
    try:
        pitail_lib.run_engine(p, pathlib.Path(out).parent / f"bad_{key}")  # noqa: F821
        direct = "no error"
    except pitail_lib.PitailError as e:
        direct = str(e)
    res[f"bad_{key}"] = {"empty": bool(empty), "log": cap.text[-400:], "error": direct}

# 3. the kit's own partial cell
ly3 = kitdev.new_layout()
n_before = len(list(ly3.each_cell()))
try:
    kitdev.instantiate(ly3, "rppd", {"w": "1u", "l": "5u", "b": -1})
    res["rppd_partial"] = {"raised": False}
except kitdev.KitDeviceError as e:
    res["rppd_partial"] = {"raised": True, "message": str(e)[:300], "cells_left": len(list(ly3.each_cell())) - n_before}
try:
    kitdev.instantiate(ly3, "rppd", {"w": "0.1u", "l": "5u"})
    res["rppd_narrow"] = {"raised": False}
except kitdev.KitDeviceError as e:
    res["rppd_narrow"] = {"raised": True, "message": str(e)[:300], "cells_left": len(list(ly3.each_cell())) - n_before}

# 4. measurement equals the committed fixture
params = tomllib.loads((pitail_lib.ROOT / "cells" / "cml_buf_x1" / "params.toml").read_text())
import subprocess  # noqa: E402
pf = pathlib.Path(out).parent / "selftest_params.toml"  # noqa: F821
pf.write_text("".join(f'{k} = "{v}"\n' for k, v in params.items()))
reqs = json.loads(subprocess.run([pitail_lib.engine_binary(), "devices", "--spec", str(pitail_lib.SPEC), "--params", str(pf)],
                                 capture_output=True, text=True, check=True).stdout)
fresh = kitdev.measure(reqs)
fixture = json.loads((pitail_lib.ROOT / "tests" / "fixtures" / "kit_abstracts.json").read_text())
res["fixture_equal"] = fresh == fixture
pathlib.Path(out).write_text(json.dumps(res, indent=1))  # noqa: F821
