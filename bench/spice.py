"""ngspice with the kit's models: one run folder per run, one thread per run.

- `cdl_to_spice(cdl_text)` turns a hand-written CDL (kit LVS form) into an ngspice subcircuit:
  M... sg13_lv_nmos -> X... sg13_lv_nmos, R... rppd -> X... rppd, ptap1 dropped (it is the
  substrate tie, a short in simulation), and `sub!` becomes an extra last port `sub`.
- `corner_lines(corner)` gives the .lib/.temp lines of a spec corner.
- `run(deck, run_dir)` writes the deck beside a copy of the kit's .spiceinit and runs `ngspice -b`.
"""
import os
import pathlib
import re
import shutil
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "spec"))
import pitail_spec as spec  # noqa: E402


def cdl_to_spice(cdl_text):
    out = []
    for raw in cdl_text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            out.append(raw)
            continue
        up = line.upper()
        if up.startswith(".SUBCKT"):
            toks = line.split()
            out.append(" ".join(toks + ["sub"]))
            continue
        if up.startswith(".ENDS"):
            out.append(".ENDS")
            continue
        toks = line.replace("sub!", "sub").split()
        name = toks[0]
        if name[0] in "Mm":
            # M d g s b model params -> X d g s b model params (drop m=1 kept as is)
            out.append("X" + " ".join(toks))
        elif name[0] in "Rr" and len(toks) > 4 and toks[4] == "rppd":
            out.append("X" + " ".join(toks))
        elif name[0] in "Rr" and len(toks) > 3 and toks[3] in ("ptap1", "ntap1"):
            out.append("* " + line + "   (substrate tie: a short in simulation)")
        else:
            raise ValueError(f"cdl_to_spice: line not understood: {line}")
    return "\n".join(out) + "\n"


def corner_lines(corner_name):
    c = spec.corner(corner_name)
    return [
        f".lib cornerMOSlv.lib {c['mos']}",
        f".lib cornerRES.lib {c['res']}",
        f".temp {c['temp']}",
        ".option num_threads=1",
    ]


def run(deck_text, run_dir, name="deck", timeout=1800):
    """Run one deck in its own folder; return (returncode, stdout+stderr)."""
    kit = spec.kit_root()
    run_dir = pathlib.Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", run_dir / ".spiceinit")
    deck = run_dir / f"{name}.sp"
    deck.write_text(deck_text)
    env = dict(os.environ)
    env["PDK_ROOT"] = str(kit.parent)
    env["PDK"] = kit.name
    env["OMP_NUM_THREADS"] = "1"
    p = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, env=env,
                       capture_output=True, text=True, timeout=timeout)
    log = p.stdout + p.stderr
    (run_dir / f"{name}.log").write_text(log)
    if p.returncode != 0 or re.search(r"^\s*(Error|ERROR)\b", log, re.M):
        raise RuntimeError(f"ngspice failed in {run_dir} (rc={p.returncode}); see {name}.log")
    return log


def read_wrdata(path):
    """Read a `wrdata` file written with wr_singlescale and wr_vecnames: dict name -> list."""
    lines = pathlib.Path(path).read_text().split("\n")
    names = lines[0].split()
    cols = {n: [] for n in names}
    for ln in lines[1:]:
        if not ln.strip():
            continue
        vals = ln.split()
        for n, v in zip(names, vals):
            cols[n].append(float(v))
    return cols
