* cml_buf_x1 -- CML buffer, drive 1. Written by hand from the circuit, not from the layout.
*   NMOS differential pair (MN1, MN2) on a tail source (MT) biased from vbias,
*   rppd loads (RL1, RL2) to VDD, two substrate ties (RT1, RT2), one each side of the axis.
*   inp high -> outn low, outp high.
.SUBCKT cml_buf_x1 inp inn outp outn vbias VDD VSS
MN1 outn inp tail sub! sg13_lv_nmos w=4u l=130n ng=2 m=1
MN2 outp inn tail sub! sg13_lv_nmos w=4u l=130n ng=2 m=1
MT tail vbias VSS sub! sg13_lv_nmos w=4u l=260n ng=2 m=1
RL1 outn VDD sub! rppd w=1u l=5.32u b=0 m=1
RL2 outp VDD sub! rppd w=1u l=5.32u b=0 m=1
RT1 VSS sub! ptap1 A=0.6084p P=3.12u
RT2 VSS sub! ptap1 A=0.6084p P=3.12u
.ENDS cml_buf_x1
