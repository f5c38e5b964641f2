* lowdrop_ea: bias, folded-cascode error amplifier, common-source stage, Miller capacitor and
* the sink's bias copy of the 0.1 V dropout version
* At VIN = 1.3 V on ss_cold the first version's lvt pfet pair needs 0.74 V over its 0.5 V inputs,
* which leaves its tail tens of mV. Here a native nfet pair sits 0.08 V (ss_cold) to -0.17 V
* (ff_hot) from its inputs, so its nfet tail keeps 0.4 to 0.7 V. The pair's drains fold into
* lvt pfet cascodes onto an NMOS mirror: a native pair at L = 0.5 straight into a PMOS mirror had
* gm / gds of 5 and a slow-path gain of 13 dB, which left PSR at 1 kHz at 21.7 dB on ss_cold.
.subckt lowdrop_ea VIN VSS EN IBIAS VREF1 VFB VOUT VP PB NB NS SINK_EN MEAS

* enable inverters
XIE1 enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.08 ps=1.08
XIE2 enb EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
XIS1 seb SINK_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.08 ps=1.08
XIS2 seb SINK_EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58

* bias diode, 10 uA from the IBIAS pin, as in the first version
XRIB IBIAS NB VSS sky130_fd_pr__res_high_po w=1 l=2
XMNB NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=8.58 ps=8.58
XMNBOFF NB enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58

* PMOS bias line for the fold, the pull-up, the soft start and the trim
* lvt: at 10 uA the diode takes 0.78 V on ss_cold, so PB sits 0.5 V over ground and XMPN stays
* saturated; a pfet_01v8 diode took 1.21 V and left XMPN 0.09 V
XMPN pbn NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=8.58 ps=8.58
XMPB PB PB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XMPC PB EN pbn VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XMPBOFF PB EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58

* first stage tail, 10 uA, one unit of the bias diode
XMT tail NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=8.58 ps=8.58

* input pair, native, two halves a side for a common-centroid quad
* The kit bins the native device at L of 0.5 to 0.8 only; 10 um fingers at L = 0.5 are its
* widest bin. 40 um2 a side. Its drains sit at the fold, 0.6 V or more over its source.
XM1A f1 VREF1 tail VSS sky130_fd_pr__nfet_03v3_nvt w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=42.3 ps=42.3
XM1B f1 VREF1 tail VSS sky130_fd_pr__nfet_03v3_nvt w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=42.3 ps=42.3
XM2A f2 VFB tail VSS sky130_fd_pr__nfet_03v3_nvt w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=42.3 ps=42.3
XM2B f2 VFB tail VSS sky130_fd_pr__nfet_03v3_nvt w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=42.3 ps=42.3

* fold current sources, 10 uA each, the PMOS bias diode's W/L: 5 uA to the pair's half, 5 uA
* down the cascode
* 32/2, four times the diode's area, because their mismatch set most of VOUT's spread: at 16/1
* VOUT's sigma was 10.7 mV on ss_hot at 10 mA over 30 samples, at 32/2 7.4 mV
XMF1 f1 PB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=32.58 ps=32.58
XMF2 f2 PB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=32.58 ps=32.58

* lvt pfet cascodes, 20/1 at 5 uA
XMC1 d1 vcp f1 VIN sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=20.58 ps=20.58
XMC2 VE vcp f2 VIN sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=20.58 ps=20.58

* cascode bias: a replica of the cascode at its current density under a resistor, so the fold
* sits I R under VIN at every corner, 0.25 to 0.29 V at 1.3 V, and the fold sources keep 0.1 V
* over their VDSAT (a plain diode stack would leave the fold one VSG under VIN, under the NMOS
* mirror's VGS)
* res_high_po, about 100 kOhm at 2.5 uA (res_xhigh_po loses its temperature coefficient in
* ngspice)
XRCP VIN rcp VSS sky130_fd_pr__res_high_po w=0.35 l=130
XMCR vcp vcp rcp VIN sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=10.58 ps=10.58
XMCN vcp NB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* NMOS mirror load, as in the first version
* L of 8 keeps its flicker current low, which dominates the output noise otherwise
XMN1 d1 d1 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=16.58 ps=16.58
XMN2 VE d1 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=16.58 ps=16.58

* slow-path pole, 9 units (about 16 pF), as in the first version
XCE1 VE VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCE2 VE VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCE3 VE VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCE4 VE VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCE5 VE VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCE6 VE VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCE7 VE VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCE8 VE VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCE9 VE VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* common-source stage, 2.5 uA at balance
* its low gm sets the slow path's strength together with CE
* VP sits only 0.2 V over ground on ss_hot at 10 mA, where the native follower's VGS is -0.19 V.
* The first version's 8/8 left 24 mV over its VDSAT there, and its output conductance took the
* gain at VP: PSR at 100 kHz fell to 11 dB. At W/L = 8 it runs in weak inversion.
XMCS VP VE VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=32.58 ps=32.58

* VP pull-up, 2.5 uA to match the CS stage, a quarter of the PMOS bias diode
XMPU VP PB pus VIN sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58

* trim measuring mode, as in the first version
* MEAS grounds VE and opens the pull-up together, so that nothing but the parallel amplifier
* feeds VP. L of 0.5 on the VE switch keeps its leakage at 85 C off the slow path's node.
XMVEG VE MEAS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPUS pus MEAS VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XMVPOFF VP EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58

* Miller capacitor
XCC1 VOUT VP sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5
XCC2 VOUT VP sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5

* sink bias copy, on only in test mode
* its own lvt PMOS diode, so the sink's gate charge never reaches PB, and the sink's nfet diode
* keeps 0.5 V across the output
XMSN sbn NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=8.58 ps=8.58
XMSC sbp SINK_EN sbn VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XMSD sbp sbp VIN VIN sky130_fd_pr__pfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XMSOFF sbp SINK_EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
* 18/1 against the diode's 16/1, 11.25 uA: with 16/1 the sink carried 3.89 mA on ss_cold and
* 5.26 mA on ff_hot at 1.3 and 1.95 V, and the system bench's read through ATEST, 11 % under the
* true current on ss_cold, fell under the 3.75 mA that its function check takes
XMSO NS sbp VIN VIN sky130_fd_pr__pfet_01v8_lvt w=18 l=1 ad=5.22 as=5.22 pd=18.58 ps=18.58
XMSG NS seb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58

.ends lowdrop_ea
