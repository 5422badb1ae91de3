* Extracted-style mixer with known pair capacitances for the symmetry tests
.subckt mixer VDD VSS IFP IFN LOP LON RFP RFN IBIAS
C0 LOP__label4xt0 VSS 10f
C1 LOP LON__label5xn0 2e-15
C2 LON VSS 12f
C3 LOP__label4xt3 RFP 0.3f
C4 LON RFN__label7xt1 0.25f
C5 LOP RFN 0.1f
C6 LON RFP 0.15f
C7 RFP VSS 20f
C8 RFN__label7xt2 VSS 19f
C9 RFP RFN 1f
C10 LOP LOP__label4xt2 5f
Rw0 LOP LOP__label4xt3 10
X0 RFP LOP dn1 VSS sg13_lv_nmos w=4.34u l=0.13u
.ends
