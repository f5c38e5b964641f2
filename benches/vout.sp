* vout: output voltage after enable at {iload}
.include ../cells/ldo_chip.spice
.include pins.inc
.include idle.inc

vin vin 0 {vdd}
ven en_src 0 pwl(0 0 0.5u 0 0.51u {vdd})
ren en_src en 1k

xchip vin 0 vout en vref1 vref2 ibias tclk tdi atest ldo_chip
iload vout 0 {iload}
cext vout 0 10p

.control
set num_threads=1
save v(vout) v(xchip.xtop.vp) v(xchip.xtop.vg) v(vin)
save @m.xchip.xtop.xea.xmcs.msky130_fd_pr__nfet_01v8[vds] @m.xchip.xtop.xea.xmcs.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xchip.xtop.xpa.xmob.msky130_fd_pr__nfet_01v8[vds] @m.xchip.xtop.xpa.xmob.msky130_fd_pr__nfet_01v8[vdsat]
save @m.xchip.xtop.xea.xmpu.msky130_fd_pr__pfet_01v8[vds] @m.xchip.xtop.xea.xmpu.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xchip.xtop.xpa.xmoa.msky130_fd_pr__pfet_01v8[vds] @m.xchip.xtop.xpa.xmoa.msky130_fd_pr__pfet_01v8[vdsat]
tran 20n 10u
meas tran vout_avg avg v(vout) from=8u to=10u
meas tran vp_avg avg v(xchip.xtop.vp) from=8u to=10u
meas tran vg_avg avg v(xchip.xtop.vg) from=8u to=10u

* saturation margin of the four devices on VP, VDS less VDSAT
let sat_cs = abs(@m.xchip.xtop.xea.xmcs.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xchip.xtop.xea.xmcs.msky130_fd_pr__nfet_01v8[vdsat])
let sat_pa_n = abs(@m.xchip.xtop.xpa.xmob.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xchip.xtop.xpa.xmob.msky130_fd_pr__nfet_01v8[vdsat])
let sat_pu = abs(@m.xchip.xtop.xea.xmpu.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xchip.xtop.xea.xmpu.msky130_fd_pr__pfet_01v8[vdsat])
let sat_pa_p = abs(@m.xchip.xtop.xpa.xmoa.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xchip.xtop.xpa.xmoa.msky130_fd_pr__pfet_01v8[vdsat])
meas tran sat_cs_v find sat_cs at=10u
meas tran sat_pa_n_v find sat_pa_n at=10u
meas tran sat_pu_v find sat_pu at=10u
meas tran sat_pa_p_v find sat_pa_p at=10u
let vp_sat_mv = 1000*min(min(sat_cs_v, sat_pa_n_v), min(sat_pu_v, sat_pa_p_v))
let vout_v = vout_avg
let vp_v = vp_avg
let vg_v = vg_avg
echo "vout_v = $&vout_v"
echo "vp_v = $&vp_v"
echo "vg_v = $&vg_v"
echo "vp_sat_mv = $&vp_sat_mv"
.endc
.end
