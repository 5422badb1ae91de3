* Extracted PA driver for the input test: INP 3.5 fF, INN 4.2 fF
.subckt padriver VDD VSS INP INN OUT IBIAS
C0 INP VSS 2f
C1 INP INN 0.5f
C2 INN VSS 3.2f
C3 INP__1 INP 4f
C4 INN__2 GN 0.5f
C5 INP__3 GP 1f
C6 GP VSS 9f
.ends padriver
