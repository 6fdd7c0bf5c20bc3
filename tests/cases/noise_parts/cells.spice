* Common-source stage for the noise contributor tests
.subckt amp IN OUT BIAS VDD VSS
* input device, two fingers, the second drawn source first
X1 OUT IN VSS VSS nokit__nfet w=2 l=1
X2 VSS IN OUT VSS nokit__nfet w=2 l=1
* current sink and load
X3 OUT BIAS VSS VSS nokit__nfet w=1 l=4
X4 VDD OUT VSS nokit__res l=10
.ends
