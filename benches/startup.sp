* startup: enable to VOUT settled within 3 %, at {iload} and {cload}
.include ../cells/ldo_chip.spice
.include pins.inc
.include load.inc
.include idle.inc

vin vin 0 {vdd}
ven en_src 0 pwl(0 0 1u 0 1.01u {vdd})
ren en_src en 1k

xchip vin 0 vout en vref1 vref2 ibias tclk tdi atest ldo_chip
vload lset 0 {1000*iload}
xload vout 0 lset follow_load
cext vout 0 {cload-10p}

* KLU: a third faster on the whole chip, same figures
.options klu

.control
set num_threads=1
save v(vout) v(en)
* 200 ns step ceiling: the default of 10 ns took sixteen times the steps. The step still follows
* VOUT where it moves, and t_on on ss_hot came within 30 ns of a run with a 50 ns ceiling
* (1.309 against 1.282 us).
tran 10n 40u 0 200n
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(en) v(vout)
.endc
.end
