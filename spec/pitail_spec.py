"""Read spec/pitail.toml, the one source of Pitail's template numbers, corners and limits.

Also the kit: where it lies, and its design-rule values by their manual names (M1_b, Cnt_f, ...)
from the kit's tech JSON. Without the kit, `require_kit()` says `nokit` and exits non-zero:
nothing that needs the kit passes silently without it.
"""
import json
import os
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC_FILE = ROOT / "spec" / "pitail.toml"


# ---------------------------------------------------------------- values written out

ECHO_CHARS = 24  # how much of a value a message echoes (the engine's params::ECHO_CHARS)

_TOML_ESC = {"\b": "\\b", "\t": "\\t", "\n": "\\n", "\f": "\\f", "\r": "\\r", '"': '\\"', "\\": "\\\\"}


def toml_string(v):
    """A TOML basic string holding v exactly: quote and backslash escaped, every control
    character (U+0000..U+001F, U+007F) escaped, so a value with a line break stays one value."""
    out = []
    for c in str(v):
        if c in _TOML_ESC:
            out.append(_TOML_ESC[c])
        elif ord(c) < 0x20 or ord(c) == 0x7F:
            out.append(f"\\u{ord(c):04X}")
        else:
            out.append(c)
    return '"' + "".join(out) + '"'


def toml_key(k):
    """A TOML key: bare when it is letters, digits, _ and - only, else a quoted string."""
    k = str(k)
    return k if k and all(c.isascii() and (c.isalnum() or c in "_-") for c in k) else toml_string(k)


def echo(v):
    """A value as a message quotes it: a string escaped (control characters shown as \\n, \\x1b),
    anything else as its repr; longer than ECHO_CHARS characters, cut there, then `...` and its
    length."""
    text = v if isinstance(v, str) else repr(v)
    if len(text) <= ECHO_CHARS:
        return json.dumps(text) if isinstance(v, str) else text
    head = text[:ECHO_CHARS]
    return (json.dumps(head) if isinstance(v, str) else head) + f"... ({len(text)} characters)"


def load():
    with open(SPEC_FILE, "rb") as f:
        return tomllib.load(f)


def cell_dir(name):
    return ROOT / "cells" / name


def cell_datasheet(name):
    with open(cell_dir(name) / "datasheet.toml", "rb") as f:
        return tomllib.load(f)


def load_index_ff(cell, s=None):
    """A cell's Liberty load index (fF): spec bench.load_index_ff, for drive 1, times the drive
    its datasheet states, so a drive-d cell's table reaches its own input capacitance (fan-out
    one of its own kind) as x1's does."""
    s = s or load()
    drive = int(cell_datasheet(cell)["drive"])
    return [float(x) * drive for x in s["bench"]["load_index_ff"]]


class NoKit(RuntimeError):
    pass


def kit_root():
    """$PDK_ROOT/ihp-sg13g2, or NoKit."""
    pdk_root = os.environ.get("PDK_ROOT", "")
    kit = pathlib.Path(pdk_root) / load()["kit"]["name"] if pdk_root else None
    if kit is None or not (kit / "libs.tech" / "klayout").is_dir():
        raise NoKit(f"nokit: the kit {load()['kit']['name']} is not under PDK_ROOT={pdk_root!r}")
    return kit


def require_kit():
    """Return the kit root, or print `nokit` and exit 1 (never a silent pass)."""
    try:
        return kit_root()
    except NoKit as e:
        print(str(e), file=sys.stderr)
        print("nokit", file=sys.stdout)
        sys.exit(1)


def tech_json_path():
    return kit_root() / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"


def rules():
    """The kit's rule values by manual name, e.g. rules()['M1_b'] == 0.18."""
    with open(tech_json_path()) as f:
        return json.load(f)["techParams"]


def corner(name):
    return load()["corners"][name]


def python_exe():
    return os.environ.get("PYTHON_EXE", sys.executable)


# ---------------------------------------------------------------- cells, primitives, KLayout runs

PRIMITIVES = ("diff_pair", "load_pair", "tail", "tap_strip")


def recipes():
    """{recipe name: path of cells/<dir>/recipe.toml} for every recipe cell."""
    out = {}
    for p in sorted((ROOT / "cells").glob("*/recipe.toml")):
        with open(p, "rb") as f:
            out[tomllib.load(f).get("name", p.parent.name)] = p
    return out


def recipe_path(name):
    """cells/<name>/recipe.toml (the folder's name is the recipe's name)."""
    return cell_dir(name) / "recipe.toml"


def engine_binary():
    """The engine binary: $PITAIL_ENGINE, or engine/target/release/pitail."""
    return pathlib.Path(os.environ.get("PITAIL_ENGINE") or ROOT / "engine" / "target" / "release" / "pitail")


def fresh_tmpdir(prefix="klayout_", base=None):
    """A new, empty folder (under base, default build/tmp/) for one process's TMPDIR: the kit's
    library loader writes fixed-name files into the temp folder, so KLayout processes must not
    share one."""
    import tempfile
    base = pathlib.Path(base) if base else ROOT / "build" / "tmp"
    base.mkdir(parents=True, exist_ok=True)
    return pathlib.Path(tempfile.mkdtemp(prefix=prefix, dir=base))


def klayout_env(extra_path=None, env=None, tmpdir=None, base=None):
    """Environment for one `klayout` process: KLAYOUT_PATH at the kit's klayout folder (plus
    extra_path, e.g. pcell/), and its own fresh TMPDIR (tmpdir, or a new folder under base)."""
    env = dict(os.environ if env is None else env)
    paths = [str(kit_root() / "libs.tech" / "klayout")]
    if extra_path:
        paths.append(str(extra_path))
    env["KLAYOUT_PATH"] = os.pathsep.join(paths)
    env["TMPDIR"] = str(tmpdir or fresh_tmpdir(base=base))
    return env
