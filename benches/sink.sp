* sink: internal sink current in test mode, its edge and the movement of NB
.include ../cells/ldo_chip.spice
.include ../build/frames/sink.sp
.include pins.inc
.include load.inc

vin vin 0 {vdd}
ven en_src 0 pwl(0 0 0.5u 0 0.51u {vdd})
ren en_src en 1k
rtclk tclk_src tclk 1k
rtdi tdi_src tdi 1k

xchip vin 0 vout en vref1 vref2 ibias tclk tdi atest ldo_chip
vload lset 0 1
xload vout 0 lset follow_load
cext vout 0 10p

* trtol, KLU and bypass of the clocked benches
.include clocked.inc

.control
set num_threads=1
save i(vin) v(xchip.sink_on) v(xchip.sink_en) v(xchip.xtop.nb) v(xchip.xtop.vrep) v(vout)
* 3 ns step ceiling, with the controller's step aid. Without it, 1.25 ns, or 2 ns under gear, gave
* a flip-flop a wrong value in runs of this deck at ff_hot
tran 10n 14.2u 0 3n
let isup = -i(vin)
meas tran t_rise when v(xchip.sink_on)=0.9 rise=1
meas tran t_fall when v(xchip.sink_on)=0.9 fall=1

* sink current as the step in supply current, sink off just before the edge and on just before it ends
meas tran i_off avg isup from={t_rise-1u} to=t_rise
meas tran i_on avg isup from={t_fall-0.5u} to=t_fall
let isink_ma = 1000*(i_on - i_off)
let i10 = i_off + 0.1*(i_on - i_off)
let i90 = i_off + 0.9*(i_on - i_off)
meas tran t10 when isup=i10 rise=1 from=t_rise
meas tran t90 when isup=i90 rise=1 from=t_rise
let edge_us = 1e6*(t90 - t10)

* NB must hold still while the sink switches
meas tran nb_before avg v(xchip.xtop.nb) from={t_rise-1u} to=t_rise
meas tran nb_max max v(xchip.xtop.nb) from=t_rise to={t_rise+2u}
meas tran nb_min min v(xchip.xtop.nb) from=t_rise to={t_rise+2u}
let nb_move_pct = 100*max(nb_max - nb_before, nb_before - nb_min)/nb_before
meas tran vrep_on find v(xchip.xtop.vrep) at=t_fall

echo "isink_ma = $&isink_ma"
echo "edge_us = $&edge_us"
echo "nb_move_pct = $&nb_move_pct"
echo "vrep_v = $&vrep_on"
.endc
.end
