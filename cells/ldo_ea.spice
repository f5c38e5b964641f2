* ldo_ea: bias, two-stage error amplifier, Miller capacitor and the sink's bias copy
.subckt ldo_ea VIN VSS EN IBIAS VREF1 VFB VOUT VP PB NB NS SINK_EN RST_N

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
* 80 um2 a side keeps 3-sigma offset near 3 mV and flicker noise low
XM1A d1 VREF1 tail VIN sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=20.58 ps=20.58
XM1B d1 VREF1 tail VIN sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=20.58 ps=20.58
XM2A VE VFB tail VIN sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=20.58 ps=20.58
XM2B VE VFB tail VIN sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=20.58 ps=20.58

* NMOS mirror load
* L of 8 keeps its flicker current low, which dominates the output noise otherwise
* W of 16 keeps its VGS low, so the pair keeps 0.3 V across it on ss_cold
XMN1 d1 d1 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=16.58 ps=16.58
XMN2 VE d1 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=16.58 ps=16.58

* slow-path pole
XCE VE VSS sky130_fd_pr__cap_mim_m3_1 w=100 l=100

* common-source stage, half a mirror unit for 2.5 uA at balance
* its low gm sets the slow path's strength, so CE stays near 20 pF for a 150 kHz path crossover
XMCS VP VE VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=8.58 ps=8.58

* VP pull-up, 2.5 uA to match the CS stage
XMPU VP PB VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58
XMVPOFF VP EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58

* Miller capacitor
XCC VOUT VP sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* sink bias copy, on only in test mode
* its own PMOS diode, so the sink's gate charge never reaches PB
XMSN sbn NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=8.58 ps=8.58
XMSC sbp SINK_EN sbn VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58
XMSD sbp sbp VIN VIN sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XMSOFF sbp SINK_EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
XMSO NS sbp VIN VIN sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
XMSG NS seb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58

* power-on reset for the controller, joined with EN
* RST_N stays low until VIN has passed 1.3 to 1.5 V and a further 4 to 10 us, so the
* controller never powers up in test mode with EN tied to VIN.

* level detector stack
* lvt over standard diode, two long units each, so it conducts near 1.4 V and draws 0.3 uA at 1.8 V
XPORS1A VIN VIN por_s1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=1.58 ps=1.58
XPORS1B por_s1 VIN por_sx VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=1.58 ps=1.58
XPORS2A por_sx por_sx por_s2 VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=1.58 ps=1.58
XPORS2B por_s2 por_sx VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=1.58 ps=1.58

* sx discharge
* The mirror gates keep sx near 0.6 V long after VIN is switched off (still 0.6 V after 10 us
* on ss_cold), so the next ramp would start as good. This lvt diode to VIN drains it to about 0.45 V.
XPORSD por_sx por_sx VIN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.122 as=0.122 pd=1 ps=1

* stack mirror
* its width sets the rising trip, 1.51 V on ss_cold and 1.30 V on the hot corners
XPORM1A por_det por_sx por_m1 VSS sky130_fd_pr__nfet_01v8 w=2.2 l=20 ad=0.638 as=0.638 pd=2.78 ps=2.78
XPORM1B por_m1 por_sx VSS VSS sky130_fd_pr__nfet_01v8 w=2.2 l=20 ad=0.638 as=0.638 pd=2.78 ps=2.78

* hysteresis
* 15 % more pull-down once the level is good, 60 to 100 mV
* W is 0.5 because ngspice fails at t = 0 with the ss nfet_01v8 at 0.42/20
XPORH1A por_dh por_sx por_h1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.08 ps=1.08
XPORH1B por_h1 por_sx por_h2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.08 ps=1.08
XPORH1C por_h2 por_sx VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.08 ps=1.08
XPORHS por_det por_good por_dh VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1 ps=1

* pull-up against the mirror, 0.38 uA at 1.8 V
* lvt, so det is held high from 0.6 V up, while the stack is still off
* minimum width on purpose: the narrow lvt pfet is weaker at ff, which keeps the ff_hot trip up
XPORR1 por_r1 VSS VIN VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1 ps=1
XPORR2 por_r2 VSS por_r1 VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1 ps=1
XPORR3 por_det VSS por_r2 VIN sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1 ps=1

* ramp kick
* The pull-up is too weak to lift det during a fast ramp. This capacitor holds det up while
* VIN climbs (72 fF passes 130 nA on a 1 us ramp), so a ramp never starts as good, whatever
* charge the timer or sx still hold.
XPORCK VIN por_det sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* level buffers
XPORB1N por_good por_det VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1 ps=1
XPORB1P por_good por_det VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=1.42 ps=1.42
XPORB2N por_bad por_good VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1 ps=1
XPORB2P por_bad por_good VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=1.42 ps=1.42

* delay timer
* The trip spreads over 1.30 to 1.51 V, so reset is held for a further 4 to 10 us after it.
* Four long pfets charge the capacitor with 70 to 200 nA at full VIN and a third or less of that
* at 1.3 V, which stretches the delay on slow ramps.
XPORT1 por_t1 VSS VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1 ps=1
XPORT2 por_t2 VSS por_t1 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1 ps=1
XPORT3 por_t3 VSS por_t2 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1 ps=1
XPORT4 por_t4 VSS por_t3 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1 ps=1
XPORTS por_tim por_bad por_t4 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1 ps=1
XPORTD por_tim por_bad VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1 ps=1

* timer capacitor, nfet gate, about 0.8 pF
XPORTC VSS por_tim VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=10.58 ps=10.58

* Schmitt trigger, wait is high until the timer passes two thirds of VIN
XPORSP1 por_sp por_tim VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=1.42 ps=1.42
XPORSP2 por_wait por_tim por_sp VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=1.42 ps=1.42
XPORSP3 VSS por_wait por_sp VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1 ps=1
XPORSN1 por_sn por_tim VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1 ps=1
XPORSN2 por_wait por_tim por_sn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1 ps=1
XPORSN3 VIN por_wait por_sn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1 ps=1

* join with EN and the level
* good goes in too, so a low level asserts reset at once whatever the timer holds
XPORP1N por_ready por_wait VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1 ps=1
XPORP1P por_ready por_wait VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=1.42 ps=1.42
XPORG1N por_hold EN por_gn1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
XPORG2N por_gn1 por_ready por_gn2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
XPORG3N por_gn2 por_good VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
XPORG1P por_hold EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=1.42 ps=1.42
XPORG2P por_hold por_ready VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=1.42 ps=1.42
XPORG3P por_hold por_good VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=1.42 ps=1.42

* output
* drives the controller's two RESET_B pins and their wire
XPORON RST_N por_hold VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=1.58 ps=1.58
XPOROP RST_N por_hold VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58

* wire estimates
CWE VE VSS 10f
CWT tail VSS 5f
CWB NB VSS 20f
CWP PB VSS 20f
.ends ldo_ea
