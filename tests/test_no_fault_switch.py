"""The product has no switch that plants a fault (tests/fixtures/c-no-fault-switch, a case handed
over as it is): each command the case lists ends non-zero with a message that the option or key
is unknown, and writes nothing; `pitail_lib.run_engine` takes no such argument. The planted faults
themselves are patches applied to a copy of the source (tests/patched.py, tests/faults/).

The case's indented lines are its commands, read here: `...` stands for the rest of a command
that would otherwise run (the test fills it in, every output inside one empty folder), `<out>`
for that folder, `(any of a, b, ...)` for the other values of the switch, each run; the switch
refused is the one whose value names a planted fault (tests/patched.py FAULTS). A line of another
form fails the test. Beyond the case, the same for the other switches that planted faults before:
`pitail chain --swap-stage`, `build_chain.py -rd swap=`, run_block.py `--no-rails`, `--no-abut`,
run_bench.py `--polarity`. A second or so per command; KLayout and the engine binary (`make
engine`) are needed, the kit is not.
"""
import ast
import os
import pathlib
import re
import shlex
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "spec"))
sys.path.insert(0, str(ROOT / "tests"))
import pitail_spec as spec  # noqa: E402
import patched  # noqa: E402

CASE = ROOT / "tests" / "fixtures" / "c-no-fault-switch" / "README.md"
RUN = ROOT / "build" / "tests" / "no_fault_switch"
CELL = "cml_buf_x1"
# what `...` stands for, per program: the rest of a command that would run, outputs under <out>
REST = {
    "pitail": ["--spec", "spec/pitail.toml", "--recipe", f"cells/{CELL}/recipe.toml",
               "--kit", "tests/fixtures/kit_abstracts.json", "--out", "<out>/cell"],
    "run_block.py": ["--work", "<out>/work"],
    "run_bench.py": ["--netlist", f"cells/{CELL}/{CELL}.cdl", "--cell", CELL, "--corner", "typ",
                     "--out", "<out>/bench", "--function-only"],
}
# the message that says the option or key is unknown, per program ({} the switch)
SAYS = {"pitail": "unknown option {}", "klayout": "unknown key {}", "run_block.py": "unrecognized arguments: {}",
        "run_bench.py": "unrecognized arguments: {}"}
# the other switches that planted faults before (not in the case)
MORE = [
    "engine/target/release/pitail chain --swap-stage 2 --stages 2 ...",
    f"klayout -zz -r pcell/build_chain.py -rd cell={CELL} -rd cellgds=<out>/x.gds -rd stages=2 -rd out=<out> -rd swap=2",
    "$PYTHON_EXE signoff/block/run_block.py --no-rails ...",
    "$PYTHON_EXE signoff/block/run_block.py --no-abut ...",
    "$PYTHON_EXE bench/run_bench.py --polarity inverting ...",
]
MORE_SWITCH = {0: "--swap-stage", 1: "swap", 2: "--no-rails", 3: "--no-abut", 4: "--polarity"}


def program(tokens):
    if tokens[0].endswith("/pitail"):
        return "pitail"
    if tokens[0] == "klayout":
        return "klayout"
    if tokens[0] == "$PYTHON_EXE":
        return pathlib.Path(tokens[1]).name
    raise AssertionError(f"{CASE.name}: a command of an unknown program: {' '.join(tokens)}")


def switch(tokens):
    """The switch whose value names a planted fault: ('--fault', 'cut-tail') or ('fault', 'cut-tail')."""
    for i, t in enumerate(tokens[:-1]):
        if t.startswith("--") and tokens[i + 1] in patched.FAULTS:
            return t, tokens[i + 1]
        if t == "-rd" and "=" in tokens[i + 1] and tokens[i + 1].split("=", 1)[1] in patched.FAULTS:
            return tuple(tokens[i + 1].split("=", 1))
    raise AssertionError(f"{CASE.name}: no switch naming a planted fault in: {' '.join(tokens)}")


def case_commands():
    """[(tokens, [alternative values])] of the case's indented lines, and its function claims."""
    text = CASE.read_text()
    cmds = []
    for ln in text.splitlines():
        if not ln.startswith("    ") or not ln.strip():
            continue
        body = ln.strip()
        alts = []
        m = re.search(r"\s{2,}\(any of ([^)]*)\)\s*$", body)
        if m:
            alts = [a.strip() for a in m.group(1).split(",")]
            body = body[:m.start()].strip()
        cmds.append((shlex.split(body), alts))
    funcs = re.findall(r"`pitail_lib\.(\w+)` takes no `(\w+)` argument", text)
    return cmds, funcs


def run_refused(tokens, out):
    """Run one command (tokens as written, `...` and `<out>` filled in); (program, returncode, output)."""
    prog = program(tokens)
    if "..." in tokens:
        i = tokens.index("...")
        tokens = tokens[:i] + REST[prog] + tokens[i + 1:]
    tokens = [t.replace("<out>", str(out)) for t in tokens]
    env = patched.env()
    env["TMPDIR"] = str(spec.fresh_tmpdir(prefix="refused_", base=RUN / "tmp"))
    if prog == "klayout":
        try:
            env["KLAYOUT_PATH"] = str(spec.kit_root() / "libs.tech" / "klayout")
        except spec.NoKit:
            env.pop("KLAYOUT_PATH", None)   # the refusal comes before the kit is asked for
    if tokens[0] == "$PYTHON_EXE":
        tokens = [spec.python_exe()] + tokens[1:]
    elif prog == "pitail":
        tokens = [str(spec.engine_binary())] + tokens[1:]
    p = subprocess.run(tokens, cwd=ROOT, env=env, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                       stdin=subprocess.DEVNULL)
    return prog, p.returncode, p.stdout


class NoFaultSwitch(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        if not spec.engine_binary().is_file():
            raise AssertionError(f"no engine binary {spec.engine_binary()}: make engine")
        if RUN.exists():
            shutil.rmtree(RUN)
        RUN.mkdir(parents=True)

    def refused(self, tokens, said_switch):
        out = pathlib.Path(tempfile.mkdtemp(prefix="out_", dir=RUN))
        prog, rc, text = run_refused(tokens, out)
        self.assertNotEqual(rc, 0, f"{' '.join(tokens)} ran:\n{text[-1500:]}")
        self.assertIn(SAYS[prog].format(said_switch), text, f"{' '.join(tokens)}:\n{text[-1500:]}")
        self.assertEqual(sorted(p.name for p in out.iterdir()), [], f"{' '.join(tokens)} wrote into {out}")
        return text

    def test_case_commands_refused(self):
        cmds, _ = case_commands()
        self.assertGreaterEqual(len(cmds), 3, f"{CASE}: fewer commands than it had")
        for tokens, alts in cmds:
            opt, value = switch(tokens)
            for v in [value] + [a for a in alts if a != value]:
                if v not in patched.FAULTS:
                    self.fail(f"{CASE.name}: {v!r} is not a planted fault's name")
                run = [v if t == value else (f"{opt}={v}" if t == f"{opt}={value}" else t) for t in tokens]
                with self.subTest(command=" ".join(run)):
                    self.refused(run, opt)

    def test_run_engine_takes_no_fault(self):
        _, funcs = case_commands()
        self.assertTrue(funcs, f"{CASE.name}: no `pitail_lib.<function>` takes no `<arg>` line")
        tree = ast.parse((ROOT / "pcell" / "pitail_lib.py").read_text())
        defs = {n.name: n for n in tree.body if isinstance(n, ast.FunctionDef)}
        for fn, arg in funcs:
            self.assertIn(fn, defs, f"pitail_lib has no {fn}")
            a = defs[fn].args
            names = [x.arg for x in a.posonlyargs + a.args + a.kwonlyargs]
            self.assertNotIn(arg, names, f"pitail_lib.{fn} takes {arg}")
            self.assertIsNone(a.kwarg, f"pitail_lib.{fn} takes **{a.kwarg.arg if a.kwarg else ''}")

    def test_other_former_switches_refused(self):
        for k, line in enumerate(MORE):
            with self.subTest(command=line):
                self.refused(shlex.split(line), MORE_SWITCH[k])


if __name__ == "__main__":
    unittest.main()
