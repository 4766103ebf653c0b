"""Verilog view vs the analog bench: the same PRBS7 bits out of Icarus as out of ngspice.

    $PYTHON_EXE signoff/views_bits.py --cell C --rate R --bits-dir BENCHDIR --out DIR
                                      [--view views/C.v]

Simulates the Verilog view in Icarus (iverilog, vvp) the way bench/run_bench.py simulates the
netlist: the PRBS7 of bench/prbs.spec_bits() at R Gb/s (bit k holds from k*UI to (k+1)*UI),
source -> driver -> DUT -> load, three copies of the cell. The DUT output is decoded at bit
centres plus the model's latency (driver + DUT, each the mean of its rise and fall delays of the
inp arcs): outp = 1, outn = 0 is a 1, outp = 0, outn = 1 a 0, anything else (x, equal outputs)
a miss. Writes DIR/vbits_<R>.txt (one bit a line, as the bench's) and compares it bit by bit
with BENCHDIR/bits_<R>.txt (written by bench/run_bench.py: one 0/1 a line, one line per bit of
spec_bits(), decoded from the DUT's differential output). Exit 0 when they are equal.
"""
import argparse
import json
import pathlib
import subprocess
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import views_lib as vl  # noqa: E402
import views_verilog  # noqa: E402
import gatelib  # noqa: E402
import prbs  # noqa: E402  (bench/prbs.py)

GATE = "views_bits"


def rate_tag(rate):
    return f"{rate:g}"      # as bench/run_bench.py names its files


def testbench(cell, bits, ui_ps, latency_ps):
    n = len(bits)
    init = "\n".join(f"    bits[{k}] = 1'b{b};" for k, b in enumerate(bits))
    return f"""`timescale 1ps/1fs
module tb;
  reg src_p, src_n;
  wire ip, in_, op, on, lp, ln;
  reg bits [0:{n - 1}];
  integer k, m, f;
  {cell} drv (.inp(src_p), .inn(src_n), .outp(ip), .outn(in_), .vbias(1'b0), .VDD(), .VSS());
  {cell} dut (.inp(ip), .inn(in_), .outp(op), .outn(on), .vbias(1'b0), .VDD(), .VSS());
  {cell} ld  (.inp(op), .inn(on), .outp(lp), .outn(ln), .vbias(1'b0), .VDD(), .VSS());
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
  // DUT output at bit centres plus the latency
  initial begin
    f = $fopen("vbits.txt", "w");
    #({0.5 * ui_ps + latency_ps:.6f});
    for (m = 0; m < {n}; m = m + 1) begin
      if (op === 1'b1 && on === 1'b0) $fdisplay(f, "1");
      else if (op === 1'b0 && on === 1'b1) $fdisplay(f, "0");
      else $fdisplay(f, "x");
      #({ui_ps:.6f});
    end
    $fclose(f);
    $finish;
  end
endmodule
"""


def simulate(view, cell, rate, out):
    out = pathlib.Path(out)
    d = views_verilog.view_delays(pathlib.Path(view).read_text())
    stage = 0.5 * (d["D_INP_OUTP_RISE"] + d["D_INP_OUTP_FALL"])
    latency = 2 * stage
    ui = 1000.0 / rate
    bits = prbs.spec_bits()
    tb = out / f"tb_{rate_tag(rate)}.v"
    tb.write_text(testbench(cell, bits, ui, latency))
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


def read_bits(path):
    return pathlib.Path(path).read_text().split()


def compare(vbits, abits):
    """[] when equal, else the misses (length, first differing bits)."""
    if len(vbits) != len(abits):
        return [f"{len(vbits)} Verilog bits, {len(abits)} analog bits"]
    diff = [k for k, (a, b) in enumerate(zip(vbits, abits)) if a != b]
    if diff:
        return [f"{len(diff)} bits differ, first at bit {diff[0]} (Verilog {vbits[diff[0]]}, "
                f"analog {abits[diff[0]]}); bits {diff[:10]}"]
    return []


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--cell", required=True)
    ap.add_argument("--rate", required=True, help="Gb/s, or 'max': the bench's maximum data rate (results.json)")
    ap.add_argument("--bits-dir", required=True, help="bench/run_bench.py --out folder")
    ap.add_argument("--out", required=True)
    ap.add_argument("--view")
    a = ap.parse_args(argv)
    view = pathlib.Path(a.view or vl.VIEWS / f"{a.cell}.v")
    t0 = time.monotonic()
    try:
        if a.rate == "max":
            res = pathlib.Path(a.bits_dir) / "results.json"
            if not res.is_file():
                raise gatelib.GateFail(f"no {res} (run bench/run_bench.py first)")
            a.rate = json.loads(res.read_text())["max_rate_gbps"]
            if a.rate is None:
                raise gatelib.GateFail(f"{res}: no passing data rate")
        a.rate = float(a.rate)
        out = gatelib.run_dir(a.out)
        abits_file = pathlib.Path(a.bits_dir) / f"bits_{rate_tag(a.rate)}.txt"
        if not abits_file.is_file():
            raise gatelib.GateFail(f"no analog bits {abits_file} (run bench/run_bench.py first)")
        vbits, bits, lat = simulate(view, a.cell, a.rate, out)
        abits = read_bits(abits_file)
        misses = compare(vbits, abits)
        if misses:
            ref = [str(b) for b in bits]
            note = ("; the Verilog bits are the PRBS" if vbits == ref else
                    "; the Verilog bits are not the PRBS either")
            raise gatelib.GateFail(f"{view} at {a.rate:g} Gb/s vs {abits_file}: " + "; ".join(misses) + note)
    except gatelib.GateFail as e:
        gatelib.say_fail(GATE, f"{e} [{time.monotonic() - t0:.1f} s]")
        return 1
    gatelib.say_pass(GATE, f"{view} at {a.rate:g} Gb/s: {len(vbits)} bits equal {abits_file} "
                     f"(model latency {lat:.2f} ps) [{time.monotonic() - t0:.1f} s]")
    return 0


if __name__ == "__main__":
    sys.exit(main())
