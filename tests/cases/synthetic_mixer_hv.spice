* Synthetic hv mixer for the tests of its benches: the headroom nets are
* held by sources at the parameters dn1, dn2, cn1 and cn2, and RFP less
* RFN carries an LO tone of lo and a 2LO tone of lo2, in V peak.
.param dn1=0.4 dn2=0.5 cn1=0.9 cn2=0.7 lo=0 lo2=0
.subckt mixer_hv VDD VSS IFP IFN LOP LON RFP RFN IBIAS
RSUP VDD VSS 5k
RBIAS IBIAS VSS 50k
VDN1 DN1 VSS {dn1}
VDN2 DN2 VSS {dn2}
VCN1 CN1 VSS {cn1}
VCN2 CN2 VSS {cn2}
VONE ONE VSS sin(0 {lo/2} 2.1e9)
VTWO TWO VSS sin(0 {lo2/2} 4.2e9)
BRP RFP VSS V = v(one) + v(two)
BRN RFN VSS V = -v(one) - v(two)
.ends mixer_hv
