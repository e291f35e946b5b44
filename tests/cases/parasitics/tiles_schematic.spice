* tiles: a path capacitor over MIM.g drawn as two tiles in parallel, and a grounded one of one tile
.subckt tiles A B VSS
XCF_0 A B cap_cmim w=55u l=55u
XCF_1 A B cap_cmim w=55u l=55u
XCG A VSS cap_cmim w=20u l=20u
.ends tiles
