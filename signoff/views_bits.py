"""Verilog view vs the analog bench and the source: one stage, the PRBS7 bits, the stated polarity.

    $PYTHON_EXE signoff/views_bits.py --cell C --rate R --bits-dir BENCHDIR --out DIR
                                      [--view views/C.v]

Simulates ONE instance of the Verilog view in Icarus (iverilog, vvp), driven the way
bench/run_bench.py drives the first copy of its row: the ideal source with the PRBS7 of
bench/prbs.spec_bits() at R Gb/s (bit k holds from k*UI to (k+1)*UI). No load: a Verilog
instance does not load its driver (the delays are the Liberty's at the spec [sta] load). The
outputs are decoded at bit centres plus that one stage's latency (the mean of the view's
D_INP_OUTP_RISE and D_INP_OUTP_FALL): outp = 1, outn = 0 is a 1, outp = 0, outn = 1 a 0,
anything else (x, equal outputs) a miss. Writes DIR/vbits_<R>.txt (one bit a line) and compares
it bit by bit with
  (a) the analog bits BENCHDIR/bits_<R>.txt (bench/run_bench.py: one cell driven by the ideal
      source, 1 when outp > outn at the sampling instant, one line per bit of spec_bits()), and
  (b) the source bits at the cell's stated polarity (cells/C/datasheet.toml `polarity`:
      non-inverting: the bits; inverting: their complement).
Exit 0 when both are equal; a miss names (a) or (b). One stage, not two: a driver and a DUT
that both invert give back the source bits, so an inverting model would pass a two-stage check.
"""
import json
import math
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import views_lib as vl  # noqa: E402
import views_verilog  # noqa: E402
import gatelib  # noqa: E402
import prbs  # noqa: E402  (bench/prbs.py)

GATE = "views_bits"


def rate_tag(rate):
    return f"{rate:g}"      # as bench/run_bench.py names its files


def testbench(cell, bits, ui_ps, latency_ps, stages=1):
    """The source drives `stages` instances in a chain (the gate: one, `drv`); the last one's
    outputs are decoded."""
    n = len(bits)
    init = "\n".join(f"    bits[{k}] = 1'b{b};" for k, b in enumerate(bits))
    names = ["drv"] + [f"s{i}" for i in range(1, stages)]
    nets = [("src_p", "src_n")] + [(f"{m}_p", f"{m}_n") for m in names]
    insts = "\n".join(f"  {cell} {m} (.inp({ip}), .inn({in_}), .outp({op}), .outn({on}), "
                      f".vbias(1'b0), .VDD(), .VSS());"
                      for m, (ip, in_), (op, on) in zip(names, nets, nets[1:]))
    op, on = nets[-1]
    return f"""`timescale 1ps/1fs
module tb;
  reg src_p, src_n;
  wire {", ".join(w for pn in nets[1:] for w in pn)};
  reg bits [0:{n - 1}];
  integer k, m, f;
{insts}
  initial begin
{init}
  end
  // source: bit k from k*UI to (k+1)*UI
  initial begin
    for (k = 0; k < {n}; k = k + 1) begin
      src_p = bits[k];
      src_n = ~bits[k];
      #({ui_ps:.6f});
    end
  end
  // the last stage's outputs at bit centres plus the latency
  initial begin
    f = $fopen("vbits.txt", "w");
    #({0.5 * ui_ps + latency_ps:.6f});
    for (m = 0; m < {n}; m = m + 1) begin
      if ({op} === 1'b1 && {on} === 1'b0) $fdisplay(f, "1");
      else if ({op} === 1'b0 && {on} === 1'b1) $fdisplay(f, "0");
      else $fdisplay(f, "x");
      #({ui_ps:.6f});
    end
    $fclose(f);
    $finish;
  end
endmodule
"""


def simulate(view, cell, rate, out, stages=1):
    """(Verilog bits, source bits, latency ps) of `stages` instances (the gate: 1)."""
    out = pathlib.Path(out)
    d = views_verilog.view_delays(gatelib.read_input(view, "Verilog view"))
    need = ("D_INP_OUTP_RISE", "D_INP_OUTP_FALL")
    if any(k not in d or not math.isfinite(d[k]) for k in need):
        raise gatelib.GateFail(f"Verilog view {view}: no finite {' / '.join(need)} parameters (cut short?)")
    latency = stages * 0.5 * (d["D_INP_OUTP_RISE"] + d["D_INP_OUTP_FALL"])
    ui = 1000.0 / rate
    bits = prbs.spec_bits()
    tb = out / f"tb_{rate_tag(rate)}.v"
    tb.write_text(testbench(cell, bits, ui, latency, stages))
    vvp = out / f"tb_{rate_tag(rate)}.vvp"
    log = out / f"icarus_{rate_tag(rate)}.log"
    rc, _ = gatelib.run(["iverilog", "-g2012", "-o", vvp, tb, pathlib.Path(view).resolve()], log)
    if rc != 0:
        raise gatelib.GateFail(f"iverilog failed, see {log}")
    rc, _ = gatelib.run(["vvp", "-n", vvp.resolve()], out / f"vvp_{rate_tag(rate)}.log", cwd=out)
    if rc != 0:
        raise gatelib.GateFail(f"vvp failed, see {out}")
    got = (out / "vbits.txt").read_text().split()
    dst = out / f"vbits_{rate_tag(rate)}.txt"
    dst.write_text("".join(f"{b}\n" for b in got))
    (out / "vbits.txt").unlink()
    return got, bits, latency


def source_bits(bits, pol):
    """The source bits as one stage of stated polarity pol gives them (strings)."""
    return [str(views_verilog.out_bit(b, pol)) for b in bits]


def read_bits(path):
    """The bits of a bits file (one 0 or 1 a line); GateFail naming it when it is missing, empty or
    holds anything else."""
    bits = gatelib.read_input(path, "bits file").split()
    bad = [k for k, b in enumerate(bits) if b not in ("0", "1")]
    if bad:
        raise gatelib.GateFail(f"bits file {path}: line {bad[0] + 1} is {bits[bad[0]]!r}, not 0 or 1")
    return bits


def compare(vbits, ref, what="analog"):
    """[] when equal, else the misses (length, first differing bits)."""
    if len(vbits) != len(ref):
        return [f"{len(vbits)} Verilog bits, {len(ref)} {what} bits"]
    diff = [k for k, (a, b) in enumerate(zip(vbits, ref)) if a != b]
    if diff:
        return [f"{len(diff)} bits differ, first at bit {diff[0]} (Verilog {vbits[diff[0]]}, "
                f"{what} {ref[diff[0]]}); bits {diff[:10]}"]
    return []


def main(argv=None):
    ap = gatelib.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--cell", required=True)
    ap.add_argument("--rate", required=True, help="Gb/s, or 'max': the bench's maximum data rate (results.json)")
    ap.add_argument("--bits-dir", required=True, help="bench/run_bench.py --out folder")
    ap.add_argument("--out", required=True)
    ap.add_argument("--view")

    def body():
        a = ap.parse_args(argv)
        view = pathlib.Path(a.view or vl.VIEWS / f"{a.cell}.v")
        if a.rate == "max":
            res = pathlib.Path(a.bits_dir) / "results.json"
            try:
                r = json.loads(gatelib.read_input(res, "bench results"))
                a.rate = r["max_rate_gbps"]
            except (ValueError, KeyError, TypeError) as e:
                raise gatelib.GateFail(f"bench results {res}: no max_rate_gbps ({type(e).__name__}: {e})") from None
            if not a.rate:
                raise gatelib.GateFail(f"{res}: no passing data rate")
        try:
            a.rate = float(a.rate)
        except (TypeError, ValueError):
            raise gatelib.GateFail(f"rate {a.rate!r} is not a number") from None
        if not (math.isfinite(a.rate) and a.rate > 0):
            raise gatelib.GateFail(f"rate {a.rate} is not a finite rate > 0")
        abits_file = pathlib.Path(a.bits_dir) / f"bits_{rate_tag(a.rate)}.txt"
        abits = read_bits(abits_file)
        gatelib.read_input(view, "Verilog view")
        try:
            pol = views_verilog.polarity(a.cell)
        except (ValueError, OSError) as e:
            raise gatelib.GateFail(str(e))
        out = gatelib.run_dir(a.out)
        vbits, bits, lat = simulate(view, a.cell, a.rate, out)
        misses = [f"(a) vs the analog bits {abits_file}: {m}" for m in compare(vbits, abits)]
        misses += [f"(b) vs the source at the stated polarity ({pol}, cells/{a.cell}/datasheet.toml): {m}"
                   for m in compare(vbits, source_bits(bits, pol), "source")]
        if misses:
            raise gatelib.GateFail(f"{view}, one stage at {a.rate:g} Gb/s: " + "; ".join(misses))
        return (f"{view}, one stage at {a.rate:g} Gb/s: {len(vbits)} bits equal (a) {abits_file} "
                f"and (b) the source at the stated polarity ({pol}) (stage latency {lat:.2f} ps)")
    gatelib.gate_main(GATE, body, needs_kit=False)


if __name__ == "__main__":
    main()
