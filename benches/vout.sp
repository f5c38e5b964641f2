* vout: output voltage at {iload}, operating point with the controller in reset
.include ../cells/ldo_chip.spice
.include ../build/ctrl/ldo_ctrl_reset.nodeset
.include pins.inc
.include idle.inc

vin vin 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k

xchip vin 0 vout en vref1 vref2 ibias tclk tdi atest ldo_chip
iload vout 0 {iload}
cext vout 0 10p

* KLU and noopiter: at ff_hot this operating point took 7 to 8 s against 20 s with the default
* solver and no options. Newton from the nodesets alone never converges on the whole chip, so
* noopiter goes straight to gmin stepping instead of spending its iterations first.
.options klu noopiter

.control
set num_threads=1
op

* test mode must be off at the solved point, else the sink loads the output
let ctrl_high = abs(v(xchip.sel0)) + abs(v(xchip.sel1)) + abs(v(xchip.sel2)) + abs(v(xchip.sel3)) + abs(v(xchip.sink_on)) + abs(v(xchip.sink_en))
echo "ctrl_high_v = $&ctrl_high"
if ctrl_high > 0.2
  echo "error: the controller's operating point has a test output high"
else

let vout_v = v(vout)
let vp_v = v(xchip.xtop.vp)
let vg_v = v(xchip.xtop.vg)
echo "vout_v = $&vout_v"
echo "vp_v = $&vp_v"
echo "vg_v = $&vg_v"
end
.endc
.end
