* iq: quiescent current at no load, test mode off
.include ../cells/ldo_chip.spice
.include pins.inc
.include idle.inc

vin vin 0 {vdd}
ven en_src 0 pwl(0 0 0.5u 0 0.51u {vdd})
ren en_src en 1k

xchip vin 0 vout en vref1 vref2 ibias tclk tdi atest ldo_chip
cext vout 0 10p

* KLU, the sparse solver of the other whole-chip benches
.options klu

.control
set num_threads=1
save i(vin) v(ibias) v(vout)
* read once the soft start's ramp has reached VIN and its charging current has stopped
tran 20n 20u
meas tran ivin avg i(vin) from=18u to=20u
meas tran vbias avg v(ibias) from=18u to=20u
* VIN's current plus what flows into the IBIAS pin (the source less its 1 MOhm shunt)
let iq_ua = 1e6*(-ivin + 10u - vbias/1meg)
echo "iq_ua = $&iq_ua"
.endc
.end
