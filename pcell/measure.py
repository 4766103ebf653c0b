"""Measure the kit's device PCells for the engine.

    klayout -zz -r pcell/measure.py -rd requests=REQ.json -rd out=ABSTRACTS.json

REQ.json is what `pitail devices` prints: a list of {"pcell": ..., "params": {...}}.
The result holds the kit's layer numbers by name, its rule values by rule name, and every shape
of each device: the engine places and routes from this, never from retyped numbers.
"""
import json
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import kitdev  # noqa: E402

kitdev.private_tempdir()  # no TMPDIR: a temp folder of its own (see build_cell.py)
try:
    reqs = json.loads(pathlib.Path(requests).read_text())  # noqa: F821  (set by -rd)
    result = kitdev.measure(reqs)
    pathlib.Path(out).write_text(json.dumps(result, indent=1, sort_keys=True) + "\n")  # noqa: F821
except kitdev.KitDeviceError as e:
    print(f"measure: {e}", file=sys.stderr)
    sys.exit(1)
