* ldo_sink: switched 5 mA test sink with its 1:500 replica
.subckt ldo_sink VIN VSS NS SINK_ON VOUT VREP

* reference diode, the unit of the mirror
* 2/1 gives about 0.2 V overdrive at 10 uA, and L = 1 keeps the error from the 1.2 V drain near 3 %
XMD NS NS nsrc VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
* always-on copy of the unit switch, so the diode sees the same source drop as the sink
XSD nsrc VIN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58

* switch gate RC
* About 2 us with 340 kOhm, 5 pF and the switch gates. That gives a 1 us current edge, because
* the switches take up the current while the gate is only a few hundred mV past threshold.
XRON SINK_ON sw VSS sky130_fd_pr__res_high_po w=0.35 l=340
XCON sw VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* NS reservoir, 10 pF, placed over the mirror
* The sink's channel charge is drawn from NS as the switch closes. With the unit diode alone
* NS dips about 35 mV at tt, and this cap brings that near 20 mV.
XCNS NS VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* sink mirror, 500 units of 2/1 in ten slices of 50 fingers
XM0 VOUT NS src VSS sky130_fd_pr__nfet_01v8 w=100 l=1 nf=50 ad=29 as=29 pd=129 ps=129
XM1 VOUT NS src VSS sky130_fd_pr__nfet_01v8 w=100 l=1 nf=50 ad=29 as=29 pd=129 ps=129
XM2 VOUT NS src VSS sky130_fd_pr__nfet_01v8 w=100 l=1 nf=50 ad=29 as=29 pd=129 ps=129
XM3 VOUT NS src VSS sky130_fd_pr__nfet_01v8 w=100 l=1 nf=50 ad=29 as=29 pd=129 ps=129
XM4 VOUT NS src VSS sky130_fd_pr__nfet_01v8 w=100 l=1 nf=50 ad=29 as=29 pd=129 ps=129
XM5 VOUT NS src VSS sky130_fd_pr__nfet_01v8 w=100 l=1 nf=50 ad=29 as=29 pd=129 ps=129
XM6 VOUT NS src VSS sky130_fd_pr__nfet_01v8 w=100 l=1 nf=50 ad=29 as=29 pd=129 ps=129
XM7 VOUT NS src VSS sky130_fd_pr__nfet_01v8 w=100 l=1 nf=50 ad=29 as=29 pd=129 ps=129
XM8 VOUT NS src VSS sky130_fd_pr__nfet_01v8 w=100 l=1 nf=50 ad=29 as=29 pd=129 ps=129
XM9 VOUT NS src VSS sky130_fd_pr__nfet_01v8 w=100 l=1 nf=50 ad=29 as=29 pd=129 ps=129

* sink switch, 500 units of 1/0.15 in ten slices
* Short and wide, so it drops under 10 mV at 5 mA once the gate is a few hundred mV past threshold.
XS0 src sw VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=50 ad=14.5 as=14.5 pd=79 ps=79
XS1 src sw VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=50 ad=14.5 as=14.5 pd=79 ps=79
XS2 src sw VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=50 ad=14.5 as=14.5 pd=79 ps=79
XS3 src sw VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=50 ad=14.5 as=14.5 pd=79 ps=79
XS4 src sw VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=50 ad=14.5 as=14.5 pd=79 ps=79
XS5 src sw VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=50 ad=14.5 as=14.5 pd=79 ps=79
XS6 src sw VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=50 ad=14.5 as=14.5 pd=79 ps=79
XS7 src sw VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=50 ad=14.5 as=14.5 pd=79 ps=79
XS8 src sw VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=50 ad=14.5 as=14.5 pd=79 ps=79
XS9 src sw VSS VSS sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=50 ad=14.5 as=14.5 pd=79 ps=79

* replica, one unit and one unit switch
XMR VREP NS rsrc VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XSR rsrc sw VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58

* replica load, about 40 kOhm
* VREP sits 0.4 V below VIN, so it stays near 1.15 V at ss_cold with high resistance and the
* replica keeps about 0.9 V of VDS. The tester calibrates this resistor.
XRREP VIN VREP VSS sky130_fd_pr__res_high_po w=1.41 l=173

* wire estimates
CWNS NS VSS 30f
CWSW sw VSS 20f
CWSRC src VSS 30f
.ends ldo_sink
