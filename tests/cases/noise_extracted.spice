* Extracted-style mixer for the noise source tests
.subckt mixer VDD VSS IFP IFN LOP LON RFP RFN IBIAS
X0 dn1__a_1t2 IFP__label2xt8 VSS__label0xt1 VSS__label0xt2 sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=3.61u
+ l=2u pre_layout=0
X1 VSS__label0xt3 IFP__label2xt9 dn1 VSS__label0xt2 sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=3.61u l=2u pre_layout=0
X2 RFP__label6xt0 LOP dn1__a_1t4 VSS sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=4.34u l=0.13u pre_layout=0
X3 VSS__label0xt5 VSS__label0xt6 VSS__label0xt7 VSS sg13_lv_nmos ad=1p pd=5u as=0 ps=0 w=4.34u l=0.13u pre_layout=0
X4 RFP__label6xt1 VDD__label1xt3 VSS rppd l=5.57u w=1u postsim=1
X5 gp1__a_2t1 IFN cap_cmim l=30u w=30u
Rw0 IBIAS IBIAS__label8xt2 43.6252
Rw1 dn1 dn1__a_1t2 0.5
Rfloat0 nfloat VSS 1e15
C0 dn1 VSS 1.5f
.ends
