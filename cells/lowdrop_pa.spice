* lowdrop_pa: parallel amplifier of the 0.1 V dropout version, one native pair with both halves
* mirrored into VP
* The first version's lvt pfet pair leaves its tail tens of mV at VIN = 1.3 V on ss_cold; a
* native nfet pair sits near its 0.5 V inputs and leaves its nfet tail 0.4 V or more.
.subckt lowdrop_pa VIN VSS NB VFB VREF2 VP

* tail, 10 uA, one unit of the bias diode
XMT tail NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=8.58 ps=8.58

* input pair, native, two halves a side, drawn as A B B A between dummies
* 4 um at L = 0.5 is one of the native device's bins
XMI1A da VREF2 tail VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=4.58 ps=4.58
XMI1B da VREF2 tail VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=4.58 ps=4.58
XMI2A db VFB tail VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=4.58 ps=4.58
XMI2B db VFB tail VSS sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 as=1.16 pd=4.58 ps=4.58

* lvt PMOS diodes
* 20/1 takes about 0.73 V at 5 uA on ss_cold, which leaves the pair's drains 0.15 V over its
* source; a longer L would take the pair out of saturation there
XMDA da da VIN VIN sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=20.58 ps=20.58
XMDB db db VIN VIN sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=20.58 ps=20.58

* VFB half sourced into VP
XMOB VP db VIN VIN sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=20.58 ps=20.58

* VREF2 half turned down through an nfet mirror and sunk from VP
* L of 4 on the nfet mirror, because its current noise reaches VP directly above 100 kHz
XMNA nmir da VIN VIN sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=20.58 ps=20.58
XMND nmir nmir VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=8.58 ps=8.58
XMOA VP nmir VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=8.58 ps=8.58

.ends lowdrop_pa
