* Linear stand-in for the common-mode loop of npath_gm, two real poles
.subckt npath_gm INP INN OUTP OUTN LO0 LO1 LO2 LO3 VDD VSS
* bleed gates fed from vbp, as RBPP and RBPN with C_P
RBPP gpp vbp 1k
RBPN gpn vbp 1k
CPP gpp VSS 5p
CPN gpn VSS 5p
* bleeds into the output loads
G5 OUTP VSS gpp VSS 1m
G6 OUTN VSS gpn VSS 1m
RDP OUTP VSS 10k
RDN OUTN VSS 10k
COP OUTP VSS 15.9p
CON OUTN VSS 15.9p
* DC drive of the outputs, 10k 660u / (1 + 10) = 0.6 V with the loop closed
IOP VSS OUTP 660u
ION VSS OUTN 660u
* sense, steering and the vbp sink
RSP OUTP cm 100k
RSN OUTN cm 100k
GA VSS vbp cm VSS 1m
RAS vbp VSS 1k
* Steering pair and tail for the operating-point figures only. The gates
* follow cm through ideal buffers, so they load neither the loop nor its DC
* point. vref follows cm too and every drain sits at VDD, so the five pair
* fingers carry equal currents and MA1 (two of them) takes 2/5 of the tail.
* One finger of MA1 and one of MAT have drain and source swapped.
ECM cm__gate VSS cm VSS 1
EREF vref VSS cm VSS 1
VDA da VDD 0
VN1 n1 VSS 0.55
XMA1A da cm__gate tl VSS sg13_lv_nmos w=5u l=0.5u
XMA1B tl cm__gate da VSS sg13_lv_nmos w=5u l=0.5u
XMA2A VDD vref tl VSS sg13_lv_nmos w=5u l=0.5u
XMA2B tl vref VDD VSS sg13_lv_nmos w=5u l=0.5u
XMA2C VDD vref tl VSS sg13_lv_nmos w=5u l=0.5u
XMATA tl n1 VSS VSS sg13_lv_nmos w=2u l=0.5u
XMATB VSS n1 tl VSS sg13_lv_nmos w=2u l=0.5u
.ends npath_gm
