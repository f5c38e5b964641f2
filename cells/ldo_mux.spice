* ldo_mux: four-channel analog test mux onto ATEST
.subckt ldo_mux VIN VSS SEL0 SEL1 SEL2 SEL3 VOUT VG VFB VREP ATEST

* select inverters, near minimum since each drives one 4 um pfet gate
XI0N sb0 SEL0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.08 ps=1.08
XI0P sb0 SEL0 VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
XI1N sb1 SEL1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.08 ps=1.08
XI1P sb1 SEL1 VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
XI2N sb2 SEL2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.08 ps=1.08
XI2P sb2 SEL2 VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
XI3N sb3 SEL3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.08 ps=1.08
XI3P sb3 SEL3 VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58

* isolation resistors for VG and VFB, about 500 kOhm each
* Together with ATEST's 10 pF this keeps the load on the loop near 500 kOhm at crossover.
* Minimum width keeps the poly's own capacitance to substrate near 17 fF, half of it at the node end.
XRG VG gr VSS sky130_fd_pr__res_high_po w=0.35 l=500
XRF VFB fr VSS sky130_fd_pr__res_high_po w=0.35 l=500

* transmission gates
* At ss_cold 2/0.15 and 4/0.35 give about 2 kOhm at the VOUT and VREP levels, so those settle on
* 10 pF in about 0.1 us, and at most 8.3 kOhm (near 0.85 V) anywhere from 0.3 to 1.6 V.
* The VG and VFB gates sit behind 500 kOhm and use the same size for one layout.
XT0N VOUT SEL0 ATEST VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XT0P VOUT sb0 ATEST VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=4.58 ps=4.58
XT1N gr SEL1 ATEST VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XT1P gr sb1 ATEST VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=4.58 ps=4.58
XT2N fr SEL2 ATEST VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XT2P fr sb2 ATEST VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=4.58 ps=4.58
XT3N VREP SEL3 ATEST VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XT3P VREP sb3 ATEST VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=4.58 ps=4.58

* wire estimates
CWAT ATEST VSS 50f
CWG gr VSS 5f
CWF fr VSS 5f
.ends ldo_mux
