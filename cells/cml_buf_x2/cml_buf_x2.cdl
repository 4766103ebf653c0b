* cml_buf_x2 -- CML buffer, drive 2. Written by hand from the circuit, not from the layout.
*   NMOS differential pair (MN1, MN2) on a tail source (MT) biased from vbias,
*   rppd loads (RL1, RL2) to VDD. inp high -> outn low, outp high.
*   The substrate is tied to VSS by the cell's tie strips on its VSS rails, as in the kit's own
*   cells: NMOS bulks and the rppd substrate terminal are VSS, so this one netlist serves the
*   cell alone and the cell in a block.
.SUBCKT cml_buf_x2 inp inn outp outn vbias VDD VSS
MN1 outn inp tail VSS sg13_lv_nmos w=8u l=130n ng=4 m=1
MN2 outp inn tail VSS sg13_lv_nmos w=8u l=130n ng=4 m=1
MT tail vbias VSS VSS sg13_lv_nmos w=8u l=260n ng=4 m=1
RL1 outn VDD VSS rppd w=2u l=5.32u b=0 m=1
RL2 outp VDD VSS rppd w=2u l=5.32u b=0 m=1
.ENDS cml_buf_x2
