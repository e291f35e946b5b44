* tiny: a two-finger NMOS, its input cap, a gate bias resistor and a load drawn in two pieces
.subckt tiny IN OUT VDD VSS
XM1 OUT g VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XC1 g IN cap_cmim w=10u l=10u
XRB g VSS VSS rhigh w=0.5u l=8u b=0
XRL VDD OUT VSS rsil w=0.5u l=20u b=0
.ends tiny
