* Two cml_buf_x1 in a chain: stage 1 drives stage 2 straight (outp -> inp, outn -> inn).
* Written by hand. LVS reads cells/cml_buf_x1/cml_buf_x1.cdl before this file, with `sub!`
* added to its .SUBCKT line: inside a hierarchy the cell's substrate is a port (the stages share
* it), which it is not when the cell stands alone.
.SUBCKT cml_buf_x1_chain2 inp inn outp outn vbias VDD VSS
X1 inp inn n1p n1n vbias VDD VSS sub! cml_buf_x1
X2 n1p n1n outp outn vbias VDD VSS sub! cml_buf_x1
.ENDS cml_buf_x1_chain2
