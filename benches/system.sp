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

* trtol=1 makes the step follow each clock edge through the flip-flops: with the default, at ff
* a whole edge and the flip-flops' outputs fell into one 1 ns step, and a counter took a wrong value
.options trtol=1
* KLU: half again as fast on the whole chip's transient. bypass skips the evaluation of devices
* whose terminals have not moved, which are most of the controller's between edges.
.options klu bypass=1

.control
set num_threads=1
save v(vin) v(vout) v(atest) v(xchip.sel0) v(xchip.sel1) v(xchip.sel2) v(xchip.sel3) v(xchip.sink_on) v(xchip.sink_en)
* 1 ns step ceiling: with 2.5 ns or more the controller's latches lose state at clock edges
tran 10n 38u 0 1n
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(vin) v(vout) v(atest) v(xchip.sel0) v(xchip.sel1) v(xchip.sel2) v(xchip.sel3) v(xchip.sink_on) v(xchip.sink_en)
.endc
.end
