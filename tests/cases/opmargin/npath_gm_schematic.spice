* Excerpt of the LVS netlist of npath_gm, the devices of the extracted excerpt
.subckt npath_gm INP INN OUTP OUTN LO0 LO1 LO2 LO3 VDD VSS
XMB3 p1 p1 VDD VDD sg13_lv_pmos w=64u l=0.5u ng=4
XMS1 p1 st VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XM1 c1p gp VSS VSS sg13_lv_nmos w=504u l=0.13u ng=28
XM3 OUTP vcas c1p VSS sg13_lv_nmos w=120u l=0.13u ng=6
XRDP VDD OUTP VSS rppd w=2u l=13u b=0
XM5 OUTP gpp VDD VDD sg13_lv_pmos w=80u l=0.2u ng=4
XS0N xn LO0 bn0 VSS sg13_lv_nmos w=32u l=0.13u ng=2
.ends npath_gm
