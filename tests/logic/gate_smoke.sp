ldo_ctrl gate netlist smoke run at tt, 1.8 V, 27 C
* Run from the project root by tests/logic/gate_smoke.sh, which writes the TCLK and TDI sources
* from the frames line below. The checks in the control section assume these times.
* frames: --period 250n --edge 10n --start 500n idle:12 good:1:1:1 idle:25 exit idle:8 trim:-6:1

.lib sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/ctrl/ldo_ctrl.spice
.include build/ctrl/gate_smoke_sources.sp
.include build/ctrl/ldo_ctrl_reset.nodeset
.temp 27
.options klu
* trtol=1 makes the step follow each clock edge through the flip-flops: with the default, at ff
* a whole edge and the flip-flops' outputs fell into one 1 ns step, and a counter took a wrong value
.options trtol=1

* Same hierarchy as the chip, so the nodesets written for xchip.xctrl apply here too
* The power-on reset is tied to EN like the controller's reset.
.subckt smoke_chip vin vss tclk tdi en sel0 sel1 sel2 sel3 sink_on sink_en trim0 trim1 trim2 trim3
+ trim_meas
xctrl vin vss tclk tdi en en sel0 sel1 sel2 sel3 sink_on sink_en trim0 trim1 trim2 trim3 trim_meas
+ ldo_ctrl
.ends smoke_chip

vin vin 0 1.8

* pins through 1 kOhm, 10 ns edges
* EN is high for the operating point (its DC value) and starts low in the transient.
ven en_src 0 DC 1.8 PWL(0 0 300n 0 310n 1.8)
ren en_src en 1k
rtclk tclk_src tclk 1k
rtdi tdi_src tdi 1k

xchip vin 0 tclk tdi en sel0 sel1 sel2 sel3 sink_on sink_en trim0 trim1 trim2 trim3 trim_meas
+ smoke_chip

* output loads, wire estimate plus the mux and sink inputs
csel0 sel0 0 10f
csel1 sel1 0 10f
csel2 sel2 0 10f
csel3 sel3 0 10f
csink_on sink_on 0 10f
csink_en sink_en 0 10f
ctrim0 trim0 0 10f
ctrim1 trim1 0 10f
ctrim2 trim2 0 10f
ctrim3 trim3 0 10f
ctrim_meas trim_meas 0 10f

.control
set num_threads=1
save v(tclk) v(tdi) v(en) v(sel0) v(sel1) v(sel2) v(sel3) v(sink_on) v(sink_en)
save v(trim0) v(trim1) v(trim2) v(trim3) v(trim_meas)

* reset state held with EN high and TCLK low
op
echo "op_sel_v = $&v(sel0) $&v(sel1) $&v(sel2) $&v(sel3)"
echo "op_sink_on_v = $&v(sink_on)"
echo "op_sink_en_v = $&v(sink_en)"
let op_ok = (v(sel0) lt 0.18) and (v(sel1) lt 0.18) and (v(sel2) lt 0.18) and (v(sel3) lt 0.18)
let op_ok = op_ok and (v(sink_on) lt 0.18) and (v(sink_en) lt 0.18)
let op_ok = op_ok and (v(trim0) lt 0.18) and (v(trim1) lt 0.18) and (v(trim2) lt 0.18)
let op_ok = op_ok and (v(trim3) lt 0.18) and (v(trim_meas) lt 0.18)
echo "op_trim_v = $&v(trim3) $&v(trim2) $&v(trim1) $&v(trim0) $&v(trim_meas)"
echo "op_ok = $&op_ok"
* vectors stay in their plot, so the verdict is carried over as a variable
set op_pass = $&op_ok

* good frame (channel 1, sink-run, test mode) ending at 5.5 us, exit frame ending at 14 us, trim
* frame (code -6, measuring) ending at 18.75 us
tran 1n 19.25u

* Every measure starts from -1, so one that finds no point fails its check.
let idle_sel1 = -1
let test_sel0 = -1
let test_sel1 = -1
let test_sel2 = -1
let test_sel3 = -1
let test_en = -1
let test_on = -1
let on_rise = -1
let on_fall = -1
let exit_sel0 = -1
let exit_sel1 = -1
let exit_sel2 = -1
let exit_sel3 = -1
let exit_en = -1
let exit_on = -1
let idle_trim0 = -1
let idle_trim1 = -1
let idle_trim2 = -1
let idle_trim3 = -1
let idle_meas = -1
let trim_bit0 = -1
let trim_bit1 = -1
let trim_bit2 = -1
let trim_bit3 = -1
let trim_meas_on = -1
let trim_sel = -1
let trim_sink = -1
meas tran idle_sel1 max v(sel1) from=0.6u to=5.4u
meas tran test_sel0 find v(sel0) at=6u
meas tran test_sel1 find v(sel1) at=6u
meas tran test_sel2 find v(sel2) at=6u
meas tran test_sel3 find v(sel3) at=6u
meas tran test_en find v(sink_en) at=6u
meas tran test_on find v(sink_on) at=6u
meas tran on_rise when v(sink_on)=0.9 rise=1
meas tran on_fall when v(sink_on)=0.9 fall=1
meas tran exit_sel0 max v(sel0) from=14.2u to=14.5u
meas tran exit_sel1 max v(sel1) from=14.2u to=14.5u
meas tran exit_sel2 max v(sel2) from=14.2u to=14.5u
meas tran exit_sel3 max v(sel3) from=14.2u to=14.5u
meas tran exit_en max v(sink_en) from=14.2u to=14.5u
meas tran exit_on max v(sink_on) from=14.2u to=14.5u
meas tran idle_trim0 max v(trim0) from=0.6u to=18.7u
meas tran idle_trim1 max v(trim1) from=0.6u to=18.7u
meas tran idle_trim2 max v(trim2) from=0.6u to=18.7u
meas tran idle_trim3 max v(trim3) from=0.6u to=18.7u
meas tran idle_meas max v(trim_meas) from=0.6u to=18.7u
meas tran trim_bit0 find v(trim0) at=19u
meas tran trim_bit1 find v(trim1) at=19u
meas tran trim_bit2 find v(trim2) at=19u
meas tran trim_bit3 find v(trim3) at=19u
meas tran trim_meas_on find v(trim_meas) at=19u
let test_sum = v(sel0) + v(sel1) + v(sel2) + v(sel3)
let sink_sum = v(sink_on) + v(sink_en)
meas tran trim_sel max test_sum from=18.8u to=19.25u
meas tran trim_sink max sink_sum from=18.8u to=19.25u

let on_rise_us = on_rise * 1e6
let on_high_us = (on_fall - on_rise) * 1e6
echo "idle_sel1_v = $&idle_sel1"
echo "test_sel_v = $&test_sel0 $&test_sel1 $&test_sel2 $&test_sel3"
echo "test_sink_en_v = $&test_en"
echo "test_sink_on_v = $&test_on"
echo "sink_on_rise_us = $&on_rise_us"
echo "sink_on_high_us = $&on_high_us"
echo "exit_sel_v = $&exit_sel0 $&exit_sel1 $&exit_sel2 $&exit_sel3"
echo "exit_sink_v = $&exit_en $&exit_on"
echo "idle_trim_v = $&idle_trim3 $&idle_trim2 $&idle_trim1 $&idle_trim0 $&idle_meas"
echo "trim_v = $&trim_bit3 $&trim_bit2 $&trim_bit1 $&trim_bit0 $&trim_meas_on"
echo "trim_sel_sink_v = $&trim_sel $&trim_sink"

* SINK_ON must rise 16 cycles (4 us) after the frame's last edge and stay high for 16 cycles.
let low = 0.18
let high = 1.62
let tran_ok = (idle_sel1 ge 0) and (idle_sel1 lt low)
let tran_ok = tran_ok and (test_sel1 gt high) and (test_en gt high)
let tran_ok = tran_ok and (test_sel0 ge 0) and (test_sel0 lt low) and (test_sel2 ge 0) and (test_sel2 lt low)
let tran_ok = tran_ok and (test_sel3 ge 0) and (test_sel3 lt low) and (test_on ge 0) and (test_on lt low)
let tran_ok = tran_ok and (on_rise_us gt 9.5) and (on_rise_us lt 9.52)
let tran_ok = tran_ok and (on_rise gt 0) and (on_fall gt 0) and (on_high_us gt 3.99) and (on_high_us lt 4.01)
let tran_ok = tran_ok and (exit_sel0 ge 0) and (exit_sel0 lt low) and (exit_sel1 ge 0) and (exit_sel1 lt low)
let tran_ok = tran_ok and (exit_sel2 ge 0) and (exit_sel2 lt low) and (exit_sel3 ge 0) and (exit_sel3 lt low)
let tran_ok = tran_ok and (exit_en ge 0) and (exit_en lt low) and (exit_on ge 0) and (exit_on lt low)
* trim code 1010 and measuring from the trim frame on, test mode left off
let tran_ok = tran_ok and (idle_trim0 ge 0) and (idle_trim0 lt low) and (idle_trim1 ge 0) and (idle_trim1 lt low)
let tran_ok = tran_ok and (idle_trim2 ge 0) and (idle_trim2 lt low) and (idle_trim3 ge 0) and (idle_trim3 lt low)
let tran_ok = tran_ok and (idle_meas ge 0) and (idle_meas lt low)
let tran_ok = tran_ok and (trim_bit3 gt high) and (trim_bit2 ge 0) and (trim_bit2 lt low)
let tran_ok = tran_ok and (trim_bit1 gt high) and (trim_bit0 ge 0) and (trim_bit0 lt low) and (trim_meas_on gt high)
let tran_ok = tran_ok and (trim_sel ge 0) and (trim_sel lt low) and (trim_sink ge 0) and (trim_sink lt low)
let smoke_ok = $op_pass and tran_ok
echo "tran_ok = $&tran_ok"
echo "smoke_ok = $&smoke_ok"
.endc

.end
