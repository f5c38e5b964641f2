* powerup: VIN ramps with EN tied to it, test mode must stay off
.include ../cells/ldo_chip.spice
.include pins.inc
.include idle.inc

vin vin 0 pwl(0 0 10u {vdd})
ren vin en 1k

xchip vin 0 vout en vref1 vref2 ibias tclk tdi atest ldo_chip
iload vout 0 1m
cext vout 0 10p

.control
set num_threads=1
save v(vin) v(vout) v(xchip.rst_n) v(xchip.sel0) v(xchip.sel1) v(xchip.sel2) v(xchip.sel3) v(xchip.sink_on) v(xchip.sink_en)
tran 10n 40u
let test_sum = v(xchip.sel0) + v(xchip.sel1) + v(xchip.sel2) + v(xchip.sel3) + v(xchip.sink_on) + v(xchip.sink_en)
meas tran t_valid when v(vin)=1.4 rise=1
meas tran test_peak max test_sum from=t_valid to=40u
meas tran t_release when v(xchip.rst_n)=0.9 rise=1 from=t_valid
meas tran vout_end avg v(vout) from=38u to=40u
let test_max_v = test_peak
let reset_after_valid_us = 1e6*(t_release - t_valid)
let vout_end_v = vout_end
echo "test_max_v = $&test_max_v"
echo "reset_after_valid_us = $&reset_after_valid_us"
echo "vout_end_v = $&vout_end_v"
.endc
.end
