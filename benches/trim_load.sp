* trim_load: VOUT while end codes reach the trim at {iload} and {cload}, code 0 to +7 at 5 us and to -8 at 40 us
.include ../cells/ldo_top.spice
.include pins.inc
.include load.inc

* the soft start as it stands after its ramp, so the operating point starts regulating
.nodeset v(xtop.ramp)={vdd} v(xtop.xss.hold)=0 v(vin_ok)={vdd}
.nodeset v(xtop.ref1)=0.5 v(xtop.ref2)=0.5 v(xtop.reft)=0.5

vin vin 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k

* trim bits as the register drives them, all at one clock edge
vt0 t0 0 pwl(0 0 5u 0 5.002u {vdd} 40u {vdd} 40.002u 0)
vt1 t1 0 pwl(0 0 5u 0 5.002u {vdd} 40u {vdd} 40.002u 0)
vt2 t2 0 pwl(0 0 5u 0 5.002u {vdd} 40u {vdd} 40.002u 0)
vt3 t3 0 pwl(0 0 40u 0 40.002u {vdd})

* test outputs idle
vidle idle 0 0

xtop vin 0 vout en vref1 vref2 ibias atest idle idle idle idle idle idle rst_n vfb vfb
+ t0 t1 t2 t3 idle vin_ok ldo_top
vload lset 0 {1000*iload}
xload vout 0 lset follow_load
cext vout 0 {cload}

.options klu

.control
set num_threads=1
save v(vout) v(xtop.reft) v(xtop.ref2)
tran 20n 75u 0 100n
let offset = 1000*(v(xtop.reft) - v(xtop.ref2))
meas tran vout_before find v(vout) at=4.9u
meas tran offset_high find offset at=39.9u
meas tran offset_low find offset at=75u
meas tran vout_max max v(vout) from=5u to=75u
meas tran vout_min min v(vout) from=5u to=75u
let error_high = 100*abs(vout_max/1.2 - 1)
let error_low = 100*abs(vout_min/1.2 - 1)
let vout_error_pct = error_high
if error_low > error_high
  let vout_error_pct = error_low
end
let kick_up_mv = 1000*(vout_max - vout_before)
let kick_down_mv = 1000*(vout_before - vout_min)
echo "vout_error_pct = $&vout_error_pct"
echo "kick_up_mv = $&kick_up_mv"
echo "kick_down_mv = $&kick_down_mv"
echo "offset_high_mv = $&offset_high"
echo "offset_low_mv = $&offset_low"
.endc
.end
