* lowdrop_por: power-on reset for the test controller, joined with EN
.subckt lowdrop_por VIN VSS EN RST_N VIN_OK

* RST_N stays low until VIN has passed 0.91 to 1.21 V and a further 2 to 13 us (12 to 68 us on
* 1 ms ramps), so the controller never powers up in test mode with EN tied to VIN. The level
* detector is small enough to follow a VIN dip within a microsecond, so it is the brownout path
* as well.

* level detector stack
* Ten lvt units of 0.42/2.5 per diode, the mirror's unit, so stack and mirror share their
* threshold. The stack's length sets only its current, not the trip: the cell draws 0.26 to
* 0.42 uA at 1.3 V and 0.65 to 1.07 uA at 1.95 V.
* The upper diode sits in its own p-well over deep n-well, tied to sx. With that well on VSS
* the trip rose by 0.09 V on sf at 85 C and stayed above 1.3 V on ss and fs at -40 C, and a
* larger mirror ratio would bring it down only with a wider temperature spread.
XPORST1 VIN VIN st1 sx sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2.5 ad=0.122 as=0.122 pd=1 ps=1
XPORST2 st1 VIN st2 sx sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2.5 ad=0.122 as=0.122 pd=1 ps=1
XPORST3 st2 VIN st3 sx sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2.5 ad=0.122 as=0.122 pd=1 ps=1
XPORST4 st3 VIN st4 sx sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2.5 ad=0.122 as=0.122 pd=1 ps=1
XPORST5 st4 VIN st5 sx sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2.5 ad=0.122 as=0.122 pd=1 ps=1
XPORST6 st5 VIN st6 sx sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2.5 ad=0.122 as=0.122 pd=1 ps=1
XPORST7 st6 VIN st7 sx sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2.5 ad=0.122 as=0.122 pd=1 ps=1
XPORST8 st7 VIN st8 sx sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2.5 ad=0.122 as=0.122 pd=1 ps=1
XPORST9 st8 VIN st9 sx sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2.5 ad=0.122 as=0.122 pd=1 ps=1
XPORST10 st9 VIN sx sx sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2.5 ad=0.122 as=0.122 pd=1 ps=1
XPORSB1 sx sx sb1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2.5 ad=0.122 as=0.122 pd=1 ps=1
XPORSB2 sb1 sx sb2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2.5 ad=0.122 as=0.122 pd=1 ps=1
XPORSB3 sb2 sx sb3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2.5 ad=0.122 as=0.122 pd=1 ps=1
XPORSB4 sb3 sx sb4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2.5 ad=0.122 as=0.122 pd=1 ps=1
XPORSB5 sb4 sx sb5 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2.5 ad=0.122 as=0.122 pd=1 ps=1
XPORSB6 sb5 sx sb6 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2.5 ad=0.122 as=0.122 pd=1 ps=1
XPORSB7 sb6 sx sb7 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2.5 ad=0.122 as=0.122 pd=1 ps=1
XPORSB8 sb7 sx sb8 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2.5 ad=0.122 as=0.122 pd=1 ps=1
XPORSB9 sb8 sx sb9 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2.5 ad=0.122 as=0.122 pd=1 ps=1
XPORSB10 sb9 sx VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2.5 ad=0.122 as=0.122 pd=1 ps=1

* sx discharge
* drains sx toward VIN when VIN is switched off, so the next ramp does not start as good
XPORSD sx sx VIN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1 ps=1

* stack mirror
* One unit against ten in the lower diode: the ratio of 10 sets the trip. The gate area on sx
* is about 15 um2 in all, against some 200 um2 in ldo_por, so sx falls with VIN in a dip
* instead of holding the mirror on, and no separate peak-hold path is needed.
XPORM1 det sx VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2.5 ad=0.122 as=0.122 pd=1 ps=1

* hysteresis
* a third more pull-down once the level is good, 33 to 43 mV
XPORH1 dh sx h1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2.5 ad=0.122 as=0.122 pd=1 ps=1
XPORH2 h1 sx h2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2.5 ad=0.122 as=0.122 pd=1 ps=1
XPORH3 h2 sx VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2.5 ad=0.122 as=0.122 pd=1 ps=1
XPORHS det good dh VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1 ps=1

* pull-up against the mirror, 5.2 MOhm
* A resistor, so that only nfets and a resistor set the trip (an lvt pfet here moves it by 0.3
* to 0.4 V between fs and sf). Ten res_high_po units in series, since res_xhigh_po loses its
* temperature coefficient in ngspice.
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
* holds det up while VIN climbs (72 fF passes about 95 nA on a 1 us ramp to 1.3 V), so a ramp
* never starts as good, whatever charge the timer or sx still hold
XPORCK VIN det sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* level buffers
* The first inverter is an lvt nfet against a weak pfet, so it switches near the nfet's
* threshold. With the balanced inverter of ldo_por the 1 us dip to 0.8 V was missed on sf at
* 85 C and the trip fell by 34 to 62 mV.
XPORB1N good det VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XPORB1P good det VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1 ps=1
XPORB2N bad good VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1 ps=1
XPORB2P bad good VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=1.42 ps=1.42

* delay timer
* Two long pfets in series rather than the four of ldo_por, which held reset for 13 to 25 us
* after the trip on 10 us ramps to 1.3 V. Now it is 2.2 to 12.8 us on 1 and 10 us ramps, and
* 12 to 68 us on 1 ms ramps, where the trip comes at a lower VIN.
XPORT1 t1 VSS VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1 ps=1
XPORT2 t2 VSS t1 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1 ps=1
XPORTS tim bad t2 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1 ps=1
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

* wire estimates
CWDET det VSS 2f
CWTIM tim VSS 2f
CWHOLD hold VSS 2f
.ends lowdrop_por
