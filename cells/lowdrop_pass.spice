* lowdrop_pass: pass device, feedback divider and on-chip load of the 0.1 V dropout version
.subckt lowdrop_pass VIN VSS VG VOUT VFB

* pass device
* At 0.1 V across it the device runs in triode. pfet_01v8 of 800/0.15 would need VG at -0.03 V
* for 10 mA on ss_cold (VIN 1.3 V), and 2000/0.15 0.16 V, under what the follower's sink holds.
* lvt at L = 0.35 leaked 89 uA per mm with VSG = 0 on ff_hot (VSD 0.75 V), so at the 0.1 mA
* load 2 mm of it carried more than the load and the divider take, and VOUT rose to 1.33 V.
* At L = 0.5 the leak is 7.5 uA per mm. The width sets gm / gds in triode: at 2.4 mm it was
* 0.32 on ss_hot, so VG had to swing 4.1 times VIN's ripple and PSR at 100 kHz read 17.2 dB;
* 4.8 mm reads 25.8 dB there, with the gate pole still well above crossover.
XMP VOUT VG VIN VIN sky130_fd_pr__pfet_01v8_lvt w=4800 l=0.5 nf=480 ad=1392 as=1392 pd=5078 ps=5078

* divider, 12 unit resistors of 1 kOhm
* 7 over 5 sets VOUT = 1.2 V from VFB = 0.5 V, as in the first version, and bleeds 86 to 119 uA,
* so the pass device carries at least 0.186 mA at the 0.1 mA load
XRT1 VOUT t1 VSS sky130_fd_pr__res_high_po w=2 l=4.92
XRT2 t1 t2 VSS sky130_fd_pr__res_high_po w=2 l=4.92
XRT3 t2 t3 VSS sky130_fd_pr__res_high_po w=2 l=4.92
XRT4 t3 t4 VSS sky130_fd_pr__res_high_po w=2 l=4.92
XRT5 t4 t5 VSS sky130_fd_pr__res_high_po w=2 l=4.92
XRT6 t5 t6 VSS sky130_fd_pr__res_high_po w=2 l=4.92
XRT7 t6 VFB VSS sky130_fd_pr__res_high_po w=2 l=4.92
XRB1 VFB b1 VSS sky130_fd_pr__res_high_po w=2 l=4.92
XRB2 b1 b2 VSS sky130_fd_pr__res_high_po w=2 l=4.92
XRB3 b2 b3 VSS sky130_fd_pr__res_high_po w=2 l=4.92
XRB4 b3 b4 VSS sky130_fd_pr__res_high_po w=2 l=4.92
XRB5 b4 VSS VSS sky130_fd_pr__res_high_po w=2 l=4.92

* on-chip load, 10 pF MIM
XCL1 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCL2 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* wire estimates, the gate wire two and a half times the first version's for the wider device
CWG VG VSS 50f
CWF VFB VSS 15f
.ends lowdrop_pass
