* system: the whole circuit with its controller, TCLK at 4 MHz
.include ../cells/ldo_chip.spice
.include ../build/frames/system.sp
.include pins.inc
.include load.inc

vin vin 0 {vdd}
ven en_src 0 pwl(0 0 0.5u 0 0.51u {vdd})
ren en_src en 1k
rtclk tclk_src tclk 1k
rtdi tdi_src tdi 1k

xchip vin 0 vout en vref1 vref2 ibias tclk tdi atest ldo_chip
vload lset 0 1
xload vout 0 lset follow_load
cext vout 0 40p

* tester force on ATEST, placed from the frames
* With channel 0 selected (frame 3) the relay forces 1.25 and 1.15 V onto the regulated VOUT, which
* gives the switch alone. With channel 3 selected and the sink still off (frame 6) it forces 400
* and 50 mV under VIN, which gives the path through the replica resistor. Each closure starts
* 0.25 us after its frame and ends 1.45 us after it, well ahead of the first sink step 4 us after
* the frame. The path ends at 50 mV under VIN, near where ATEST settles with the sink off, so the
* replica read 1 us ahead of the step sees no tail of the force.
vforce force 0 pwl(0 1.25 {frame3_last+0.85u} 1.25 {frame3_last+0.87u} 1.15
+ {frame6_last} 1.15 {frame6_last+0.02u} {vdd-0.4} {frame6_last+0.85u} {vdd-0.4}
+ {frame6_last+0.87u} {vdd-0.05})
rforce force forced 100
vrelay relay 0 pwl(0 0 {frame3_last+0.25u} 0 {frame3_last+0.27u} 1 {frame3_last+1.45u} 1
+ {frame3_last+1.47u} 0 {frame6_last+0.25u} 0 {frame6_last+0.27u} 1 {frame6_last+1.45u} 1
+ {frame6_last+1.47u} 0)
srelay forced atest relay 0 tester_relay
.model tester_relay sw vt=0.5 vh=0 ron=1 roff=1e12

* trtol, KLU and bypass of the clocked benches
.include clocked.inc

.control
set num_threads=1
save v(vin) v(vout) v(atest) v(xchip.sel0) v(xchip.sel1) v(xchip.sel2) v(xchip.sel3) v(xchip.sink_on) v(xchip.sink_en)
+ v(force) v(relay) i(vforce) v(xchip.trim0) v(xchip.trim1) v(xchip.trim2) v(xchip.trim3) v(xchip.trim_meas)
+ @m.xchip.xtop.xsink.xm0.msky130_fd_pr__nfet_01v8[id] @m.xchip.xtop.xsink.xm1.msky130_fd_pr__nfet_01v8[id]
+ @m.xchip.xtop.xsink.xm2.msky130_fd_pr__nfet_01v8[id] @m.xchip.xtop.xsink.xm3.msky130_fd_pr__nfet_01v8[id]
+ @m.xchip.xtop.xsink.xm4.msky130_fd_pr__nfet_01v8[id] @m.xchip.xtop.xsink.xm5.msky130_fd_pr__nfet_01v8[id]
+ @m.xchip.xtop.xsink.xm6.msky130_fd_pr__nfet_01v8[id] @m.xchip.xtop.xsink.xm7.msky130_fd_pr__nfet_01v8[id]
+ @m.xchip.xtop.xsink.xm8.msky130_fd_pr__nfet_01v8[id] @m.xchip.xtop.xsink.xm9.msky130_fd_pr__nfet_01v8[id]
* 3 ns step ceiling, with the controller's step aid; 1 ns without it
tran 10n 48.5u 0 3n

* true sink current, the drain currents of the ten mirror slices
let isink_true = @m.xchip.xtop.xsink.xm0.msky130_fd_pr__nfet_01v8[id]
let isink_true = isink_true + @m.xchip.xtop.xsink.xm1.msky130_fd_pr__nfet_01v8[id]
let isink_true = isink_true + @m.xchip.xtop.xsink.xm2.msky130_fd_pr__nfet_01v8[id]
let isink_true = isink_true + @m.xchip.xtop.xsink.xm3.msky130_fd_pr__nfet_01v8[id]
let isink_true = isink_true + @m.xchip.xtop.xsink.xm4.msky130_fd_pr__nfet_01v8[id]
let isink_true = isink_true + @m.xchip.xtop.xsink.xm5.msky130_fd_pr__nfet_01v8[id]
let isink_true = isink_true + @m.xchip.xtop.xsink.xm6.msky130_fd_pr__nfet_01v8[id]
let isink_true = isink_true + @m.xchip.xtop.xsink.xm7.msky130_fd_pr__nfet_01v8[id]
let isink_true = isink_true + @m.xchip.xtop.xsink.xm8.msky130_fd_pr__nfet_01v8[id]
let isink_true = isink_true + @m.xchip.xtop.xsink.xm9.msky130_fd_pr__nfet_01v8[id]
let iforce = i(vforce)

set wr_singlescale
set wr_vecnames
wrdata wave.txt v(vin) v(vout) v(atest) v(xchip.sel0) v(xchip.sel1) v(xchip.sel2) v(xchip.sel3) v(xchip.sink_on) v(xchip.sink_en)
+ v(force) v(relay) iforce isink_true v(xchip.trim0) v(xchip.trim1) v(xchip.trim2) v(xchip.trim3)
+ v(xchip.trim_meas)
.endc
.end
