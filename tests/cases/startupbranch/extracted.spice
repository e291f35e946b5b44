* npath_gm, extracted style: split nets, MS1 in two fingers (one drawn source first), a continuation line
.subckt npath_gm INP INN OUTP OUTN LO0 LO1 LO2 LO3 VDD VSS
X0 n1__a_1t0 n1__a_1t1 VSS__label4xt0 VSS__label4xt1 sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X1 sb__a_2t0 n1__a_1t2 p1__a_3t0 VSS__label4xt2 sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X2 p1__a_3t1 st VSS__label4xt3 VSS__label4xt4 sg13_lv_nmos ad=0.34p pd=2.68u
+ as=0.34p ps=2.68u w=0.5u l=0.13u pre_layout=0
X3 VSS__label4xt5 st p1__a_3t2 VSS__label4xt6 sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=0.5u l=0.13u pre_layout=0
X4 VDD__label5xt0 p1 n1__a_1t3 VDD__label5xt1 sg13_lv_pmos ad=3.04p pd=16.38u as=3.04p ps=16.38u w=16u l=0.5u pre_layout=0
X5 st__a_4t0 n1 VSS__label4xt7 VSS__label4xt8 sg13_lv_nmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.13u pre_layout=0
X6 sb__a_2t1 VSS__label4xt9 VSS__label4xt10 rppd l=10u w=0.5u postsim=1
Rw0 p1 p1__a_3t0 57.2
Rw1 p1 p1__a_3t1 116.1
Rw2 p1 p1__a_3t2 118.9
Rw3 n1 n1__a_1t0 44.9
Rw4 st st__a_4t0 45.7
C0 p1 VSS 1.2f
C1 n1 st 0.3f
.ends npath_gm
