* tester: production read of the sink through the pins, with the replica resistor calibrated on ATEST
.include ../cells/ldo_chip.spice
.include ../build/frames/tester.sp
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

* tester force on ATEST
* The relay closes twice. With channel 3 selected (frame at 7 us) it forces 50 and 400 mV under
* VIN, the span that VREP covers between sink off and sink on, and opens well before the sink
* frame's first SINK_ON edge (11.25 us + 4 us). With channel 0 selected (frame at 19.5 us) it
* forces 1.25 and 1.15 V onto the regulated VOUT, which gives the switch alone, and opens 1.25 us
* ahead of that frame's first sink step.
vforce force 0 pwl(0 {vdd-0.05} 8.25u {vdd-0.05} 8.27u {vdd-0.4} 12u {vdd-0.4} 12.02u 1.25
+ 21u 1.25 21.02u 1.15)
rforce force forced 100
vrelay relay 0 pwl(0 0 7.25u 0 7.27u 1 9.25u 1 9.27u 0 19.75u 0 19.77u 1 22.25u 1 22.27u 0)
srelay forced atest relay 0 tester_relay
.model tester_relay sw vt=0.5 vh=0 ron=1 roff=1e12

* trtol, KLU and bypass of the clocked benches
.include clocked.inc

.control
set num_threads=1
save v(vin) v(vout) v(atest) v(force) v(relay) i(vforce) v(xchip.xtop.vrep) v(xchip.sink_on)
+ @m.xchip.xtop.xsink.xm0.msky130_fd_pr__nfet_01v8[id] @m.xchip.xtop.xsink.xm1.msky130_fd_pr__nfet_01v8[id]
+ @m.xchip.xtop.xsink.xm2.msky130_fd_pr__nfet_01v8[id] @m.xchip.xtop.xsink.xm3.msky130_fd_pr__nfet_01v8[id]
+ @m.xchip.xtop.xsink.xm4.msky130_fd_pr__nfet_01v8[id] @m.xchip.xtop.xsink.xm5.msky130_fd_pr__nfet_01v8[id]
+ @m.xchip.xtop.xsink.xm6.msky130_fd_pr__nfet_01v8[id] @m.xchip.xtop.xsink.xm7.msky130_fd_pr__nfet_01v8[id]
+ @m.xchip.xtop.xsink.xm8.msky130_fd_pr__nfet_01v8[id] @m.xchip.xtop.xsink.xm9.msky130_fd_pr__nfet_01v8[id]
+ @m.xchip.xtop.xsink.xmr.msky130_fd_pr__nfet_01v8[id]
* 3 ns step ceiling, with the controller's step aid; 1 ns without it
tran 10n 27.75u 0 3n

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
let irep_true = @m.xchip.xtop.xsink.xmr.msky130_fd_pr__nfet_01v8[id]
let iforce = i(vforce)
let vrep = v(xchip.xtop.vrep)
let sink_on = v(xchip.sink_on)

set wr_singlescale
set wr_vecnames
wrdata wave.txt v(vin) v(atest) v(force) v(relay) iforce v(vout) vrep sink_on isink_true irep_true
.endc
.end
