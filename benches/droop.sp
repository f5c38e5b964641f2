* droop: load step from 1 to 10 mA in 1 us at {cload}
.include ../cells/ldo_chip.spice
.include pins.inc
.include load.inc
.include idle.inc

vin vin 0 {vdd}
ven en_src 0 pwl(0 0 0.5u 0 0.51u {vdd})
ren en_src en 1k

xchip vin 0 vout en vref1 vref2 ibias tclk tdi atest ldo_chip
* The soft start has VOUT flat from 10 us at ss_cold, so the step starts at 15 us
vload lset 0 pwl(0 1 15u 1 16u 10)
xload vout 0 lset follow_load
cext vout 0 {cload-10p}

* KLU: a third faster on the whole chip, same figures
.options klu

.control
set num_threads=1
save v(vout)
* 20 ns step ceiling: the default of 5 ns took four times the steps for the same figures
* (at tt: 35.26 against 35.21 mV undershoot, 1.334 against 1.333 us settling)
tran 5n 25u 0 20n
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(vout)
.endc
.end
