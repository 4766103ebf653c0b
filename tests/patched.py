"""Planted faults: deliberate test bugs kept as patches, each applied to a copy of this repository.

A fault is tests/faults/<name>.patch: a unified diff against the committed source whose first
lines say that it is a deliberate test bug, what it breaks and which gate catches it (in which
test), and whose every change carries the comment `DELIBERATE TEST BUG (tests/faults/<name>.patch)`.
The product has no switch that plants a fault: the tests apply the patch to a copy and build there.

FAULTS is the one fixed list; every test run applies each of them (tests/test_fault_patches.py
checks, without the kit, that each still applies to the current source; the tests named in each
header build and gate it):

  cut-tail          engine: the tail's drain net not routed                  lvs
  bias-off-track    engine: the bias rail one Metal3 track up                template
  cross-outputs     engine: the output pins' names exchanged                 lvs, bench/function
  chain-swap        engine: a chain's stage 2 inputs crossed                 lvs
  old-rails         engine: VDD on the top edge (template v1)                abutkit
  no-vdd            engine: the LEF without PIN VDD                          block power or lvs
  no-obs            engine: the LEF without OBS                              block crossing
  bias-jog          engine: cml_buf_x2's bias rail ends one track down       block lvs
  no-rails          block config: no PRE_PDN_TCL, no POST_PDN_TCL            block power
  no-abut           block config: no abut hooks                              block route
  gaps-to-pdngen    block: pdn_pre.tcl keeps no gap from pdngen              pdngen (floorplan)
  other-polarity    cml_buf_x1's datasheet: "inverting"                      bench/function
  unknown-polarity  cml_buf_x1's datasheet: a polarity no bench knows        the bench's error
  no-feol           signoff/drc.py: the kit run given --no_feol               drc (every table ran)

tree(name) makes build/tests/faults/<name>/src: every tracked file (`git ls-files`, as it stands
in the working tree), made a repository of its own and the patch applied there with `git apply`
(no fuzz); tree("control", patch=False) the same unpatched. When the patch touches engine/, and
for the control, the main tree's engine/target/release is copied in (its binary left out) and
`cargo build --release --locked --offline` run there, so cargo compiles the crate only (about 20 s
on two cores), and what it needed besides the binary is then removed; otherwise the main tree's
engine binary is copied in. The copy's tools are run with the
copy's scripts (its pcell/, bench/, signoff/block/); gates the patch does not touch may be run from
the main tree on the copy's outputs.
"""
import os
import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "spec"))
import pitail_spec as spec  # noqa: E402

FAULTS_DIR = ROOT / "tests" / "faults"
RUNS = ROOT / "build" / "tests" / "faults"
MARK = "DELIBERATE TEST BUG"
HEAD = "Deliberate test bug, never part of the product: "
FAULTS = ("cut-tail", "bias-off-track", "cross-outputs", "chain-swap", "old-rails", "no-vdd", "no-obs",
          "bias-jog", "no-rails", "no-abut", "gaps-to-pdngen", "other-polarity", "unknown-polarity", "no-feol")
# variables that would send a copy's build or tools back to the main tree
_FOREIGN_ENV = ("PITAIL_ENGINE", "CARGO_TARGET_DIR", "CARGO_BUILD_TARGET_DIR", "MAKEFLAGS", "MAKELEVEL",
                "MFLAGS", "MAKEOVERRIDES", "GIT_DIR", "GIT_WORK_TREE", "GIT_INDEX_FILE")


class PatchError(AssertionError):
    pass


def patch_path(name):
    if name not in FAULTS:
        raise PatchError(f"{name!r} is not one of the planted faults {FAULTS}")
    return FAULTS_DIR / f"{name}.patch"


def text(name):
    return patch_path(name).read_text()


def header(name):
    """The patch's lines before its first file header (`--- a/...`)."""
    lines = text(name).splitlines()
    for i, ln in enumerate(lines):
        if ln.startswith("--- "):
            return lines[:i]
    raise PatchError(f"{patch_path(name)}: no `--- a/<file>` line: not a unified diff")


def files(name):
    """The files the patch changes (repository paths)."""
    out = [ln[len("+++ b/"):].strip() for ln in text(name).splitlines() if ln.startswith("+++ b/")]
    if not out:
        raise PatchError(f"{patch_path(name)}: no `+++ b/<file>` line")
    return out


def env(base=None):
    """os.environ without what would point a copy's tools at the main tree."""
    e = dict(os.environ if base is None else base)
    for k in _FOREIGN_ENV:
        e.pop(k, None)
    return e


def tracked_files(root=ROOT):
    p = subprocess.run(["git", "-C", str(root), "ls-files", "-z"], capture_output=True, text=True, env=env())
    if p.returncode != 0:
        raise PatchError(f"git ls-files in {root} failed: {p.stderr.strip()}")
    return [f for f in p.stdout.split("\0") if f]


def check_applies(name, root=ROOT):
    """`git apply --check` of the patch against root's working tree: (ok, message)."""
    p = subprocess.run(["git", "apply", "--check", "--verbose", str(patch_path(name))], cwd=root,
                       capture_output=True, text=True, env=env(), stdin=subprocess.DEVNULL)
    return p.returncode == 0, (p.stdout + p.stderr).strip()


def _run(args, cwd, log, extra_env=None):
    e = env()
    e.update(extra_env or {})
    with open(log, "w") as f:
        p = subprocess.run([str(a) for a in args], cwd=cwd, stdout=f, stderr=subprocess.STDOUT, text=True,
                           env=e, stdin=subprocess.DEVNULL)
    return p.returncode, pathlib.Path(log).read_text(errors="replace")


class Tree:
    """A copy of the repository with one fault's patch applied (or none: the control)."""

    def __init__(self, name, patch=True):
        self.name = name
        self.patch = patch_path(name) if patch else None
        self.run = RUNS / name
        self.src = self.run / "src"
        self.engine = self.src / "engine" / "target" / "release" / "pitail"
        self.build = self.src / "build"

    # ---- making it
    def make(self):
        if self.run.exists():
            shutil.rmtree(self.run)
        (self.run / "logs").mkdir(parents=True)
        for rel in tracked_files():
            src = ROOT / rel
            if src.is_file():
                (self.src / rel).parent.mkdir(parents=True, exist_ok=True)
                shutil.copy2(src, self.src / rel)
        if self.patch is not None:
            self._apply()
        self._engine()
        return self

    def _apply(self):
        for args, what in ((["git", "init", "-q"], "git init"),
                           (["git", "apply", "--verbose", self.patch], f"git apply {self.patch.name}")):
            rc, out = _run(args, self.src, self.run / "logs" / "apply.log")
            if rc != 0:
                raise PatchError(f"{what} in {self.src} failed (the patch no longer applies to the source?):\n{out}")
        for f in files(self.name):
            if MARK not in (self.src / f).read_text():
                raise PatchError(f"{self.patch.name}: {f} carries no `{MARK}` comment after the patch")

    def touches_engine(self):
        return self.patch is not None and any(f.startswith("engine/") for f in files(self.name))

    def _engine(self):
        self.engine.parent.mkdir(parents=True, exist_ok=True)
        if self.patch is None or self.touches_engine():
            # the crate built here from the copy's source (the control too: the same way)
            release = ROOT / "engine" / "target" / "release"
            if not (release / "deps").is_dir():
                raise PatchError(f"no {release / 'deps'} to start from: build the engine first (make engine)")
            if shutil.which("cargo") is None:
                raise PatchError("cargo is not on PATH: the copy's engine cannot be built")
            shutil.rmtree(self.engine.parent)
            shutil.copytree(release, self.engine.parent, symlinks=True)
            self.engine.unlink(missing_ok=True)  # it must come from this copy's source
            if self.patch is None:  # unchanged sources keep their times: compile them all the same
                for f in (self.src / "engine" / "src").rglob("*.rs"):
                    os.utime(f)
            rc, out = _run(["cargo", "build", "--release", "--locked", "--offline"], self.src / "engine",
                           self.run / "logs" / "cargo.log")
            if rc != 0 or not self.engine.is_file():
                raise PatchError(f"cargo build of the copy's engine failed (exit {rc}):\n{out[-3000:]}")
            if "Compiling pitail" not in out:
                raise PatchError(f"cargo did not compile the copy's crate:\n{out[-2000:]}")
            for sub in ("deps", "build", ".fingerprint", "examples", "incremental"):
                shutil.rmtree(self.engine.parent / sub, ignore_errors=True)
        else:
            exe = spec.engine_binary()
            if not exe.is_file():
                raise PatchError(f"no engine binary {exe}: build it first (make engine)")
            shutil.copy2(exe, self.engine)

    # ---- using it
    def tmpdir(self, prefix):
        return spec.fresh_tmpdir(prefix=f"{prefix}_", base=self.run / "tmp")

    def klayout(self, script, log_name, **rd):
        """The copy's pcell/<script> in KLayout (the kit on KLAYOUT_PATH, a TMPDIR of its own);
        raises with its output when it fails."""
        e = spec.klayout_env(env=env(), tmpdir=self.tmpdir("klayout"))
        args = ["klayout", "-zz", "-r", self.src / "pcell" / script]
        for k, v in rd.items():
            args += ["-rd", f"{k}={v}"]
        with open(self.run / "logs" / f"{log_name}.log", "w") as f:
            p = subprocess.run([str(a) for a in args], cwd=self.src, env=e, stdout=f, stderr=subprocess.STDOUT,
                               text=True, stdin=subprocess.DEVNULL)
        out = (self.run / "logs" / f"{log_name}.log").read_text(errors="replace")
        if p.returncode != 0:
            raise PatchError(f"{self.name}: {script} failed in the copy:\n{out[-2000:]}")
        return out

    def build_cell(self, cell):
        """The cell built by the copy's build_cell.py into the copy's build/cells/<cell>/."""
        out = self.build / "cells" / cell
        self.klayout("build_cell.py", f"build_cell_{cell}", cell=cell, out=out)
        return out

    def python(self, script, *args, tmp=None):
        """The copy's script (a path in the repository) run with $PYTHON_EXE from the copy's root:
        (returncode, output)."""
        e = env()
        e["TMPDIR"] = str(tmp or self.tmpdir("py"))
        p = subprocess.run([spec.python_exe(), str(self.src / script), *[str(a) for a in args]], cwd=self.src,
                           env=e, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                           stdin=subprocess.DEVNULL)
        return p.returncode, p.stdout


def tree(name, patch=True):
    """A fresh copy in build/tests/faults/<name>/src with the fault's patch applied and built (see
    the module docstring); patch=False: unpatched (name is then only the run folder's)."""
    return Tree(name, patch).make()


# ---- reading a built cell (<cell>.cell.json, the engine's record of it): does a patch do what its
# header says, and nothing else?

CONDUCTORS = ("Metal1.drawing", "Via1.drawing", "Metal2.drawing", "Via2.drawing", "Metal3.drawing")


def cell_json(folder, cell):
    import json
    return json.loads((pathlib.Path(folder) / f"{cell}.cell.json").read_text())


def _rect(r):
    return (r["x0"], r["y0"], r["x1"], r["y1"])


def pins(cell):
    """{pin name: [rect, ...]} of a cell.json."""
    out = {}
    for p in cell["pins"]:
        out.setdefault(p["name"], []).append(_rect(p["rect"]))
    return {k: sorted(v) for k, v in out.items()}


def net_pieces(cell, net):
    """Conducting pieces of a net in a cell.json (as the engine's own test counts them): shapes
    joined where they touch on one layer, or overlap on a metal and the via layer next to it."""
    v = [(CONDUCTORS.index(s["layer"]), _rect(s["rect"])) for s in cell["shapes"] + cell["device_shapes"]
         if s.get("net") == net and s["layer"] in CONDUCTORS]
    parent = list(range(len(v)))

    def find(x):
        while parent[x] != x:
            parent[x] = parent[parent[x]]
            x = parent[x]
        return x
    for a in range(len(v)):
        for b in range(a + 1, len(v)):
            (la, ra), (lb, rb) = v[a], v[b]
            if la == lb:
                joined = ra[0] <= rb[2] and rb[0] <= ra[2] and ra[1] <= rb[3] and rb[1] <= ra[3]
            else:
                joined = abs(la - lb) == 1 and ra[0] < rb[2] and rb[0] < ra[2] and ra[1] < rb[3] and rb[1] < ra[3]
            if joined:
                parent[find(a)] = find(b)
    return len({find(k) for k in range(len(v))})
