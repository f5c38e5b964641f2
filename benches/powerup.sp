* powerup: VIN ramps with EN tied to it from a test-mode and trimmed start, the reset must clear both
.include ../cells/ldo_chip.spice
.include ../build/ctrl/ldo_ctrl_test_state.ic
.include pins.inc
.include load.inc
.include idle.inc

* The ramp starts at 1.0 V, where the flip-flops hold the test-mode state of their .ic lines.
* Below that ngspice brings them up in reset by itself.
vin vin 0 pwl(0 1.0 5u {vdd})
ren vin en 1k

xchip vin 0 vout en vref1 vref2 ibias tclk tdi atest ldo_chip
vload lset 0 1
xload vout 0 lset follow_load
cext vout 0 10p

* KLU, the sparse solver of the other whole-chip benches
.options klu

.control
set num_threads=1
save v(vin) v(vout) v(xchip.rst_n) v(xchip.xtop.xpor.good) v(xchip.sel0) v(xchip.sel1) v(xchip.sel2) v(xchip.sel3) v(xchip.sink_on) v(xchip.sink_en)
+ v(xchip.trim0) v(xchip.trim1) v(xchip.trim2) v(xchip.trim3) v(xchip.trim_meas)
* 20 ns step ceiling: the default of 10 ns took twice the steps; at tt the release moved from
* 5.249 to 5.260 us and the test outputs stayed cleared
tran 10n 30u 0 20n
let test_sum = v(xchip.sel0) + v(xchip.sel1) + v(xchip.sel2) + v(xchip.sel3) + v(xchip.sink_on) + v(xchip.sink_en)
let trim_sum = v(xchip.trim0) + v(xchip.trim1) + v(xchip.trim2) + v(xchip.trim3) + v(xchip.trim_meas)
let good_up = v(xchip.xtop.xpor.good) - v(vin)/2
let rst_up = v(xchip.rst_n) - v(vin)/2

* each figure only where its measures found their points
let test_start = -99
let t_trip = -1
let t_release = -1
let test_peak = -99
let trim_start = -99
let trim_peak = -99
let vout_end = -99
meas tran test_start find test_sum at=0
meas tran trim_start find trim_sum at=0
meas tran t_trip when good_up=0 rise=1
meas tran t_release when rst_up=0 rise=1
meas tran vout_end avg v(vout) from=28u to=30u

if test_start gt -90
  echo "test_start_v = $&test_start"
end
if trim_start gt -90
  echo "trim_start_v = $&trim_start"
end
if vout_end gt -90
  echo "vout_end_v = $&vout_end"
end
if t_trip gt 0 and t_release gt 0
  let reset_release_us = 1e6*(t_release - t_trip)
  echo "reset_release_us = $&reset_release_us"
  meas tran test_peak max test_sum from=$&t_release to=30u
  if test_peak gt -90
    echo "test_max_v = $&test_peak"
  end
  meas tran trim_peak max trim_sum from=$&t_trip to=30u
  if trim_peak gt -90
    echo "trim_max_v = $&trim_peak"
  end
else
  echo "powerup: no level trip or no reset release found"
end
.endc
.end
