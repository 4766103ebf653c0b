"""What the block's openroad -python checks (nobuf.py, crossing.py, placed.py) share: their common
arguments, reading the database, and the closing line (signoff/gatelib.py's gate_main: whatever a
check raises, a missing or unreadable database among it, is `FAIL <gate>: ...`, exit 1)."""
import argparse
import pathlib
import sys

from openroad import Design, Tech

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
import gatelib  # noqa: E402


def parser(doc):
    ap = gatelib.ArgumentParser(description=doc, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--odb", required=True)
    ap.add_argument("--masters", nargs="+", default=["cml_buf_x1"])
    ap.add_argument("--min-insts", type=int, default=1, help="fail when fewer CML instances are found")
    return ap


def read_block(path):
    """(the block of the ODB file, the objects that must outlive it). GateFail naming the file
    when it is missing, empty, not a database or holds no block."""
    gatelib.check_input(path, "database")
    tech = Tech()  # keep a reference: a temporary Tech crashes readDb
    design = Design(tech)
    try:
        design.readDb(str(path))
    except RuntimeError as e:
        raise gatelib.GateFail(f"cannot read database {path}: {' '.join(str(e).split())}") from None
    block = design.getBlock()
    if block is None:
        raise gatelib.GateFail(f"database {path} holds no block")
    return block, (tech, design)


def main(gate, body):
    """Run body() -> pass message through gatelib.gate_main (no kit needed: the database is all)."""
    gatelib.gate_main(gate, body, needs_kit=False)
