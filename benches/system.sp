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

* trtol, KLU, bypass and the 6 fF shunt of the clocked benches
.include clocked.inc

.control
set num_threads=1
save v(vin) v(vout) v(atest) v(xchip.sel0) v(xchip.sel1) v(xchip.sel2) v(xchip.sel3) v(xchip.sink_on) v(xchip.sink_en)
* 3 ns step ceiling, with the shunt of clocked.inc; 1 ns without it
tran 10n 44u 0 3n
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(vin) v(vout) v(atest) v(xchip.sel0) v(xchip.sel1) v(xchip.sel2) v(xchip.sel3) v(xchip.sink_on) v(xchip.sink_en)
.endc
.end
