* small cell for the loss split: a gate feed, a coupling cap to the output and a reference resistor in two pieces
.subckt cell OUT VDD VSS
XM1 OUT a VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XR1 a b VSS rppd w=0.5u l=4u b=0
XC1 b OUT cap_cmim w=10u l=10u
XRBS b VDD VSS rppd w=0.5u l=8u b=0
.ends cell
