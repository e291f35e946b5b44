* tiles, written in the form that Magic writes an extraction
.subckt tiles A B VSS
X0 A__t2 B__p cap_cmim l=55u w=55u
X1 A__t1 B__p cap_cmim l=54.99999u w=54.99999u
X2 A__g VSS__g cap_cmim l=20u w=20u
Rw0 A A__t1 0.5
Rw1 A__t1 A__t2 0.2
Rw2 A__t1 A__g 1.5
Rw3 B B__p 0.3
Rw4 VSS VSS__g 0.4
Cw0 A__t1 B__p 2e-15
.ends tiles
