* por_block: ldo_por alone through a slow ramp, a fast ramp and a VIN dip

* ramp time, then a dip to vdip for tdipl (tdip beyond the run leaves it out)
.param tramp=1m tdip=1 vdip=0.8 tdipl=10u
VIN vin 0 pwl(0 0 {tramp} {vdd} {tdip} {vdd} {tdip+1u} {vdip} {tdip+1u+tdipl} {vdip} {tdip+2u+tdipl} {vdd})
REN vin en 1k

XDUT vin 0 en rst vin_ok ldo_por

* controller's two RESET_B pins and the wire to them
CRB rst 0 20f
CWR rst 0 10f

.control
set num_threads=1
set failed = 0
save v(vin) v(rst) v(en) v(xdut.good)

* slow ramp, 1 ms to full VIN
tran 0.5u 1.2m 0 0.5u
let good_up = v(xdut.good) - v(vin)/2
let rst_up = v(rst) - v(vin)/2
let t_low = -1
let t_trip = -1
let t_release = -1
meas tran t_low when v(vin)=0.9 rise=1
meas tran t_trip when good_up=0 rise=1 from=$&t_low
meas tran t_release when rst_up=0 rise=1 from=$&t_low
if t_low lt 0 or t_trip lt 0 or t_release lt 0
  echo "por_block: a measure of the slow ramp found no point"
  set failed = 1
end
meas tran slow_trip find v(vin) at=$&t_trip
set slow_trip_v = $&slow_trip
let slow_delay = 1e6*(t_release - t_trip)
set slow_release = $&slow_delay

* fast ramp, 10 us, then the dip
alterparam tramp=10u
alterparam tdip=60u
reset
tran 10n 110u 0 20n
let good_up = v(xdut.good) - v(vin)/2
let rst_up = v(rst) - v(vin)/2
let t_low = -1
let t_trip = -1
let t_release = -1
let rst_dip = -99
let rst_margin = 99
let rst_end = -99
meas tran t_low when v(vin)=0.9 rise=1
meas tran t_trip when good_up=0 rise=1 from=$&t_low to=60u
meas tran t_release when rst_up=0 rise=1 from=$&t_low to=60u
meas tran rst_dip min v(rst) from=60u to=73u
meas tran rst_margin min rst_up from=60u to=73u
meas tran rst_end find v(rst) at=109u
if t_low lt 0 or t_trip lt 0 or t_release lt 0 or rst_dip lt -90 or rst_margin gt 90 or rst_end lt -90
  echo "por_block: a measure of the fast ramp or the dip found no point"
  set failed = 1
end
meas tran fast_trip find v(vin) at=$&t_trip
let fast_delay = 1e6*(t_release - t_trip)
let dip_reset = rst_margin lt 0

if $failed eq 0
  echo "slow_trip_v = $slow_trip_v"
  echo "slow_release_after_trip_us = $slow_release"
  echo "fast_trip_v = $&fast_trip"
  echo "fast_release_after_trip_us = $&fast_delay"
  echo "dip_reset = $&dip_reset"
  echo "dip_rst_min_v = $&rst_dip"
  echo "dip_end_rst_v = $&rst_end"
end
.endc

.end
