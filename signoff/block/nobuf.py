"""No-buffer check of a block: the resizer left the CML nets and vbias alone.

    openroad -python -exit -no_init signoff/block/nobuf.py --odb 6_final.odb \
        [--masters cml_buf_x1] [--min-insts 4]

Every net on a signal pin of a CML instance must connect only CML pins and top-level ports (no
buffer, no inverter, no other cell between them) and must carry the dont-touch flag that
tests/cases/block/keep_nets.tcl set before the first resizer step.
Ends with `PASS nobuf: ...` (exit 0) or `FAIL nobuf: ...` (exit 1).
"""
import odbargs

GATE = "nobuf"


def main(argv=None):
    ap = odbargs.parser(__doc__)

    def body():
        a = ap.parse_args(argv)
        block, _keep = odbargs.read_block(a.odb)
        masters = set(a.masters)
        insts = [i for i in block.getInsts() if i.getMaster().getName() in masters]
        nets = {}
        for inst in insts:
            for it in inst.getITerms():
                n = it.getNet()
                if n is not None and n.getSigType() not in ("POWER", "GROUND"):
                    nets[n.getName()] = n
        problems = []
        for name, n in sorted(nets.items()):
            others = [f"{it.getInst().getName()} ({it.getInst().getMaster().getName()}/{it.getMTerm().getName()})"
                      for it in n.getITerms() if it.getInst().getMaster().getName() not in masters]
            if others:
                problems.append(f"net {name}: non-CML cells on it: {', '.join(others)}")
            if not n.isDoNotTouch():
                problems.append(f"net {name}: not dont-touch")
        for s in problems:
            print("  " + s)
        if len(insts) < a.min_insts:
            raise odbargs.gatelib.GateFail(f"{len(insts)} instances of {sorted(masters)} (< {a.min_insts})")
        if problems:
            raise odbargs.gatelib.GateFail(f"{len(problems)} problem(s) on the {len(nets)} CML nets")
        return (f"{len(nets)} CML nets ({', '.join(sorted(nets))}) join only CML pins and ports, "
                f"all dont-touch")
    odbargs.main(GATE, body)


if __name__ == "__main__":
    main()
