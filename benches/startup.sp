* startup: VOUT from an EN edge (ramp 0) or a VIN ramp with EN tied to VIN, at {iload} and {cload}
.include ../cells/ldo_chip.spice
.include pins.inc
.include load.inc
.include idle.inc

* ramp 0: VIN settled and an EN edge at 1 us. Otherwise VIN ramps from 0 at 1 us over {ramp}
* and EN follows it through its 1 kOhm.
.param ramp = 0
.param vin_start = {ramp > 0 ? 0 : vdd}
.param rise = {max(ramp, 10n)}
vin vin 0 pwl(0 {vin_start} 1u {vin_start} {1u + rise} {vdd})
ven en_src 0 pwl(0 0 1u 0 {1u + rise} {vdd})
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
* VOUT where it moves, and t_on on ss_hot at 10 mA and 100 pF came within 10 ns of a run with a
* 50 ns ceiling (8.618 against 8.612 us, signoff sim on commit c59fb68, core extracted).
* The slowest start, a 10 us VIN ramp on ss_cold, settles by 21 us.
tran 10n 30u 0 200n
set wr_singlescale
set wr_vecnames
wrdata wave.txt v(en) v(vout)
.endc
.end
