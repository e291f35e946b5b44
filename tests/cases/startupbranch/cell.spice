* bias reference and start-up branch of npath_gm alone, schematic style, for the start-up branch study
.subckt npath_gm INP INN OUTP OUTN LO0 LO1 LO2 LO3 VDD VSS
XMB1 n1 n1 VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1
XMB2 p1 n1 sb VSS sg13_lv_nmos w=16u l=0.5u ng=4
XRB sb VSS VSS rppd w=0.5u l=10u b=0
XMB3 p1 p1 VDD VDD sg13_lv_pmos w=64u l=0.5u ng=4
XMB4 n1 p1 VDD VDD sg13_lv_pmos w=64u l=0.5u ng=4
XMS1 p1 st VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMS2 st VSS VDD VDD sg13_lv_pmos w=0.3u l=10u ng=1
XMS3 st n1 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1
.ends npath_gm
