* vp_margin: saturation margin of the devices on VP at {iload}, schematic core only
.include ../cells/ldo_chip.spice
.include ../build/ctrl/ldo_ctrl_reset.nodeset
.include pins.inc
.include idle.inc

vin vin 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k

xchip vin 0 vout en vref1 vref2 ibias tclk tdi atest ldo_chip
iload vout 0 {iload}
cext vout 0 10p

.control
set num_threads=1
op

* test mode must be off at the solved point, else the sink loads the output
let ctrl_high = abs(v(xchip.sel0)) + abs(v(xchip.sel1)) + abs(v(xchip.sel2)) + abs(v(xchip.sel3)) + abs(v(xchip.sink_on)) + abs(v(xchip.sink_en))
echo "ctrl_high_v = $&ctrl_high"
if ctrl_high > 0.2
  echo "error: the controller's operating point has a test output high"
else

* saturation margin of the four devices on VP, VDS less VDSAT
let sat_cs = abs(@m.xchip.xtop.xea.xmcs.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xchip.xtop.xea.xmcs.msky130_fd_pr__nfet_01v8[vdsat])
let sat_pa_n = abs(@m.xchip.xtop.xpa.xmob.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xchip.xtop.xpa.xmob.msky130_fd_pr__nfet_01v8[vdsat])
let sat_pu = abs(@m.xchip.xtop.xea.xmpu.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xchip.xtop.xea.xmpu.msky130_fd_pr__pfet_01v8[vdsat])
let sat_pa_p = abs(@m.xchip.xtop.xpa.xmoa.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xchip.xtop.xpa.xmoa.msky130_fd_pr__pfet_01v8[vdsat])
let vp_sat_mv = 1000*min(min(sat_cs, sat_pa_n), min(sat_pu, sat_pa_p))
echo "vp_sat_mv = $&vp_sat_mv"
end
.endc
.end
