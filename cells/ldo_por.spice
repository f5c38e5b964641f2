* ldo_por: power-on reset for the test controller, joined with EN
.subckt ldo_por VIN VSS EN RST_N VIN_OK

* RST_N stays low until VIN has passed 1.24 to 1.48 V and a further 4.6 to 20 us, so the
* controller never powers up in test mode with EN tied to VIN. A fast VIN dip of more than a
* threshold asserts it too, through the brownout path at the end.

* level detector stack
* lvt over standard diode, two long units each, so it conducts near 1.4 V and draws 0.3 uA at 1.8 V
XPORS1A VIN VIN s1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=1.58 ps=1.58
XPORS1B s1 VIN sx VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=1.58 ps=1.58
XPORS2A sx sx s2 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=1.58 ps=1.58
XPORS2B s2 sx VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=1.58 ps=1.58

* sx discharge
* The mirror gates keep sx near 0.6 V long after VIN is switched off (still 0.6 V after 10 us
* on ss_cold), so the next ramp would start as good. This lvt diode to VIN drains it to about 0.45 V.
XPORSD sx sx VIN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1 ps=1

* stack mirror
XPORM1A det sx m1 VSS sky130_fd_pr__nfet_01v8 w=2.2 l=20 ad=0.638 as=0.638 pd=2.78 ps=2.78
XPORM1B m1 sx VSS VSS sky130_fd_pr__nfet_01v8 w=2.2 l=20 ad=0.638 as=0.638 pd=2.78 ps=2.78

* hysteresis
* 40 % more pull-down once the level is good
XPORH1A dh sx h1 VSS sky130_fd_pr__nfet_01v8 w=1.3 l=20 ad=0.377 as=0.377 pd=2.18 ps=2.18
XPORH1B h1 sx h2 VSS sky130_fd_pr__nfet_01v8 w=1.3 l=20 ad=0.377 as=0.377 pd=2.18 ps=2.18
XPORH1C h2 sx VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=20 ad=0.377 as=0.377 pd=2.18 ps=2.18
XPORHS det good dh VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1 ps=1

* pull-up against the mirror, 5.2 MOhm
* A resistor, because an lvt pfet here moved the trip by 0.3 to 0.4 V between fs and sf, where
* the stack's nfets barely move. Ten res_high_po units in series, since res_xhigh_po loses its
* temperature coefficient in ngspice. The length sets the trip.
XPORR1 VIN r1 VSS sky130_fd_pr__res_high_po w=0.35 l=514
XPORR2 r1 r2 VSS sky130_fd_pr__res_high_po w=0.35 l=514
XPORR3 r2 r3 VSS sky130_fd_pr__res_high_po w=0.35 l=514
XPORR4 r3 r4 VSS sky130_fd_pr__res_high_po w=0.35 l=514
XPORR5 r4 r5 VSS sky130_fd_pr__res_high_po w=0.35 l=514
XPORR6 r5 r6 VSS sky130_fd_pr__res_high_po w=0.35 l=514
XPORR7 r6 r7 VSS sky130_fd_pr__res_high_po w=0.35 l=514
XPORR8 r7 r8 VSS sky130_fd_pr__res_high_po w=0.35 l=514
XPORR9 r8 r9 VSS sky130_fd_pr__res_high_po w=0.35 l=514
XPORR10 r9 det VSS sky130_fd_pr__res_high_po w=0.35 l=514

* ramp kick
* The mirror gates can still hold charge from a previous ramp. This capacitor holds det up
* while VIN climbs (72 fF passes 130 nA on a 1 us ramp), so a ramp never starts as good,
* whatever charge the timer or sx still hold.
XPORCK VIN det sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* level buffers
XPORB1N good det VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1 ps=1
XPORB1P good det VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=1.42 ps=1.42
XPORB2N bad good VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1 ps=1
XPORB2P bad good VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=1.42 ps=1.42

* delay timer
* Reset is held for a further 4.6 to 8.4 us after the trip on 5 to 10 us ramps. Four
* long pfets charge the capacitor with 70 to 200 nA at full VIN and a third or less of that
* near the trip, so on 1 to 10 ms ramps the delay stretches to 9.5 to 20 us.
XPORT1 t1 VSS VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1 ps=1
XPORT2 t2 VSS t1 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1 ps=1
XPORT3 t3 VSS t2 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1 ps=1
XPORT4 t4 VSS t3 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1 ps=1
XPORTS tim bad t4 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1 ps=1
XPORTD tim bad VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1 ps=1

* timer capacitor, nfet gate, about 0.8 pF
XPORTC VSS tim VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58

* Schmitt trigger, wait is high until the timer passes two thirds of VIN
XPORSP1 sp tim VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=1.42 ps=1.42
XPORSP2 wait tim sp VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=1.42 ps=1.42
XPORSP3 VSS wait sp VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1 ps=1
XPORSN1 sn tim VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1 ps=1
XPORSN2 wait tim sn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1 ps=1
XPORSN3 VIN wait sn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1 ps=1

* join with EN and the level
* good goes in too, so a low level asserts reset at once whatever the timer holds
XPORP1N ready wait VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1 ps=1
XPORP1P ready wait VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=1.42 ps=1.42
XPORG1N hold EN gn1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
XPORG2N gn1 ready gn2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
XPORG3N gn2 good VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
XPORG1P hold EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=1.42 ps=1.42
XPORG2P hold ready VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=1.42 ps=1.42
XPORG3P hold good VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=1.42 ps=1.42

* output
* drives the controller's two RESET_B pins and their wire
XPORON RST_N hold VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
XPOROP RST_N hold VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58

* level out to the soft start
XPOROKN VIN_OK bad VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1 ps=1
XPOROKP VIN_OK bad VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=1.42 ps=1.42

* brownout path
* A VIN dip of a few microseconds passes before det and the timer can follow it (design failure
* note on short dips). pk follows VIN through 5.2 MOhm onto a 1.8 pF
* MIM (about 10 us), so through a fast dip it stays near the last good VIN. The lvt pfet from pk
* to det, gate on VIN, then pulls det up once VIN is more than its threshold below pk: good falls,
* and the timer empties as VIN comes back. Its well is on pk, so pk cannot drain into VIN through
* the junction. L of 1 keeps its leakage at VIN off the trip level (1.250 against 1.246 V on
* ff_hot; 0.35 moved it 40 mV), and W of 4 catches the 3 us dip to 1.2 V at tt that W of 1 missed.
XPORBR1 VIN b1 VSS sky130_fd_pr__res_high_po w=0.35 l=514
XPORBR2 b1 b2 VSS sky130_fd_pr__res_high_po w=0.35 l=514
XPORBR3 b2 b3 VSS sky130_fd_pr__res_high_po w=0.35 l=514
XPORBR4 b3 b4 VSS sky130_fd_pr__res_high_po w=0.35 l=514
XPORBR5 b4 b5 VSS sky130_fd_pr__res_high_po w=0.35 l=514
XPORBR6 b5 b6 VSS sky130_fd_pr__res_high_po w=0.35 l=514
XPORBR7 b6 b7 VSS sky130_fd_pr__res_high_po w=0.35 l=514
XPORBR8 b7 b8 VSS sky130_fd_pr__res_high_po w=0.35 l=514
XPORBR9 b8 b9 VSS sky130_fd_pr__res_high_po w=0.35 l=514
XPORBR10 b9 pk VSS sky130_fd_pr__res_high_po w=0.35 l=514
XPORBC pk VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XPORBP det VIN pk pk sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58

* wire estimates
CWDET det VSS 2f
CWTIM tim VSS 2f
CWHOLD hold VSS 2f
CWPK pk VSS 2f
.ends ldo_por
