* noise: output noise at 10 mA, 10 Hz to 100 kHz
.include ../cells/ldo_chip.spice
.include ../build/ctrl/ldo_ctrl_reset.nodeset
.include pins.inc
.include idle.inc

vin vin 0 {vdd} ac 1
ven en_src 0 {vdd}
ren en_src en 1k

xchip vin 0 vout en vref1 vref2 ibias tclk tdi atest ldo_chip
iload vout 0 10m
cext vout 0 10p

* noopiter, as in the loop bench: the whole chip's operating point needs gmin stepping.
* No KLU here: ngspice's noise analysis does not run with it.
.options noopiter

.control
set num_threads=1
op
let ctrl_high = vecmax(abs(v(xchip.sel0)) + abs(v(xchip.sel1)) + abs(v(xchip.sel2)) + abs(v(xchip.sel3)) + abs(v(xchip.sink_on)) + abs(v(xchip.sink_en)))
echo "ctrl_high_v = $&ctrl_high"
if ctrl_high > 0.2
  echo "error: the controller's operating point has a test output high"
else
* the 10 kOhm reference resistors and the bias shunt add their thermal noise, as the bench's own would
noise v(vout) vin dec 20 10 100k
setplot noise2
let noise_uvrms = 1e6*onoise_total
echo "noise_uvrms = $&noise_uvrms"
end
.endc
.end
