* Synthetic mixer with known gain lines
.param phase=0

.subckt mixer VDD VSS IFP IFN LOP LON RFP RFN IBIAS
* terminate the IF in 200 ohm differential
RIP IFP VSS 100
RIN IFN VSS 100

* load the other pins
RDD VDD VSS 10k
RBIAS IBIAS VSS 10k
RLP LOP VSS 5k
RLN LON VSS 5k

* drive the outputs
* Each side carries half of the differential lines, 30 mV at 2.45 GHz, 6 mV at
* 1.75 GHz and 4 mV at 4.2 GHz, at the given phase. Common-mode lines at the
* same frequencies and differential lines at 0.35, 1.4, 2.1, 2.8, 3.85 and
* 4.55 GHz must not reach the readings.
BP RFP VSS V = 0.9
+ + 15e-3*sin(2*pi*2.45e9*time + phase) + 3e-3*sin(2*pi*1.75e9*time + phase) + 2e-3*sin(2*pi*4.2e9*time + phase)
+ + 20e-3*sin(2*pi*2.45e9*time) + 25e-3*sin(2*pi*1.75e9*time) + 50e-3*sin(2*pi*4.2e9*time)
+ + 5.5e-3*sin(2*pi*0.35e9*time) + 3.5e-3*sin(2*pi*1.4e9*time) + 4.5e-3*sin(2*pi*2.1e9*time)
+ + 6e-3*sin(2*pi*2.8e9*time) + 2.5e-3*sin(2*pi*3.85e9*time) + 4e-3*sin(2*pi*4.55e9*time)
BN RFN VSS V = 0.9
+ - 15e-3*sin(2*pi*2.45e9*time + phase) - 3e-3*sin(2*pi*1.75e9*time + phase) - 2e-3*sin(2*pi*4.2e9*time + phase)
+ + 20e-3*sin(2*pi*2.45e9*time) + 25e-3*sin(2*pi*1.75e9*time) + 50e-3*sin(2*pi*4.2e9*time)
+ - 5.5e-3*sin(2*pi*0.35e9*time) - 3.5e-3*sin(2*pi*1.4e9*time) - 4.5e-3*sin(2*pi*2.1e9*time)
+ - 6e-3*sin(2*pi*2.8e9*time) - 2.5e-3*sin(2*pi*3.85e9*time) - 4e-3*sin(2*pi*4.55e9*time)
.ends mixer
