* cml_buf_x1 with its outputs crossed: MN1 and MN2 drains exchanged (an inverting buffer).
* A must-fail case of bench/function (tests/test_bench_function.py): stated non-inverting,
* one stage of it gives every bit complemented. Otherwise cells/cml_buf_x1/cml_buf_x1.cdl.
.SUBCKT cml_buf_x1 inp inn outp outn vbias VDD VSS
MN1 outp inp tail VSS sg13_lv_nmos w=4u l=130n ng=2 m=1
MN2 outn inn tail VSS sg13_lv_nmos w=4u l=130n ng=2 m=1
MT tail vbias VSS VSS sg13_lv_nmos w=4u l=260n ng=2 m=1
RL1 outn VDD VSS rppd w=1u l=5.32u b=0 m=1
RL2 outp VDD VSS rppd w=1u l=5.32u b=0 m=1
.ENDS cml_buf_x1
