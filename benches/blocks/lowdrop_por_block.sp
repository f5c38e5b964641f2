* lowdrop_por_block: lowdrop_por alone through ramps, dips, steps of VIN and EN low

* ramp and dip, a step to vtop2, and a ramp down, in series (times beyond the run leave a part out)
.param vtop={vdd} vtop2={vdd} tramp=1m tdip=1 vdip=0.8 dipus=10 tstep=1 tdown=1 tfall=1m tenoff=1
V1 n1 0 pwl(0 0 {tramp} {vtop} {tdip} {vtop} {tdip+1u} {vdip} {tdip+1u+dipus*1u} {vdip} {tdip+2u+dipus*1u} {vtop})
V2 n2 n1 pwl(0 0 {tstep} 0 {tstep+1u} {vtop2-vtop})
V3 vin n2 pwl(0 0 {tdown} 0 {tdown+tfall} {-vtop})

* EN follows VIN through 1 kOhm, and is pulled low for 2 us from tenoff
VENOFF enoff 0 pwl(0 0 {tenoff} 0 {tenoff+10n} 1 {tenoff+2u} 1 {tenoff+2u+10n} 0)
BEN ens 0 v = v(vin)*(1 - v(enoff))
REN ens en 1k

XDUT vin 0 en rst vin_ok lowdrop_por

* controller's two RESET_B pins and the wire to them
CRB rst 0 20f
CWR rst 0 10f

.control
set num_threads=1
set failed = 0
save v(vin) v(rst) v(vin_ok) v(en) v(xdut.good) v(xdut.det) i(v1)

* 1 ms ramp up, then 1 ms ramp down
alterparam tdown=1.4m
reset
tran 0.5u 2.5m 0 0.5u
let good_up = v(xdut.good) - v(vin)/2
let rst_up = v(rst) - v(vin)/2
let ok_up = v(vin_ok) - v(vin)/2
let t_low = -1
let t_trip = -1
let t_ok = -1
let t_release = -1
let t_fall = -1
let t_rst_fall = -1
let t_ok_fall = -1
let rst_top = -1
meas tran t_low when v(vin)=0.6 rise=1
meas tran t_trip when good_up=0 rise=1 from=$&t_low
meas tran t_ok when ok_up=0 rise=1 from=$&t_low
meas tran t_release when rst_up=0 rise=1 from=$&t_low
meas tran rst_top min rst_up from=1.1m to=1.4m
meas tran t_fall when good_up=0 fall=1 from=1.4m
meas tran t_rst_fall when rst_up=0 fall=1 from=1.4m
meas tran t_ok_fall when ok_up=0 fall=1 from=1.4m
if t_low lt 0 or t_trip lt 0 or t_ok lt 0 or t_release lt 0 or t_fall lt 0 or t_rst_fall lt 0 or t_ok_fall lt 0
  echo "lowdrop_por_block: a measure of the 1 ms ramps found no point"
  set failed = 1
else
  meas tran rise_1ms find v(vin) at=$&t_trip
  meas tran ok_rise_1ms find v(vin) at=$&t_ok
  meas tran fall_1ms find v(vin) at=$&t_fall
  meas tran rst_fall_1ms find v(vin) at=$&t_rst_fall
  meas tran ok_fall_1ms find v(vin) at=$&t_ok_fall
  let release_1ms = 1e6*(t_release - t_trip)
  let held_1ms = rst_top gt 0
  set rise_1ms_v = $&rise_1ms
  set ok_rise_1ms_v = $&ok_rise_1ms
  set fall_1ms_v = $&fall_1ms
  set rst_fall_1ms_v = $&rst_fall_1ms
  set ok_fall_1ms_v = $&ok_fall_1ms
  set release_1ms_us = $&release_1ms
  set held_1ms_ok = $&held_1ms
end

* 10 us ramp, with EN low for 2 us at 80 us
alterparam tdown=1
alterparam tramp=10u
alterparam tenoff=80u
reset
tran 10n 100u 0 20n
let good_up = v(xdut.good) - v(vin)/2
let rst_up = v(rst) - v(vin)/2
let t_low = -1
let t_trip = -1
let t_release = -1
let rst_before = -99
let rst_en_low = 99
let rst_after = -99
meas tran t_low when v(vin)=0.6 rise=1
meas tran t_trip when good_up=0 rise=1 from=$&t_low
meas tran t_release when rst_up=0 rise=1 from=$&t_low
meas tran rst_before min rst_up from=70u to=80u
meas tran rst_en_low max v(rst) from=80.5u to=82u
meas tran rst_after min rst_up from=83u to=100u
if t_low lt 0 or t_trip lt 0 or t_release lt 0 or rst_before lt -90 or rst_en_low gt 90 or rst_after lt -90
  echo "lowdrop_por_block: a measure of the 10 us ramp found no point"
  set failed = 1
else
  meas tran rise_10us find v(vin) at=$&t_trip
  let release_10us = 1e6*(t_release - t_trip)
  let en_low_ok = rst_before gt 0 and rst_en_low lt 0.1 and rst_after gt 0
  set rise_10us_v = $&rise_10us
  set release_10us_us = $&release_10us
  set en_low_asserts = $&en_low_ok
end

* 1 us ramp
alterparam tenoff=1
alterparam tramp=1u
reset
tran 5n 40u 0 10n
let good_up = v(xdut.good) - v(vin)/2
let rst_up = v(rst) - v(vin)/2
let t_low = -1
let t_trip = -1
let t_release = -1
meas tran t_low when v(vin)=0.6 rise=1
meas tran t_trip when good_up=0 rise=1 from=$&t_low
meas tran t_release when rst_up=0 rise=1 from=$&t_low
if t_low lt 0 or t_trip lt 0 or t_release lt 0
  echo "lowdrop_por_block: a measure of the 1 us ramp found no point"
  set failed = 1
else
  meas tran rise_1us find v(vin) at=$&t_trip
  let release_1us = 1e6*(t_release - t_trip)
  set rise_1us_v = $&rise_1us
  set release_1us_us = $&release_1us
end

* dips after a 10 us ramp
* A dip is caught when RST_N falls below VIN/2 between the dip's start and 5 us after VIN is back
* at full level. The hold is how long it stays low after VIN is back, 0 when missed and -1 when
* released before VIN was back.
alterparam tramp=10u
alterparam tdip=60u
set depths = ( 0.3 0.8 1.0 )
foreach label dip_0v3 dip_0v8 dip_1v0
  set depth = $depths[1]
  shift depths
  foreach length 1 3 10
    alterparam vdip=$depth
    alterparam dipus=$length
    reset
    tran 10n 120u 0 20n
    let rst_up = v(rst) - v(vin)/2
    let t_back = 62e-6 + $length*1e-6
    let t_late = t_back + 5e-6
    let rst_before = -99
    let rst_dip = 99
    meas tran rst_before min rst_up from=50u to=60u
    meas tran rst_dip min rst_up from=60u to=$&t_late
    if rst_before lt 0 or rst_dip gt 90
      echo "lowdrop_por_block: RST_N was low before the dip to $depth V for $length us, or a measure found no point"
      set failed = 1
    end
    let caught = rst_dip lt 0
    let hold = 0
    if caught
      meas tran rst_back find rst_up at=$&t_back
      meas tran rst_after min rst_up from=$&t_back to=$&t_late
      let hold = -1
      if rst_back lt 0
        meas tran t_rst_up when rst_up=0 rise=1 from=$&t_back
        let hold = 1e6*(t_rst_up - t_back)
      end
      if rst_back ge 0 and rst_after lt 0
        meas tran t_rst_down when rst_up=0 fall=1 from=$&t_back
        meas tran t_rst_up when rst_up=0 rise=1 from=$&t_rst_down
        let hold = 1e6*(t_rst_up - t_back)
      end
    end
    set {$label}_{$length}us_caught = $&caught
    set {$label}_{$length}us_hold = $&hold
  end
end

* a step from 1.95 to 1.3 V in 1 us, inside the range, must not reset
alterparam tdip=1
alterparam vtop=1.95
alterparam vtop2=1.3
alterparam tstep=60u
reset
tran 10n 120u 0 20n
let rst_up = v(rst) - v(vin)/2
let rst_before = -99
let rst_step = -99
meas tran rst_before min rst_up from=50u to=60u
meas tran rst_step min rst_up from=60u to=120u
if rst_before lt 0
  echo "lowdrop_por_block: RST_N was low before the step down"
  set failed = 1
end
let step_ok = rst_step gt 0
set step_down_no_reset = $&step_ok

* supply current, 0.5 ms after a ramp to 1.3 V and after a step in 1 us to 1.95 V, which must
* not reset
alterparam vtop=1.3
alterparam vtop2=1.95
alterparam tstep=0.5m
reset
tran 0.5u 1m 0 0.5u
meas tran iq_low avg i(v1) from=0.45m to=0.5m
meas tran iq_high avg i(v1) from=0.95m to=1m
let rst_up = v(rst) - v(vin)/2
let rst_before = -99
let rst_step = -99
meas tran rst_before min rst_up from=0.4m to=0.5m
meas tran rst_step min rst_up from=0.5m to=1m
if rst_before lt 0
  echo "lowdrop_por_block: RST_N was low before the step up"
  set failed = 1
end
let step_up_ok = rst_step gt 0
let iq_1v3 = -1e6*iq_low
let iq_1v95 = -1e6*iq_high

if $failed eq 0
  echo "rise_trip_v = $rise_1ms_v"
  echo "fall_trip_v = $fall_1ms_v"
  echo "vin_ok_rise_v = $ok_rise_1ms_v"
  echo "vin_ok_fall_v = $ok_fall_1ms_v"
  echo "rst_fall_v = $rst_fall_1ms_v"
  echo "release_1ms_us = $release_1ms_us"
  echo "held_1ms = $held_1ms_ok"
  echo "rise_trip_10us_v = $rise_10us_v"
  echo "release_10us_us = $release_10us_us"
  echo "rise_trip_1us_v = $rise_1us_v"
  echo "release_1us_us = $release_1us_us"
  echo "en_low_asserts = $en_low_asserts"
  echo "dip_0v3_1us_caught = $dip_0v3_1us_caught"
  echo "dip_0v3_3us_caught = $dip_0v3_3us_caught"
  echo "dip_0v3_10us_caught = $dip_0v3_10us_caught"
  echo "dip_0v8_1us_caught = $dip_0v8_1us_caught"
  echo "dip_0v8_3us_caught = $dip_0v8_3us_caught"
  echo "dip_0v8_10us_caught = $dip_0v8_10us_caught"
  echo "dip_1v0_1us_caught = $dip_1v0_1us_caught"
  echo "dip_1v0_3us_caught = $dip_1v0_3us_caught"
  echo "dip_1v0_10us_caught = $dip_1v0_10us_caught"
  echo "dip_0v3_1us_hold_us = $dip_0v3_1us_hold"
  echo "dip_0v3_3us_hold_us = $dip_0v3_3us_hold"
  echo "dip_0v3_10us_hold_us = $dip_0v3_10us_hold"
  echo "dip_0v8_1us_hold_us = $dip_0v8_1us_hold"
  echo "dip_0v8_3us_hold_us = $dip_0v8_3us_hold"
  echo "dip_0v8_10us_hold_us = $dip_0v8_10us_hold"
  echo "dip_1v0_1us_hold_us = $dip_1v0_1us_hold"
  echo "dip_1v0_3us_hold_us = $dip_1v0_3us_hold"
  echo "dip_1v0_10us_hold_us = $dip_1v0_10us_hold"
  echo "step_down_no_reset = $step_down_no_reset"
  echo "step_up_no_reset = $&step_up_ok"
  echo "iq_1v3_ua = $&iq_1v3"
  echo "iq_1v95_ua = $&iq_1v95"
end
.endc

.end
