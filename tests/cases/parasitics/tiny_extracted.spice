* tiny, written in the form that Magic writes an extraction
.subckt tiny IN OUT VDD VSS
X0 OUT__d1 g__f1 VSS__s1 VSS__b sg13_lv_nmos ad=1p pd=4.4u as=1p ps=4.4u w=2u l=0.13u pre_layout=0
X1 VSS__s1 g__f2 OUT__d2 VSS__b sg13_lv_nmos ad=1p pd=4.4u as=1p ps=4.4u w=2u l=0.13u pre_layout=0
X2 VSS__s1 VSS__s1 VSS__s1 VSS__b sg13_lv_nmos ad=1p pd=4.4u as=0 ps=0 w=2u l=0.13u pre_layout=0
X3 g__c IN__c cap_cmim l=9.99999u w=9.99999u
X4 g__r VSS__r VSS__b rhigh l=8u w=0.5u postsim=1
X5 VDD__r net_7_1__a VSS__b rsil l=10u w=0.5u postsim=1
X6 OUT__r net_7_1__b VSS__b rsil l=10u w=0.5u postsim=1
Rw0 g__c g__n 100
Rw1 g__n g__f1 200
Rw2 g__c g__f1 420
Rw3 g__n g__f2 50
Rw4 g__r g__c 40
Rw5 OUT OUT__d1 10
Rw6 OUT__d1 OUT__d2 20
Rw7 OUT OUT__r 30
Rw8 VDD VDD__r 5
Rw9 IN IN__c 7
Rw10 net_7_1__a net_7_1__b 12
Rw11 VSS VSS__s1 1
Rw12 VSS VSS__b 2
Rw13 VSS VSS__r 3
Rfloat0 net_9_9 0 1e15
Cw0 g__c VSS 2e-15
Cw1 g__n 0 1e-15
Cw2 g__f1 OUT__d1 0.5f
Cw3 OUT__d2 g__f2 2e-16
Cw4 OUT__r VDD__r 3e-16
Cw5 g__r g__c 1e-15
Cw6 OUT VSS__s1 4e-15
Cw7 net_9_9 OUT 1e-16
Cw8 net_9_9 VSS 6e-16
.ends tiny
