* lowdrop_buf: native source follower driving the 0.1 V dropout version's pass gate
.subckt lowdrop_buf VIN VSS EN NB VP VG

* follower
* native device, so VP sits close to VG; at 1.3 V and 10 mA VG is near 0.41 V on ss_cold
XMF VIN VP VG VSS sky130_fd_pr__nfet_03v3_nvt w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=42.3 ps=42.3

* follower sink, 6 units of the bias diode for 60 uA
* The lvt pass gate carries about 5.5 pF with its Miller share, against 1.5 pF in the first
* version. At 40 uA the follower's gm of 1.05 mS put the gate pole near 30 MHz; 60 uA moves it
* toward 40 MHz, so that it stays 15 times or more above a crossover near 2 MHz.
* VG of 0.41 V leaves the sink 0.27 V over its VDSAT on ss_cold.
XMS1 VG NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=8.58 ps=8.58
XMS2 VG NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=8.58 ps=8.58
XMS3 VG NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=8.58 ps=8.58
XMS4 VG NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=8.58 ps=8.58
XMS5 VG NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=8.58 ps=8.58
XMS6 VG NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=8.58 ps=8.58

* gate pull-up while disabled
* four times the first version's, for the larger gate
XMU VG EN VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=8.58 ps=8.58

.ends lowdrop_buf
