* ldo_pass: pass device, feedback divider and on-chip load
.subckt ldo_pass VIN VSS VG VOUT VFB

* pass device
* 800/0.15 keeps VG above 0.4 V at 10 mA on ss_cold
* At the least load it runs in weak inversion with 2.4 to 4.4 mS, so the light-load pass pole sits
* 3.4 times crossover at 100 pF on ss_hot
XMP VOUT VG VIN VIN sky130_fd_pr__pfet_01v8 w=800 l=0.15 nf=80 ad=232 as=232 pd=846 ps=846

* divider, 12 unit resistors of 1 kOhm
* 7 over 5 sets VOUT = 1.2 V from VFB = 0.5 V and bleeds 86 uA (ss_hot) to 119 uA (low resistance
* at -40 C), block bench divider_op at the four corners and the crossings, so the pass device
* carries at least 0.186 mA at the 0.1 mA load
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

* wire estimates
CWG VG VSS 20f
CWF VFB VSS 15f
.ends ldo_pass
