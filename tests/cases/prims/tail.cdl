* tail -- Pitail primitive at its defaults (w=4u l=0.26u ng=2; net d=tail). Written by hand from
*   the circuit, not from the layout: one NMOS, drain tail, gate on the vbias rail, source and
*   bulk on VSS.
*   Ports: the nets that reach a device. The cell also labels the rails and the vbias rail, but
*   the kit LVS drops a labelled net that reaches no device (VDD), so they are no ports here.
.SUBCKT tail tail vbias VSS
MT tail vbias VSS VSS sg13_lv_nmos w=4u l=260n ng=2 m=1
.ENDS tail
