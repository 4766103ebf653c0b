* Two cml_buf_x1 in a chain: stage 1 drives stage 2 straight (outp -> inp, outn -> inn).
* Written by hand. LVS reads cells/cml_buf_x1/cml_buf_x1.cdl, as shipped, before this file: the
* cell's substrate is VSS (its tie strips), so the stages need no substrate port.
.SUBCKT cml_buf_x1_chain2 inp inn outp outn vbias VDD VSS
X1 inp inn n1p n1n vbias VDD VSS cml_buf_x1
X2 n1p n1n outp outn vbias VDD VSS cml_buf_x1
.ENDS cml_buf_x1_chain2
