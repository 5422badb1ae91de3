* Extracted LO buffer for the output line test: LOP 3 fF, LON 3.8 fF
.subckt lobuf VDD VSS LOIN LOP LON IBIAS
C0 LOP VSS 2f
C1 LOP LON 1f
C2 LON VSS 2.5f
C3 LOP__1 LOP 4f
C4 LON__2 X3N 0.3f
C5 X3P VSS 9f
.ends lobuf
