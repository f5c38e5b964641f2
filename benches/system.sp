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
* cshunt: 6 fF from every node to ground, an estimate beyond the wire loads of the controller's
* netlist (Magic extracts 1.2 to 3.1 fF of wiring on the kit's flip-flop nodes). With the 1 fF
* estimate alone a step over 1 ns let a latch settle in its other state; a 2 fF shunt still
* miscounted at 2 ns on ff_hot, and 4 or 6 fF kept the 1 ns logic at 2 to 3 ns (design failure
* note on CI time)
.options klu bypass=1 cshunt=6e-15

.control
set num_threads=1
save v(vin) v(vout) v(atest) v(xchip.sel0) v(xchip.sel1) v(xchip.sel2) v(xchip.sel3) v(xchip.sink_on) v(xchip.sink_en)
* 3 ns step ceiling with the shunt above; 1 ns without it
tran 10n 38u 0 3n
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(vin) v(vout) v(atest) v(xchip.sel0) v(xchip.sel1) v(xchip.sel2) v(xchip.sel3) v(xchip.sink_on) v(xchip.sink_en)
.endc
.end
