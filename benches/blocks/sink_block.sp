* sink_block: ldo_sink alone, one on and off cycle of SINK_ON

* supplies and bias
VIN vin 0 {vdd}
INS vin ns 10u
RNS ns 0 1meg
VOUT vout 0 1.2

* SINK_ON from a logic gate on VIN
VON on 0 pwl(0 0 1u 0 1.01u {vdd} 13u {vdd} 13.01u 0 25u 0)

XDUT vin 0 ns on vout rep ldo_sink

.control
set num_threads=1
tran 10n 25u

let isink = -i(VOUT)
let isup = -i(VIN)

* steady values, sink on and after it is off
meas tran ion find isink at=12.9u
meas tran isupon find isup at=12.9u
meas tran vrepon find v(rep) at=12.9u
meas tran ioff find isink at=24.9u
meas tran nsrest find v(ns) at=0.9u
meas tran nson find v(ns) at=12.9u

* edges, 10 to 90 % of the steady current
let ilow = 0.1*ion
let ihigh = 0.9*ion
meas tran ton10 when isink=ilow rise=1
meas tran ton90 when isink=ihigh rise=1
meas tran toff90 when isink=ihigh fall=1
meas tran toff10 when isink=ilow fall=1

* NS during both edges, against its resting value
meas tran nsmax max v(ns) from=1u to=25u
meas tran nsmin min v(ns) from=1u to=25u

* INS is ideal, so the rest of the supply current is the replica's
let irep = isupon - 10u
let ins = 10u - nson/1meg
let nsup = nsmax - nsrest
let nsdown = nsrest - nsmin
let nsstep = (nsup gt nsdown)*nsup + (nsup le nsdown)*nsdown

let isink_ma = ion*1e3
let irep_ua = irep*1e6
let vrep_v = vrepon
let ratio = ion/irep
let edge_on_us = (ton90 - ton10)*1e6
let edge_off_us = (toff10 - toff90)*1e6
let ns_step_mv = nsstep*1e3
let ioff_na = ioff*1e9
let ins_ua = ins*1e6
print isink_ma irep_ua vrep_v ratio edge_on_us edge_off_us ns_step_mv ioff_na ins_ua
.endc

.end
