"""PEX gate: klayout-pex (kpex) 2.5D extraction of one cell.

    $PYTHON_EXE signoff/pex.py --gds G --top T --out DIR [--mode RC|CC] [--cdl C]

kpex comes from build/venv-kpex (made by .ci/install_kpex.sh; --kpex or $KPEX overrides).
Runs `kpex extract --pdk ihp_sg13g2 --2.5D --mode M --threads 1`, prints the extracted
netlist path and fails if there is none, if it holds no `.SUBCKT T`, or if it holds no
parasitic capacitor (RC mode: also no resistor). kpex's own LVS says "don't match" by design;
LVS sign-off is the lvs gate. A schematic (--cdl) is passed to kpex only for net names.
"""
import argparse
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import gatelib as g  # noqa: E402

GATE = "pex"


def kpex_exe(given=None):
    exe = pathlib.Path(given or os.environ.get("KPEX") or g.ROOT / "build" / "venv-kpex" / "bin" / "kpex")
    if not exe.exists():
        raise g.GateFail(f"no kpex at {exe}: run .ci/install_kpex.sh")
    return exe


def netlist_stats(path, top):
    text = path.read_text(errors="replace")
    lines = [ln for ln in text.splitlines() if ln and not ln.startswith(("*", "+"))]
    has_top = any(re.match(rf"\.subckt\s+{re.escape(top)}\b", ln, re.I) for ln in lines)
    n_c = sum(1 for ln in lines if ln[0] in "Cc")
    n_r = sum(1 for ln in lines if ln[0] in "Rr")
    n_x = sum(1 for ln in lines if ln[0] in "XxMm")
    return has_top, n_c, n_r, n_x


def gate(gds, top, out, mode="RC", cdl=None, kpex=None):
    gds = pathlib.Path(gds).resolve()
    g.read_layout(gds, top)
    mode = mode.upper()
    if mode not in ("RC", "CC"):
        raise g.GateFail(f"--mode {mode}: RC or CC")
    exe = kpex_exe(kpex)
    out = g.run_dir(out)
    env = dict(os.environ)
    env["PDK_ROOT"] = str(g.kit().parent)
    env["PDK"] = g.kit().name
    cmd = [exe, "extract", "--pdk", "ihp_sg13g2", "--gds", gds, "--cell", top, "--2.5D",
           "--mode", mode, "--threads", "1", "--out-dir", out]
    if cdl:
        cmd += ["--schematic", pathlib.Path(cdl).resolve()]
    rc, secs = g.run(cmd, out / "kpex.out", env=env)
    found = sorted(out.glob(f"*/{top}_k25d_pex_netlist.spice"))
    if rc != 0 or len(found) != 1:
        raise g.GateFail(f"kpex exit {rc}, {len(found)} extracted netlist(s) for {top} (see {out / 'kpex.out'})")
    net = found[0]
    has_top, n_c, n_r, n_x = netlist_stats(net, top)
    print(net)
    if not has_top:
        raise g.GateFail(f"{net} holds no .SUBCKT {top}")
    if n_x == 0 or n_c == 0 or (mode == "RC" and n_r == 0):
        raise g.GateFail(f"{net}: {n_x} devices, {n_c} C, {n_r} R: nothing extracted")
    return f"{mode} netlist {net} ({n_x} devices, {n_c} C, {n_r} R), kpex {secs:.1f} s"


def main(argv=None):
    ap = g.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--gds", required=True)
    ap.add_argument("--top", required=True)
    ap.add_argument("--out", required=True, help="run folder (made fresh)")
    ap.add_argument("--mode", default="RC", help="RC (default) or CC")
    ap.add_argument("--cdl", help="schematic for kpex's net naming (optional)")
    ap.add_argument("--kpex", help="kpex executable (default build/venv-kpex/bin/kpex)")

    def body():
        a = ap.parse_args(argv)
        return gate(a.gds, a.top, a.out, a.mode, a.cdl, a.kpex)
    g.gate_main(GATE, body)


if __name__ == "__main__":
    main()
