* load_pair -- Pitail primitive at its defaults (w=1u l=5.32u; nets a1=outn a2=outp b=VDD).
*   Written by hand from the circuit, not from the layout: two straight rppd (b=0), RL1 from
*   outn to VDD, RL2 from outp to VDD; substrate terminal on VSS (the template's tie strips).
*   Ports: the nets that reach a device. The cell also labels the rails and the vbias rail, but
*   the kit LVS drops a labelled net that reaches no device (vbias), so they are no ports here.
.SUBCKT load_pair outn outp VDD VSS
RL1 outn VDD VSS rppd w=1u l=5.32u b=0 m=1
RL2 outp VDD VSS rppd w=1u l=5.32u b=0 m=1
.ENDS load_pair
