* lowdrop_softstart: reference ramp for both input pairs after EN and a good VIN level, in the
* 0.1 V dropout version
.subckt lowdrop_softstart VIN VSS EN VIN_OK PB VREF1 VREF2 REF1 REF2 RAMP

* release
* hold stays high until EN and the reset's level are both high. The level keeps a VIN ramp with EN
* tied to VIN from starting the ramp in dropout, where VE would wind up.
XHN1 hold EN hn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1 ps=1
XHN2 hn VIN_OK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1 ps=1
XHP1 hold EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1 ps=1
XHP2 hold VIN_OK VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1 ps=1

* ramp
* 1/64 of the PB diode's W/L onto one MIM unit, as in the first version. lvt like the version's
* PB diode, which a pfet_01v8 here would not mirror. Once the ramp reaches VIN the pfet carries
* no current.
XMR RAMP PB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCR RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XMRD RAMP hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1 ps=1

* reference followers
* lvt for a short dead time before REF moves. Once the ramp is done they are closed switches in
* series with the pins' 10 kOhm. XS1 carries no DC current and XS2 only the trim string's mismatch,
* tens of nA, so they add no offset of note. Their channel noise is in the noise row.
XS1 VREF1 RAMP REF1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=4.58 ps=4.58
XS2 VREF2 RAMP REF2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=4.58 ps=4.58
XD1 REF1 hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1 ps=1
XD2 REF2 hold VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1 ps=1

* reference capacitors
* A follower only pulls up, so REF floats until the ramp reaches it. Without these units the
* error amplifier's tail dragged REF1 to 0.5 V through the pair's gate as VIN rose, and VOUT
* reached 1.48 V on a 1 us VIN ramp at ff_hot.
XCF1 REF1 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCF2 REF2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends lowdrop_softstart
