* Synthetic PA driver with known capacitors at its inputs and known lines at
* its output, and a stub mixer
* INP and INN each hold a capacitor to VSS of cap_p and cap_n. OUT follows
* gain times the differential input, plus sines of amp_out at 2.45 GHz,
* amp_image at 1.75 GHz and amp_lo2 at 4.2 GHz, behind rout. The default of
* 1 mohm keeps the 50 ohm port from moving them.
.param cap_p=40f cap_n=30f gain=0.5 amp_out=10m amp_image=1m amp_lo2=0.5m rout=1m
.subckt padriver VDD VSS INP INN OUT IBIAS
CP INP VSS {cap_p}
CN INN VSS {cap_n}
BOUT O VSS V = gain*v(INP,INN) + amp_out*sin(2*pi*2.45e9*time) + amp_image*sin(2*pi*1.75e9*time) + amp_lo2*sin(2*pi*4.2e9*time)
ROUT O OUT {rout}
RDD VDD VSS 1k
RBIAS IBIAS VSS 10k
.ends padriver
.subckt mixer VDD VSS IFP IFN LOP LON RFP RFN IBIAS
RLP LOP VSS 5k
RLN LON VSS 5k
RDD VDD VSS 10k
RBIAS IBIAS VSS 10k
RIP IFP VSS 100
RIN IFN VSS 100
RRP RFP VSS 1k
RRN RFN VSS 1k
.ends mixer
