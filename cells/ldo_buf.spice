* ldo_buf: native source follower driving the pass gate
.subckt ldo_buf VIN VSS EN NB VP VG

* follower
* native device, so VP sits 0.02 to 0.29 V below VG and VG can rise close to VIN at light load
XMF VIN VP VG VSS sky130_fd_pr__nfet_03v3_nvt w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=42.3 ps=42.3

* follower sink, 4 units of the bias diode for 40 uA
* 40 uA on about 1.5 pF of pass gate puts the gate pole well above 30 MHz
XMS1 VG NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=8.58 ps=8.58
XMS2 VG NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=8.58 ps=8.58
XMS3 VG NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=8.58 ps=8.58
XMS4 VG NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=8.58 ps=8.58

* gate pull-up while disabled
XMU VG EN VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58

.ends ldo_buf
