"""PCell library self-test, run inside KLayout (tests/test_pcell.py calls it):

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout:pcell klayout -zz -r pcell/selftest.py -rd out=RESULT.json

0. the library Pitail was registered at KLayout's start (pcell/pymacros/pitail.lym), for the
   technology sg13g2, with the PCells diff_pair, load_pair, tail, tap_strip and one per recipe;
1. every PCell with its defaults draws: the engine's shapes and the kit devices;
2. bad parameters (cml_buf_x1: pair_ng = "3", pair_w = "abc", load_w = "1000u", pair_w = 4 not
   a string; diff_pair: w = "4.0004u") give an error naming the parameter and an empty cell;
3. the kit's rppd with b = -1 fails half-way inside the kit code (ZeroDivisionError), w = 0.1u is
   clamped with a printed message: `kitdev.instantiate` raises and leaves no cell behind;
4. measuring the devices the engine asks for cml_buf_x1 gives exactly tests/fixtures/kit_abstracts.json,
   and measuring those of tests/fixtures/kit_abstracts_more.json gives exactly that file
   (measure and measure_cached alike);
5. a redraw with one parameter changed (pair_w) measures one new kit device, not three.
Writes a JSON of findings; the unittest judges them.
"""
import json
import pathlib
import sys
import traceback

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import kitdev  # noqa: E402
import pitail_lib  # noqa: E402

pya = pitail_lib.pya
res = {}
OUT = pathlib.Path(out)  # noqa: F821  (-rd out)


def cell_summary(ly, c):
    if c is None:
        return None
    return {"devices": sorted(ly.cell(i.cell_index).name.split("$")[0] for i in c.each_inst()),
            "shapes": sum(c.shapes(li).size() for li in ly.layer_indexes())}


def empty(ly, c):
    return c is None or (c.child_instances() == 0 and all(c.shapes(li).is_empty() for li in ly.layer_indexes()))


try:
    # 0. registered at start-up by the autorun macro (before this script ran)
    lib = pitail_lib.library()
    res["registered_at_start"] = lib is not None
    lib = pitail_lib.register()
    res["library"] = {"technologies": list(lib.technologies()), "pcells": sorted(lib.layout().pcell_names())}
    res["cells"] = pitail_lib.cell_names()

    # 1. defaults
    res["default"] = {}
    for name in pitail_lib.cell_names():
        ly = kitdev.new_layout()
        c = ly.create_cell(name, "Pitail", {})
        res["default"][name] = cell_summary(ly, c)

    # 2. bad parameters through the library (errors go to KLayout's log; the cell must stay empty)
    bad = [("cml_buf_x1", "pair_ng", "3"), ("cml_buf_x1", "pair_w", "abc"), ("cml_buf_x1", "load_w", "1000u"),
           ("cml_buf_x1", "pair_w", 4), ("diff_pair", "w", "4.0004u")]
    res["bad"] = []
    for name, key, val in bad:
        p = pitail_lib.defaults(name)
        p[key] = val
        ly2 = kitdev.new_layout()
        with kitdev._StderrCapture() as cap:
            c = ly2.create_cell(name, "Pitail", p)
        res["bad"].append({"cell": name, "key": key, "value": repr(val), "empty": bool(empty(ly2, c)),
                           "log": cap.text[-600:]})

    # 3. the kit's own partial cells
    ly3 = kitdev.new_layout()
    n_before = len(list(ly3.each_cell()))
    for tag, params in (("rppd_partial", {"w": "1u", "l": "5u", "b": -1}), ("rppd_narrow", {"w": "0.1u", "l": "5u"})):
        try:
            kitdev.instantiate(ly3, "rppd", params)
            res[tag] = {"raised": False}
        except kitdev.KitDeviceError as e:
            res[tag] = {"raised": True, "message": str(e)[:300], "cells_left": len(list(ly3.each_cell())) - n_before}

    # 4. measurement equals the committed fixture
    reqs = json.loads(pitail_lib.call_engine("devices", "--spec", pitail_lib.SPEC,
                                             *pitail_lib.source_args("cml_buf_x1")))
    res["fixture_requests"] = reqs
    fixture = json.loads((pitail_lib.ROOT / "tests" / "fixtures" / "kit_abstracts.json").read_text())
    fresh = kitdev.measure(reqs)
    res["fixture_equal"] = fresh == fixture
    res["cached_equal"] = kitdev.measure_cached(reqs) == fresh
    # the engine's tests also read kit_abstracts_more.json (multi-finger devices, other loads)
    more = json.loads((pitail_lib.ROOT / "tests" / "fixtures" / "kit_abstracts_more.json").read_text())
    res["more_equal"] = kitdev.measure([{"pcell": d["pcell"], "params": d["params"]} for d in more["devices"]]) == more

    # 5. a redraw after one change measures only the new device
    ly5 = kitdev.new_layout()
    top = ly5.create_cell("top")
    p = pitail_lib.defaults("cml_buf_x1")
    inst = top.insert(pya.CellInstArray(ly5.create_cell("cml_buf_x1", "Pitail", p).cell_index(), pya.Trans()))
    before = dict(kitdev.stats)
    p["pair_w"] = "3u"
    calls = pitail_lib.produced["calls"]
    inst.change_pcell_parameters(p)
    res["redraw"] = {"measured": kitdev.stats["measured"] - before["measured"],
                     "cached": kitdev.stats["cached"] - before["cached"],
                     "produced": pitail_lib.produced["calls"] - calls,
                     "cell": cell_summary(ly5, ly5.cell(inst.cell_index))}
except Exception:
    res["crash"] = traceback.format_exc()
OUT.write_text(json.dumps(res, indent=1))
