* ldo_ea: bias, two-stage error amplifier, Miller capacitor and the sink's bias copy
.subckt ldo_ea VIN VSS EN IBIAS VREF1 VFB VOUT VP PB NB NS SINK_EN MEAS

* enable inverters
XIE1 enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.08 ps=1.08
XIE2 enb EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
XIS1 seb SINK_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.08 ps=1.08
XIS2 seb SINK_EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58

* bias diode, 10 uA from the IBIAS pin
* L of 4 on every NB device keeps the bias line's flicker noise off VG
XRIB IBIAS NB VSS sky130_fd_pr__res_high_po w=1 l=2
XMNB NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=8.58 ps=8.58
XMNBOFF NB enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58

* PMOS bias line
XMPN pbn NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=8.58 ps=8.58
XMPB PB PB VIN VIN sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XMPC PB EN pbn VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XMPBOFF PB EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58

* first stage tail, 10 uA
XMT tail PB VIN VIN sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58

* input pair, two halves a side for a common-centroid quad
* 80 um2 a side gives an offset of 1.4 mV sigma, 4.2 mV at 3 sigma and 10 mV at VOUT (block bench
* ea_offset on the schematic, 100 mismatch samples at tt), and low flicker noise
XM1A d1 VREF1 tail VIN sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=20.58 ps=20.58
XM1B d1 VREF1 tail VIN sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=20.58 ps=20.58
XM2A VE VFB tail VIN sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=20.58 ps=20.58
XM2B VE VFB tail VIN sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=20.58 ps=20.58

* NMOS mirror load
* L of 8 keeps its flicker current low, which dominates the output noise otherwise
* W of 16 keeps its VGS low, so the pair keeps 0.3 V across it on ss_cold
XMN1 d1 d1 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=16.58 ps=16.58
XMN2 VE d1 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=16.58 ps=16.58

* slow-path pole, 9 units (about 16 pF)
* CE sets the slow path's gain at 100 kHz, so it is sized for PSR there on ss_hot
* a smaller CE costs phase margin at 0.1 mA and 100 pF
XCE1 VE VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCE2 VE VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCE3 VE VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCE4 VE VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCE5 VE VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCE6 VE VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCE7 VE VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCE8 VE VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCE9 VE VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* common-source stage, half a mirror unit for 2.5 uA at balance
* its low gm sets the slow path's strength together with CE
XMCS VP VE VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=8.58 ps=8.58

* VP pull-up, 2.5 uA to match the CS stage
XMPU VP PB pus VIN sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58

* trim measuring mode
* MEAS grounds VE and opens the pull-up together, so that nothing but the parallel amplifier
* feeds VP. With the pull-up left on, VFB settles 13 to 25 mV under the trimmed reference.
* L of 0.5 on the VE switch keeps its leakage at 85 C off the slow path's high-impedance node.
XMVEG VE MEAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPUS pus MEAS VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XMVPOFF VP EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58

* Miller capacitor
XCC1 VOUT VP sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
XCC2 VOUT VP sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5

* sink bias copy, on only in test mode
* its own PMOS diode, so the sink's gate charge never reaches PB
XMSN sbn NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=8.58 ps=8.58
XMSC sbp SINK_EN sbn VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XMSD sbp sbp VIN VIN sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XMSOFF sbp SINK_EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
XMSO NS sbp VIN VIN sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XMSG NS seb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58

.ends ldo_ea
