"""Block gate: OpenROAD-flow-scripts builds a block that holds our CML cells, then signs it off.

    $PYTHON_EXE signoff/block/run_block.py [--work build/block/main] [--lef L.. --gds G.. --lib LIB.. --cdl C..]
        [--place "{inst x y orient} .."]
        [--gates flow,place,route,power,sta_power,nobuf,crossing,drc,lvs]
        [--synth-netlist build/block/main/.../1_2_yosys.v]

The design is tests/cases/block (config.mk and its Tcl, Verilog, SDC); its CML masters are the one
list CML_MASTERS in tests/cases/block/masters.mk. Every cell of --cells (default: every folder
under cells/ with a recipe) that the example does not use gets a stage of its own at the start of
the example's chain (extra_stages: the block's Verilog written into WORK/design, the stages placed
on free row lines above the example's, each alone), so the gate uses every cell. --lef/--gds/--lib/
--cdl/--spice take one file per master, the example's then those (default: build/cells/<c>/<c>.lef
/.gds, views/<c>_typ.lib, cells/<c>/<c>.cdl, and the extracted netlist build/pex/<c>/<c>.spice,
which the timing gate simulates).
The flow's run folder is --work (WORK_HOME: results/, logs/, reports/, objects/ all under it; made
fresh). The gates, in order, each ending in `PASS <gate>: ...` or `FAIL <gate>: ...`; the first
FAIL stops the run:

  flow      no cell name defined in two of the GDS files (kit stdcells and ours: the flow's
            merge would make one of them); the ORFS flow (synthesis .. final report, merged GDS)
            ran to its end
  place     the placement script (macro_place.tcl) placed every CML block; in the final database
            each is LEF CLASS BLOCK, LOCKED, on the site grid and a VSS row line, R0 or MY, and no
            kit cell stands beside the blocks the script keeps alone (placed.py). A flow stopped
            by the script (a block off the site grid, on a VDD row line, ...) fails here.
  route     detailed route ended with 0 violations; no DRT-0419 (pin off the tracks) in any log; the
            abut hooks left vbias to abutment in every run of abutting blocks and joined it again
  power     the power check at the floorplan, before any kit cell or filler is placed
            (pdn_post.tcl: the followpins joined across the blocks' rails, then check_power_grid
            on VDD and VSS), and the flow's final one: PSM-0040 "All shapes on net VDD/VSS are
            connected" in both, no PSM-0039 (unconnected instance) / PSM-0069
  sta_power OpenSTA report_power on the final netlist (kit Liberty + our Liberty files): each CML
            instance's power equals its master's Liberty static power (sta_power.py)
  timing    the CML chain timed by OpenSTA's default delay calculator with the flow's SPEF and
            SDC: every route into a CML input within the spec's Elmore bound
            (block_timing_elmore_ps: where the views' agreement is shown), every stage's delay and
            transitions within the spec's limit of ngspice on the same routed path (the cells'
            extracted netlists joined by the SPEF's nets), no non-finite figure on the chain, and
            no -INF / NaN in the flow's logs (timing.py)
  nobuf     the CML nets and vbias join only CML pins and ports, all dont-touch (nobuf.py)
  crossing  no foreign net over a CML cell on Metal1..Metal3 (crossing.py)
  drc       kit DRC on the merged GDS (signoff/drc.py: run_drc.py --no_density, 0 errors)
  lvs       kit LVS on the merged GDS against openroad's write_cdl -include_fillers
            -masters {kit stdcell CDL, our hand CDLs}, with all of them (signoff/lvs.py)

--place replaces the placement script's list (PITAIL_PLACE). --synth-netlist reuses a synthesized
netlist (ORFS SYNTH_NETLIST_FILES) so that a run starts at the floorplan. Any other option is
refused (`unrecognized arguments`, exit 2) before anything is written. The gate's must-fail cases
(tests/test_block.py) are deliberate bugs applied as patches to a copy of this repository and run
there (tests/faults/), or views handed in through --lef/--gds/--lib.
The last line is `PASS block: ...` or `FAIL block: <gate> ...`; a summary is written to
WORK/summary.json. Without the kit (or ORFS, or openroad) it prints `nokit` and fails.
"""
import argparse
import hashlib
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent.parent / "bench"))
import gatelib as g  # noqa: E402
import liberty  # noqa: E402  (bench/liberty.py: lef_size)
import spice  # noqa: E402  (bench/spice.py: subckt_ports)
spec = g.spec

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent.parent
CASE = ROOT / "tests" / "cases" / "block"
GATES = ["flow", "place", "route", "power", "sta_power", "timing", "nobuf", "crossing", "drc", "lvs"]
PLATFORM, NICK, VARIANT = "ihp-sg13g2", "block", "base"
TOP = "pitail_block"
VIEWS = ("lef", "gds", "lib", "cdl", "spice")


def cml_masters():
    """CML_MASTERS of tests/cases/block/masters.mk: the block's masters, the one list."""
    m = re.search(r"^CML_MASTERS\s*:=\s*(.+)$", (CASE / "masters.mk").read_text(), flags=re.M)
    return m.group(1).split()


def placement():
    """macro_place.tcl's pitail_place: [(instance, x, y, orientation)], x and y as written there."""
    text = (CASE / "macro_place.tcl").read_text()
    body = re.search(r"^set pitail_place \{(.*?)^\}", text, flags=re.M | re.S).group(1)
    return [tuple(e.split()) for e in re.findall(r"\{(\w+ [\d.]+ [\d.]+ \w+)\}", body)]


def keepout():
    """(instances, sites) of macro_place.tcl's pitail_keepout / pitail_keepout_sites: the blocks
    with no kit cell beside them."""
    text = (CASE / "macro_place.tcl").read_text()
    names = re.search(r"^set pitail_keepout \{([^}]*)\}", text, flags=re.M).group(1).split()
    sites = int(re.search(r"^set pitail_keepout_sites (\d+)", text, flags=re.M).group(1))
    return names, sites


# a non-finite figure in a flow log or report (OpenSTA prints INF, -INF, NaN)
NON_FINITE = re.compile(r"(?<![\w.-])-?INF\b|\bn[aA]n\b|\bNaN\b")



def non_finite_lines(paths):
    """'file: line' of every line of the files that gives a non-finite figure."""
    bad = []
    for p in sorted(paths):
        if pathlib.Path(p).is_file():
            bad += [f"{pathlib.Path(p).name}: {ln.strip()}" for ln in
                    pathlib.Path(p).read_text(errors="replace").splitlines() if NON_FINITE.search(ln)]
    return bad


# what pdn_post.tcl stops the floorplan with when a block has nothing to join
PDN_POST_ERROR = r"pdn_post\.tcl: .*(no \w+ pin|no followpin|not placed|on no net)"


CML_MASTERS = cml_masters()
N_CML = len(placement())   # the example's CML blocks
# the pins of a cell that can be a stage of the chain (a buffer's), and where the extra stages go:
# VSS row lines of R0 rows above the example's blocks (core y 18.9 + 2k x 3.78), from this x on,
# EXTRA_GAP_SITES apart (kit cells and fillers may stand between them)
STAGE_PINS = {"inp", "inn", "outp", "outn", "vbias"}
EXTRA_Y = (56.70, 71.82, 86.94)
EXTRA_X0, EXTRA_X1, EXTRA_GAP_SITES, SITE = 28.80, 108.0, 4, 0.48


def default_views(root=ROOT, masters=None):
    """{view: [path per master]}: the cell builds, the committed Liberty, the hand CDL, the
    extracted netlist (masters: default CML_MASTERS)."""
    masters = CML_MASTERS if masters is None else masters
    return {"lef": [root / "build" / "cells" / c / f"{c}.lef" for c in masters],
            "gds": [root / "build" / "cells" / c / f"{c}.gds" for c in masters],
            "lib": [root / "views" / f"{c}_typ.lib" for c in masters],
            "cdl": [root / "cells" / c / f"{c}.cdl" for c in masters],
            "spice": [root / "build" / "pex" / c / f"{c}.spice" for c in masters]}


def extra_stages(cells, root=ROOT):
    """The cells the example does not use, each a stage at the start of its chain: [(instance,
    master, x, y, 'R0')], placed left to right on EXTRA_Y. ValueError naming a cell that cannot be
    a stage (its pins are not a buffer's) or that does not fit."""
    out, x, k = [], EXTRA_X0, 0
    for c in [c for c in cells if c not in CML_MASTERS]:
        try:
            pins = spice.subckt_ports((pathlib.Path(root) / "cells" / c / f"{c}.cdl").read_text(), c)
        except ValueError:
            pins = None
        if pins is None or not STAGE_PINS <= {p.lower() for p in pins} <= STAGE_PINS | {"vdd", "vss"}:
            raise ValueError(f"{c}: its pins ({' '.join(pins or ['none'])}) are not a buffer's "
                             f"({' '.join(sorted(STAGE_PINS))}, VDD, VSS): add it to tests/cases/block "
                             f"(block.v, macro_place.tcl, masters.mk) by hand")
        w = liberty.lef_size(c, pathlib.Path(root) / "build" / "cells" / c / f"{c}.lef")[0]
        if x + w > EXTRA_X1:
            x, k = EXTRA_X0, k + 1
        if k >= len(EXTRA_Y) or x + w > EXTRA_X1:
            raise ValueError(f"{c}: no room left for it on the row lines {EXTRA_Y} of the block's core")
        out.append((f"u_{c}", c, round(x, 2), EXTRA_Y[k], "R0"))
        x = round((x + w + EXTRA_GAP_SITES * SITE) / SITE) * SITE
    return out


def block_verilog(text, stages):
    """The example's Verilog with the stages added at the start of its chain: the ports inp / inn
    drive the first stage, the last one drives the instance the ports drove. So each stage sees a
    CML driver on its inputs (the SDC's driving cell, or the stage before) and a CML input as its
    load, as in a link, inside its tables."""
    if not stages:
        return text
    n = len(stages)
    head_in = re.compile(r"\.inp\(\s*inp\s*\)(\s*,\s*)\.inn\(\s*inn\s*\)")
    if len(head_in.findall(text)) != 1:
        raise ValueError("block.v: not one instance with .inp(inp), .inn(inn): the chain's start")
    text = head_in.sub(rf".inp(pitail_x{n}p)\1.inn(pitail_x{n}n)", text)
    head = re.search(r"^\s*module\b[^;]*;\n", text, flags=re.M)   # the module's header, ports and all
    wires = "  wire " + ", ".join(f"pitail_x{k}p, pitail_x{k}n" for k in range(1, n + 1)) + ";\n"
    text = text[:head.end()] + wires + text[head.end():]
    lines = ["  // the library's other cells, one stage each at the start of the chain (run_block.py)"]
    for k, (inst, master, *_) in enumerate(stages):
        ip, i_n = ("inp", "inn") if k == 0 else (f"pitail_x{k}p", f"pitail_x{k}n")
        lines.append(f"  {master} {inst} (.inp({ip}), .inn({i_n}), .outp(pitail_x{k + 1}p), "
                     f".outn(pitail_x{k + 1}n), .vbias(vbias));")
    i = text.rindex("endmodule")
    return text[:i] + "\n".join(lines) + "\n" + text[i:]


def gds_clashes(paths):
    """{cell name: [file names]} of the cells defined in more than one of the GDS files. The flow's
    merge (KLayout, 6_1_merge) reads them all into one layout, one cell per name, silently:
    two masters' subcells of one name ("nmos", "rppd" of different PCell variants) become one."""
    seen = {}
    for p in paths:
        ly = g.read_gds(p)          # GateFail naming a file missing, empty or cut short
        for c in ly.each_cell():
            seen.setdefault(c.name, []).append(pathlib.Path(p).name)
    return {n: f for n, f in seen.items() if len(f) > 1}


def kit_lib(kit):
    return kit / "libs.ref" / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"


class GateFail(Exception):
    def __init__(self, gate, msg):
        super().__init__(msg)
        self.gate = gate


def sha256(path):
    return hashlib.sha256(pathlib.Path(path).read_bytes()).hexdigest() if pathlib.Path(path).is_file() else None


def say(gate, ok, msg):
    print(f"{'PASS' if ok else 'FAIL'} {gate}: {msg}", flush=True)


def kit_paths():
    """(kit root, FLOW_HOME); NoKit naming what is missing (the kit, the flow, openroad)."""
    pdk = os.environ.get("PDK_ROOT", "")
    kit = pathlib.Path(pdk) / "ihp-sg13g2" if pdk else None
    flow = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    missing = []
    if kit is None or not (kit / "libs.tech" / "klayout").is_dir():
        missing.append(f"the kit under PDK_ROOT={pdk!r}")
    if not (flow / "platforms" / PLATFORM / "config.mk").is_file():
        missing.append(f"OpenROAD-flow-scripts with platform {PLATFORM} at FLOW_HOME={flow}")
    if shutil.which("openroad") is None:
        missing.append("openroad on PATH")
    if missing:
        raise spec.NoKit("missing: " + "; ".join(missing))   # gate_main: `nokit`, FAIL block: nokit
    return kit, flow


def fresh_dir(path):
    """A fresh run folder (signoff/gatelib.run_dir: it clears only a folder a gate made; GateFail
    for any other)."""
    return g.run_dir(path)


run = g.run


def tool_env(work):
    """The environment for the flow and openroad: the project's Python/KLayout settings removed
    (ORFS picks its own), one TMPDIR per run (the kit's KLayout loader writes fixed names in it)."""
    env = dict(os.environ)
    for k in ("PYTHON_EXE", "KLAYOUT_PATH", "MAKEFLAGS", "MAKELEVEL", "MFLAGS"):
        env.pop(k, None)
    tmp = pathlib.Path(work) / "tmp"
    tmp.mkdir(exist_ok=True)
    env["TMPDIR"] = str(tmp)
    return env


class Block:
    def __init__(self, a, kit, flow, extras=()):
        self.a, self.kit, self.flow = a, kit, flow
        self.extras = list(extras)
        self.masters = CML_MASTERS + [m for _, m, *_ in self.extras]
        self.n_cml = len(placement()) + len(self.extras)
        self.work = fresh_dir(a.work)
        self.results = self.work / "results" / PLATFORM / NICK / VARIANT
        self.logs = self.work / "logs" / PLATFORM / NICK / VARIANT
        self.reports = self.work / "reports" / PLATFORM / NICK / VARIANT
        self.env = tool_env(self.work)
        self.views = {v: [pathlib.Path(p).resolve() for p in getattr(a, v)] for v in VIEWS}
        self.seconds = {}

    def log_text(self, stem):
        p = self.logs / f"{stem}.log"
        return p.read_text(errors="replace") if p.exists() else ""

    # ---- flow, route, power --------------------------------------------------------------
    def check_views(self):
        """Every view read before the flow runs, each failure naming its file: missing, empty, cut
        short or unreadable (the LEF through the LEF reader, the Liberty through views_lib.read_lib
        with its levels, the CDL and extracted netlist their .SUBCKT to its .ENDS, the GDS through
        KLayout in gds_clashes)."""
        import lef_check
        import views_lib
        for p in [p for v in VIEWS for p in self.views[v]]:
            if not p.is_file():
                raise GateFail("flow", f"missing input {p}")
        try:
            for m, lef in zip(self.masters, self.views["lef"]):
                if m not in lef_check.read_lef(lef):
                    raise g.GateFail(f"LEF {lef}: no MACRO {m}")
            for m, lib in zip(self.masters, self.views["lib"]):
                views_lib.read_lib(lib, cell=m)
            for v in ("cdl", "spice"):
                for m, p in zip(self.masters, self.views[v]):
                    g.parse_cdl_ports(p, m)
        except g.GateFail as e:
            raise GateFail("flow", str(e)) from None

    def flow_gate(self):
        self.check_views()
        try:
            clash = gds_clashes([self.flow / "platforms" / PLATFORM / "gds" / "sg13g2_stdcell.gds", *self.views["gds"]])
        except g.GateFail as e:
            raise GateFail("flow", str(e)) from None
        if clash:
            names = "; ".join(f"{n} in {' and '.join(f)}" for n, f in sorted(clash.items()))
            raise GateFail("flow", f"{len(clash)} cell names defined in more than one GDS (the merge makes one "
                                   f"of each): {names}")
        cmd = ["make", "-C", self.flow, f"DESIGN_CONFIG={CASE / 'config.mk'}", f"WORK_HOME={self.work}",
               f"NUM_CORES={self.a.cores}"] + [f"CML_{v.upper()}={' '.join(map(str, self.views[v]))}"
                                               for v in ("lef", "gds", "lib")]
        place = self.a.place
        if self.extras:
            design = self.work / "design"
            design.mkdir(exist_ok=True)
            (design / "block.v").write_text(block_verilog((CASE / "block.v").read_text(), self.extras))
            cmd += [f"VERILOG_FILES={design / 'block.v'}", f"CML_MASTERS={' '.join(self.masters)}"]
            place = place or " ".join("{" + " ".join(map(str, e)) + "}" for e in
                                      [*placement(), *[(i, x, y, o) for i, _, x, y, o in self.extras]])
            print(f"  the library's other cells at the start of the chain: "
                  f"{', '.join(f'{i} {m} ({x}, {y})' for i, m, x, y, _ in self.extras)} ({design / 'block.v'})")
        if self.a.synth_netlist:
            cmd.append(f"SYNTH_NETLIST_FILES={pathlib.Path(self.a.synth_netlist).resolve()}")
        env = dict(self.env)
        if place:
            env["PITAIL_PLACE"] = place
            print(f"  placement list (PITAIL_PLACE): {place}")
        cmd.append("finish")
        rc, secs = run(cmd, self.work / "flow.log", env=env)
        self.seconds["flow"] = round(secs, 1)
        if rc != 0:
            # name the gate whose check the flow stopped on
            mp = self.log_text("2_2_floorplan_macro")
            if "macro_place.tcl:" in mp and ("[ERROR" in mp or "Error" in mp):
                bad = [ln.strip() for ln in mp.splitlines() if ln.startswith("macro_place.tcl:")]
                raise GateFail("place", f"the placement script stopped the floorplan: {' | '.join(bad[:3])}")
            pdn = self.log_text("2_4_floorplan_pdn")
            if re.search(r"PSM-00(39|69)", pdn) or re.search(PDN_POST_ERROR, pdn):
                self.power_gate()  # raises with the PSM / pdn_post lines
            rep = self.log_text("6_report")
            if re.search(r"PSM-00(39|69)", rep):
                self.power_gate()  # raises with the PSM lines
            for stem in ("5_1_grt", "5_2_route"):
                t = self.log_text(stem)
                if "[ERROR" in t:
                    err = [ln for ln in t.splitlines() if "[ERROR" in ln][:3]
                    raise GateFail("route", f"flow stopped in {stem}: {' | '.join(err)} ({self.logs / stem}.log)")
            tail = (self.work / "flow.log").read_text(errors="replace").splitlines()
            err = [ln for ln in tail if ln.startswith("Error") or "[ERROR" in ln][-3:]
            raise GateFail("flow", f"ORFS make finish exit {rc}: {' | '.join(err)} (see {self.work / 'flow.log'})")
        gds = self.results / "6_final.gds"
        odb = self.results / "6_final.odb"
        if not gds.is_file() or not odb.is_file():
            raise GateFail("flow", f"no {gds.name} / {odb.name} in {self.results}")
        return f"ORFS {PLATFORM} synth..final in {secs:.0f} s"

    def place_gate(self):
        mp = self.log_text("2_2_floorplan_macro")
        placed = re.findall(r"^macro_place\.tcl: (\S+) (\S+) \(", mp, flags=re.M)
        if len(placed) < self.n_cml:
            raise GateFail("place", f"macro_place.tcl placed {len(placed)} CML blocks (< {self.n_cml}); "
                                    f"see 2_2_floorplan_macro.log")
        alone, sites = keepout()
        msg = self.or_python("place", "placed.py", "--min-insts", str(self.n_cml), "--masters", *self.masters,
                             "--alone", *alone, "--keep-sites", str(sites))
        return f"macro_place.tcl placed {', '.join(f'{i} {m}' for i, m in placed)}; {msg}"

    def route_gate(self):
        bad = []
        for p in sorted(self.logs.glob("*.log")):
            for ln in p.read_text(errors="replace").splitlines():
                if "DRT-0419" in ln or "DRT-0073" in ln:
                    bad.append(f"{p.name}: {ln.strip()}")
        if bad:
            raise GateFail("route", f"{len(bad)} pin-access/track messages: {' | '.join(bad[:3])}")
        t = self.log_text("5_2_route")
        counts = [int(n) for n in re.findall(r"Number of violations = (\d+)", t)]
        if not counts:
            raise GateFail("route", "no detailed-route violation count in 5_2_route.log")
        if counts[-1] != 0:
            raise GateFail("route", f"detailed route ended with {counts[-1]} violations "
                                    f"(reports in {self.reports})")
        split = re.search(r"^abut_nets\.tcl: (\d+) pins left to abutment", self.log_text("5_1_grt"), flags=re.M)
        join = re.search(r"^abut_nets\.tcl: (\d+) pins back on their nets", t, flags=re.M)
        if split is None or join is None or split.group(1) != join.group(1):
            raise GateFail("route", f"the abut hooks: {split.group(0) if split else 'no split in 5_1_grt.log'}; "
                                    f"{join.group(0) if join else 'no join in 5_2_route.log'}")
        return (f"detailed route: 0 violations after {len(counts)} iterations; no DRT-0419/DRT-0073; "
                f"{split.group(1)} vbias pins left to abutment for the routers and joined again")

    def power_gate(self):
        """Both power checks: the floorplan's (pdn_post.tcl, before any kit cell or filler) and the
        final report's; every problem of both is named."""
        problems, said = [], []
        for stem, what in (("2_4_floorplan_pdn", "floorplan"), ("6_report", "final")):
            t = self.log_text(stem)
            bad = [ln.strip() for ln in t.splitlines()
                   if re.search(r"PSM-00(39|69)", ln) or (stem.startswith("2_4") and re.search(PDN_POST_ERROR, ln))]
            if bad:
                problems.append(f"{what}: {' | '.join(bad[:6])}")
                continue
            ok = [n for n in ("VDD", "VSS") if f"All shapes on net {n} are connected" in t]
            if stem.startswith("2_4"):
                joined = re.search(r"^pdn_post\.tcl: (\d+) rail runs of (\d+) blocks joined", t, flags=re.M)
                if joined is None or "pdn_post.tcl: check_power_grid passed" not in t:
                    problems.append("floorplan: no power check after pdngen (pdn_post.tcl did not run)")
                    continue
                said.append(f"floorplan: {joined.group(1)} rail runs of {joined.group(2)} blocks joined to the "
                            f"followpins, check_power_grid VDD and VSS connected")
            elif ok != ["VDD", "VSS"]:
                problems.append(f"final: no PSM-0040 'All shapes ... connected' for "
                                f"{sorted({'VDD', 'VSS'} - set(ok))} in 6_report.log")
            else:
                said.append("final (analyze_power_grid): all shapes on VDD and VSS connected")
        if problems:
            raise GateFail("power", "; ".join(problems))
        return "; ".join(said) + "; no unconnected instance"

    def timing_gate(self):
        bad = non_finite_lines([*self.logs.glob("*.log"), *self.reports.glob("*")])
        if bad:
            raise GateFail("timing", f"{len(bad)} lines of the flow's logs and reports give a non-finite figure: "
                           + " | ".join(bad[:3]))
        return self.sub_gate("timing", [sys.executable, HERE / "timing.py", "--results", self.results,
                                        "--kit-lib", kit_lib(self.kit), "--lib", *self.views["lib"],
                                        "--masters", *self.masters, "--netlist", *self.views["spice"],
                                        "--out", self.work / "timing"])

    def sta_power_gate(self):
        return self.sub_gate("sta_power", [sys.executable, HERE / "sta_power.py", "--netlist",
                                           self.results / "6_final.v", "--sdc", self.results / "6_final.sdc",
                                           "--top", TOP, "--kit-lib", kit_lib(self.kit), "--lib", *self.views["lib"],
                                           "--masters", *self.masters, "--min-insts", self.n_cml,
                                           "--out", self.work / "sta_power"])

    # ---- openroad checks on the final database --------------------------------------------
    def or_python(self, gate, script, *args):
        cmd = ["openroad", "-python", "-exit", "-no_init", "-no_splash", HERE / script,
               "--odb", self.results / "6_final.odb", *args]
        rc, secs = run(cmd, self.work / f"{gate}.log", env=self.env)
        self.seconds[gate] = round(secs, 1)
        text = (self.work / f"{gate}.log").read_text(errors="replace")
        for ln in text.splitlines():
            if ln.startswith("  "):
                print(ln)
        m = re.search(rf"^(PASS|FAIL) {gate}: (.*)$", text, flags=re.M)
        if m is None:
            raise GateFail(gate, f"{script} exit {rc} without a verdict (see {self.work / (gate + '.log')})")
        if rc != 0 or m.group(1) != "PASS":
            raise GateFail(gate, m.group(2))
        return m.group(2)

    def nobuf_gate(self):
        return self.or_python("nobuf", "nobuf.py", "--min-insts", str(self.n_cml), "--masters", *self.masters)

    def crossing_gate(self):
        return self.or_python("crossing", "crossing.py", "--min-insts", str(self.n_cml), "--masters", *self.masters,
                              "--out", self.work / "crossing.txt")

    # ---- kit DRC and LVS through the project's gates ---------------------------------------
    def sub_gate(self, gate, cmd):
        env = dict(os.environ)
        tmp = self.work / "tmp" / gate
        tmp.mkdir(parents=True, exist_ok=True)
        env["TMPDIR"] = str(tmp)
        t0 = time.monotonic()
        p = subprocess.run([str(c) for c in cmd], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                           env=env, stdin=subprocess.DEVNULL)
        self.seconds[gate] = round(time.monotonic() - t0, 1)
        (self.work / f"{gate}.log").write_text(p.stdout)
        lines = p.stdout.splitlines()
        for ln in lines:
            if ln.startswith("  "):
                print(ln)
        m = [ln for ln in lines if re.match(rf"(PASS|FAIL) {gate}: ", ln)]
        if not m:
            raise GateFail(gate, f"exit {p.returncode} without a verdict (see {self.work / (gate + '.log')})")
        if p.returncode != 0 or not m[-1].startswith("PASS"):
            raise GateFail(gate, m[-1].split(": ", 1)[1])
        return m[-1].split(": ", 1)[1]

    def drc_gate(self):
        return self.sub_gate("drc", [sys.executable, ROOT / "signoff" / "drc.py", "--gds", self.results / "6_final.gds",
                                     "--top", TOP, "--out", self.work / "drc", "--threads", str(self.a.drc_threads)])

    def lvs_gate(self):
        kit_cdl = self.kit / "libs.ref" / "sg13g2_stdcell" / "cdl" / "sg13g2_stdcell.cdl"
        hand = self.views["cdl"]
        block_cdl = self.work / "lvs_in" / f"{TOP}.cdl"
        block_cdl.parent.mkdir(parents=True, exist_ok=True)
        env = dict(self.env, PITAIL_ODB=str(self.results / "6_final.odb"), PITAIL_CDL_OUT=str(block_cdl),
                   PITAIL_CDL_MASTERS=" ".join(map(str, [kit_cdl, *hand])))
        rc, secs = run(["openroad", "-exit", "-no_init", "-no_splash", HERE / "write_cdl.tcl"],
                       self.work / "write_cdl.log", env=env)
        if rc != 0 or not block_cdl.is_file():
            raise GateFail("lvs", f"write_cdl exit {rc} (see {self.work / 'write_cdl.log'})")
        full = self.work / "lvs_in" / f"{TOP}_lvs.cdl"
        full.write_text("* block netlist for LVS: kit stdcell CDL + our hand CDLs + openroad write_cdl\n" +
                        "\n".join(p.read_text() for p in [kit_cdl, *hand, block_cdl]))
        # the block's netlist is written by openroad from the block's own database, so its interface
        # is that netlist's line; the cells' hand CDLs in it were checked against theirs in each cell's lvs
        ports = " ".join(g.parse_cdl_ports(block_cdl, TOP))
        return self.sub_gate("lvs", [sys.executable, ROOT / "signoff" / "lvs.py", "--gds", self.results / "6_final.gds",
                                     "--cdl", full, "--top", TOP, "--out", self.work / "lvs", "--ports", ports])


def main(argv=None):
    ap = g.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--work", default=str(ROOT / "build" / "block" / "main"))
    ap.add_argument("--cells", nargs="+", help="the library's cells, each in the block at least once "
                                              "(default: every folder under cells/ with a recipe)")
    for v in VIEWS:
        ap.add_argument(f"--{v}", nargs="+", help="one per master (default: the build's, views/, cells/)")
    ap.add_argument("--place", help="the placement list for macro_place.tcl (PITAIL_PLACE)")
    ap.add_argument("--gates", default=",".join(GATES))
    ap.add_argument("--synth-netlist")
    ncpu = len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else (os.cpu_count() or 1)
    ap.add_argument("--cores", type=int, default=min(4, ncpu), help="NUM_CORES for the flow (default: min(4, cores given))")
    ap.add_argument("--drc-threads", type=int, default=min(2, ncpu))

    def body():
        a = ap.parse_args(argv)
        gates = [x.strip() for x in a.gates.split(",") if x.strip()]
        unknown = [x for x in gates if x not in GATES]
        if unknown or "flow" not in gates:
            ap.error(f"--gates: known {GATES}, 'flow' first and always; got {gates}")
        try:
            extras = extra_stages(a.cells or sorted(spec.recipes()))
        except (ValueError, OSError, AttributeError) as e:
            raise g.GateFail(f"the block design: {e}") from None
        masters = CML_MASTERS + [m for _, m, *_ in extras]
        for v, paths in default_views(ROOT, masters).items():
            if getattr(a, v) is None:
                setattr(a, v, paths)
            if len(getattr(a, v)) != len(masters):
                ap.error(f"--{v}: one file per master ({' '.join(masters)}), got {len(getattr(a, v))}")
        kit, flow = kit_paths()
        sys.path.insert(0, str(HERE))
        b = Block(a, kit, flow, extras)
        t0 = time.monotonic()
        summary = {"work": str(b.work), "masters": b.masters, "extra_stages": extras, "place": a.place,
                   "gates": {}, "failed": None,
                   "inputs": {v: [{"path": str(p), "sha256": sha256(p)} for p in b.views[v]] for v in VIEWS}}
        failed = None
        for gate in GATES:
            if gate not in gates:
                continue
            try:
                msg = getattr(b, f"{gate}_gate")()
                say(gate, True, msg)
                summary["gates"][gate] = {"pass": True, "msg": msg}
            except (Exception, SystemExit) as e:   # GateFail names its gate; anything else fails the gate running
                name, msg = (e.gate, str(e)) if isinstance(e, GateFail) else (gate, g.describe(e))
                say(name, False, msg)
                summary["gates"][name] = {"pass": False, "msg": msg}
                failed = name
                break
        total = time.monotonic() - t0
        summary.update(failed=failed, seconds=b.seconds, total_seconds=round(total, 1))
        (b.work / "summary.json").write_text(json.dumps(summary, indent=1))
        times = ", ".join(f"{k} {v:.0f} s" for k, v in b.seconds.items()) or "no tool run"
        if failed:
            raise g.GateFail(f"{failed} ({times}; total {total:.0f} s)")
        return f"{', '.join(gates)} passed ({times}; total {total:.0f} s)"
    # the kit, the flow and openroad: kit_paths() (NoKit: `nokit`, FAIL block: nokit)
    g.gate_main("block", body, needs_kit=False)


if __name__ == "__main__":
    main()
