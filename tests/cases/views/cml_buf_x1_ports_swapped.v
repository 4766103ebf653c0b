// MUST FAIL views_verilog --check: cells/cml_buf_x1/cml_buf_x1.v with outp and outn exchanged in
// the port list (a positional hookup swaps them). Nothing else differs.
// cml_buf_x1 -- behavioural model of the Pitail CML buffer, drive 1. Written by hand.
//
// A differential buffer: outp follows inp and outn follows inn while the inputs are a valid
// differential pair (inp = ~inn). The state is the input difference:
//   inp = 1, inn = 0  ->  outp = 1, outn = 0
//   inp = 0, inn = 1  ->  outp = 0, outn = 1
//   inp = inn (0/0 or 1/1, the instant between two complementary edges)  ->  outputs hold
//   an x or z on either input                                            ->  outputs x
// vbias, VDD and VSS are analog pins (tail bias, supply): the model ignores them.
//
// Delays: one figure per Liberty arc and output edge (related pin -> pin, rise/fall), in ps.
// An output change takes the delay of the arc from the input whose change completed the new
// differential state (if both inputs change in the same time step, the inp arc). Changes are
// scheduled as they come (transport delay), so unequal rise and fall delays stay exact.
// The defaults below are placeholders: views/cml_buf_x1.v is this file with the delays of the
// typ Liberty (views/cml_buf_x1_typ.lib) at the spec [sta] input transition and load, written by
// signoff/views_verilog.py. Keep the `parameter real D_...` lines one per line: the generator
// replaces their values.
`timescale 1ps/1fs

module cml_buf_x1 (inp, inn, outn, outp, vbias, VDD, VSS);
  input  inp, inn;
  output outp, outn;
  input  vbias;
  inout  VDD, VSS;

  parameter real D_INP_OUTP_RISE = 20.0;
  parameter real D_INP_OUTP_FALL = 20.0;
  parameter real D_INN_OUTP_RISE = 20.0;
  parameter real D_INN_OUTP_FALL = 20.0;
  parameter real D_INP_OUTN_RISE = 20.0;
  parameter real D_INP_OUTN_FALL = 20.0;
  parameter real D_INN_OUTN_RISE = 20.0;
  parameter real D_INN_OUTN_FALL = 20.0;

  reg outp_r, outn_r;
  reg last_inp, last_inn;
  reg from_inp;            // the change that completed the state came from inp
  assign outp = outp_r;
  assign outn = outn_r;

  initial begin
    outp_r = 1'bx;
    outn_r = 1'bx;
    last_inp = 1'bx;
    last_inn = 1'bx;
  end

  always @(inp or inn) begin
    from_inp = (inp !== last_inp);
    last_inp = inp;
    last_inn = inn;
    if (inp === 1'b1 && inn === 1'b0) begin
      outp_r <= #(from_inp ? D_INP_OUTP_RISE : D_INN_OUTP_RISE) 1'b1;
      outn_r <= #(from_inp ? D_INP_OUTN_FALL : D_INN_OUTN_FALL) 1'b0;
    end else if (inp === 1'b0 && inn === 1'b1) begin
      outp_r <= #(from_inp ? D_INP_OUTP_FALL : D_INN_OUTP_FALL) 1'b0;
      outn_r <= #(from_inp ? D_INP_OUTN_RISE : D_INN_OUTN_RISE) 1'b1;
    end else if ((inp === 1'b0 || inp === 1'b1) && inp === inn) begin
      // both inputs at one level: between two complementary edges, hold
    end else begin
      outp_r <= 1'bx;
      outn_r <= 1'bx;
    end
  end
endmodule
