* ldo_pa: parallel amplifier, one lvt pair with both halves mirrored into VP
.subckt ldo_pa VIN VSS PB VFB VREF2 VP

* tail, 10 uA from the PMOS bias line
XMT tail PB VIN VIN sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58

* input pair
* lvt so the tail stays saturated with 0.5 V inputs on a 1.6 V supply
* two halves a side, drawn as A B B A between dummies
XMI1A da VREF2 tail VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
XMI1B da VREF2 tail VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
XMI2A db VFB tail VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
XMI2B db VFB tail VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58

* NMOS diodes
* L of 4 on the mirrors, because their current noise reaches VP directly above 100 kHz
XMDA da da VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=8.58 ps=8.58
XMDB db db VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=8.58 ps=8.58

* VFB half sinks from VP
XMOB VP db VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=8.58 ps=8.58

* VREF2 half turned up through a PMOS mirror and sourced into VP
XMNA pmir da VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=8.58 ps=8.58
XMPD pmir pmir VIN VIN sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=16.58 ps=16.58
XMOA VP pmir VIN VIN sky130_fd_pr__pfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=16.58 ps=16.58

.ends ldo_pa
