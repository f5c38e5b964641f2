* mux_block: ldo_mux alone, each channel selected in turn, then the load on VFB

* supply and the four nodes
VIN vin 0 {vdd}
VOUT vout 0 1.2
VGS vgs 0 0.6
RG vgs vg 2k
VFBS vfbs 0 dc 0.5 ac 1
RFB vfbs vfb 5k
VFBM vfb vfbp 0
VREP vrep 0 1.4

* select lines
* Slots: idle 0-5 us, VOUT 5-15, VG 15-75, VREP 75-85, VFB 85-145, idle to 155 us.
* VREP sits just ahead of VFB so that VFB is selected across the largest step of ATEST.
* The dc values only serve the ac analysis, which sees channel 2 selected.
VS0 sel0 0 dc 0 pwl(0 0 5u 0 5.01u {vdd} 15u {vdd} 15.01u 0)
VS1 sel1 0 dc 0 pwl(0 0 15u 0 15.01u {vdd} 75u {vdd} 75.01u 0)
VS2 sel2 0 dc {vdd} pwl(0 0 85u 0 85.01u {vdd} 145u {vdd} 145.01u 0)
VS3 sel3 0 dc 0 pwl(0 0 75u 0 75.01u {vdd} 85u {vdd} 85.01u 0)

* test pin load
CAT atest 0 10p
RAT atest 0 10meg

XDUT vin 0 sel0 sel1 sel2 sel3 vout vg vfbp vrep atest ldo_mux

.control
set num_threads=1
tran 10n 155u

* readings at the end of each slot
meas tran at0 find v(atest) at=14.9u
meas tran at1 find v(atest) at=74.9u
meas tran at3 find v(atest) at=84.9u
meas tran at2 find v(atest) at=144.9u
meas tran nd0 find v(vout) at=14.9u
meas tran nd1 find v(vg) at=74.9u
meas tran nd3 find v(vrep) at=84.9u
meas tran nd2 find v(vfb) at=144.9u

* settling to within 1 mV of each reading
let e0 = abs(v(atest) - at0)
let e1 = abs(v(atest) - at1)
let e2 = abs(v(atest) - at2)
let e3 = abs(v(atest) - at3)
meas tran ts0 when e0=1m cross=last from=5u to=14.9u
meas tran ts1 when e1=1m cross=last from=15u to=74.9u
meas tran ts3 when e3=1m cross=last from=75u to=84.9u
meas tran ts2 when e2=1m cross=last from=85u to=144.9u

* VG and VFB behind their source resistors
meas tran vgrest find v(vg) at=4.9u
meas tran vgmax max v(vg) from=5u to=155u
meas tran vgmin min v(vg) from=5u to=155u
meas tran fbrest find v(vfb) at=4.9u
meas tran fbmax max v(vfb) from=5u to=155u
meas tran fbmin min v(vfb) from=5u to=155u

* leakage out of VFB with no channel selected
meas tran ileak find i(VFBM) at=4.9u

* expected ratios with the nominal series resistor
let rseries = 498k
let ratio_ch1 = 10meg/(10meg + rseries + 2k)
let ratio_ch2 = 10meg/(10meg + rseries + 5k)
let err_ch0_mv = (at0 - nd0)*1e3
let err_ch1_mv = (at1 - nd1)*1e3
let err_ch2_mv = (at2 - nd2)*1e3
let err_ch3_mv = (at3 - nd3)*1e3
let residual_ch1_mv = (at1/ratio_ch1 - nd1)*1e3
let residual_ch2_mv = (at2/ratio_ch2 - nd2)*1e3
let settle_ch0_us = (ts0 - 5u)*1e6
let settle_ch1_us = (ts1 - 15u)*1e6
let settle_ch2_us = (ts2 - 85u)*1e6
let settle_ch3_us = (ts3 - 75u)*1e6
let vgup = vgmax - vgrest
let vgdown = vgrest - vgmin
let fbup = fbmax - fbrest
let fbdown = fbrest - fbmin
let kick_ch1_mv = ((vgup gt vgdown)*vgup + (vgup le vgdown)*vgdown)*1e3
let kick_ch2_mv = ((fbup gt fbdown)*fbup + (fbup le fbdown)*fbdown)*1e3
let leak_off_na = ileak*1e9
print err_ch0_mv err_ch1_mv err_ch2_mv err_ch3_mv ratio_ch1 ratio_ch2 residual_ch1_mv residual_ch2_mv
print settle_ch0_us settle_ch1_us settle_ch2_us settle_ch3_us kick_ch1_mv kick_ch2_mv leak_off_na

* load on VFB at crossover, channel 2 selected
ac lin 1 2meg 2meg
let zload_vfb_kohm = mag(v(vfbp)/i(VFBM))*1e-3
print zload_vfb_kohm
.endc

.end
