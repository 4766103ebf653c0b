* diff_pair -- Pitail primitive at its defaults (w=4u l=0.13u ng=2; nets g1=inp g2=inn d1=outn
*   d2=outp s=tail). Written by hand from the circuit, not from the layout: two NMOS, MN1 the
*   left device (gate inp, drain outn), MN2 its mirror image (gate inn, drain outp), sources
*   joined on tail. Bulks on VSS (the template's tie strips).
*   Ports: the nets that reach a device. The cell also labels the rails and the vbias rail, but
*   the kit LVS drops a labelled net that reaches no device (VDD, vbias), so they are no ports here.
.SUBCKT diff_pair inp inn outn outp tail VSS
MN1 outn inp tail VSS sg13_lv_nmos w=4u l=130n ng=2 m=1
MN2 outp inn tail VSS sg13_lv_nmos w=4u l=130n ng=2 m=1
.ENDS diff_pair
