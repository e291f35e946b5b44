* Lines of the npath_gm schematic around vbp, gpp and gpn
.subckt npath_gm INP INN OUTP OUTN LO0 LO1 LO2 LO3 VDD VSS
XRSP OUTP cm VSS rhigh w=0.5u l=11u b=0
XRSN OUTN cm VSS rhigh w=0.5u l=11u b=0
XRV1 VDD vref VSS rhigh w=0.5u l=16u b=0
XRV2 vref VSS VSS rhigh w=0.5u l=22u b=0
XMA1 da cm tl VSS sg13_lv_nmos w=32u l=0.5u ng=4
XMA2 VDD vref tl VSS sg13_lv_nmos w=32u l=0.5u ng=4
XMAT tl n1 VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1
XMA4 da da VDD VDD sg13_lv_pmos w=16u l=0.5u ng=2
XMA5 vbp da VDD VDD sg13_lv_pmos w=48u l=0.5u ng=6
XRAS vbp VSS VSS rhigh w=0.5u l=1.1u b=0
XMA3 vbp vbp VDD VDD sg13_lv_pmos w=0.72u l=0.2u ng=1
XCPP gpp INP cap_cmim w=36u l=36u
XCPN gpn INN cap_cmim w=36u l=36u
XRBPP gpp vbp VSS rhigh w=0.5u l=30u b=0
XRBPN gpn vbp VSS rhigh w=0.5u l=30u b=0
XM5 OUTP gpp VDD VDD sg13_lv_pmos w=80u l=0.2u ng=4
XM6 OUTN gpn VDD VDD sg13_lv_pmos w=80u l=0.2u ng=4
.ends npath_gm
