* psr: supply rejection at 10 mA and {cload}
.include ../cells/ldo_chip.spice
.include ../build/ctrl/ldo_ctrl_reset.nodeset
.include pins.inc
.include idle.inc

vin vin 0 {vdd} ac 1
ven en_src 0 {vdd}
ren en_src en 1k

xchip vin 0 vout en vref1 vref2 ibias tclk tdi atest ldo_chip
iload vout 0 {iload}
cext vout 0 {cload-10p}

* KLU and noopiter, as in the loop bench: the whole chip's operating point needs gmin stepping
.options klu noopiter

.control
set num_threads=1
op
* test mode must be off at the solved point, else the sink loads the output
let ctrl_high = vecmax(abs(v(xchip.sel0)) + abs(v(xchip.sel1)) + abs(v(xchip.sel2)) + abs(v(xchip.sel3)) + abs(v(xchip.sink_on)) + abs(v(xchip.sink_en)))
echo "ctrl_high_v = $&ctrl_high"
if ctrl_high > 0.2
  echo "error: the controller's operating point has a test output high"
else
ac dec 20 100 10meg
let psr = -db(v(vout))
meas ac psr_1k find psr at=1k
meas ac psr_100k find psr at=100k
let psr_1k_db = psr_1k
let psr_100k_db = psr_100k
echo "psr_1k_db = $&psr_1k_db"
echo "psr_100k_db = $&psr_100k_db"
end
.endc
.end
