* loop_channel: loop gain by two injections at VFB with mux channel {channel} on ATEST, at {iload} and {cload}
.include loop_open.inc
.include ../build/ctrl/ldo_ctrl_channel.nodeset
.include pins.inc
.include idle.inc

* The soft start as it stands once its ramp has ended: ramp at VIN, release low, references on the
* pins. Without these the transient operating point of channel 2 on ff_hot failed (timestep too
* small) after 7.5 minutes; with them it finishes in seconds.
.nodeset v(xchip.xtop.ramp)={vdd} v(xchip.xtop.xss.hold)=0 v(xchip.vin_ok)={vdd}
.nodeset v(xchip.xtop.ref1)=0.5 v(xchip.xtop.ref2)=0.5 v(xchip.xtop.reft)=0.5
.nodeset v(xchip.xtop.xtrim.done)={vdd} v(xchip.xtop.xtrim.rampb)=0 v(xchip.xtop.xtrim.tap)=0.5

vin vin 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k

xchip vin 0 vout en vref1 vref2 ibias tclk tdi atest vfba vfbd ldo_chip_open
iload vout 0 {iload}
cext vout 0 {cload-10p}

* injection at the opened VFB wire
vinj vfba vfbd dc 0 ac 0
iinj 0 vfbd dc 0 ac 0

* Without stepping the operating point starts from the nodesets. Gmin stepping drops them and
* settles in the reset state. With the trim in place, Newton's default 100 iterations did not
* converge on ff_hot, and ngspice's transient operating point, its fallback, went to NaN after
* 12 minutes. With 1000 iterations Newton converges there. The check above the AC runs makes sure
* that the state held.
.options gminsteps=0 srcsteps=0 klu itl1=1000

* the channel, for the checks of the operating point
.csparam channel = {channel}

.control
set num_threads=1
op
let selected = v(xchip.sel0)*(channel eq 0) + v(xchip.sel1)*(channel eq 1) + v(xchip.sel2)*(channel eq 2) + v(xchip.sel3)*(channel eq 3)
let sel_sum = abs(v(xchip.sel0)) + abs(v(xchip.sel1)) + abs(v(xchip.sel2)) + abs(v(xchip.sel3))
let others = sel_sum - abs(selected) + abs(v(xchip.sink_on))
echo "channel_sel_v = $&selected"
echo "channel_others_v = $&others"
if selected < 0.8*v(vin) or others > 0.2
  echo "error: the controller's operating point is not test mode on channel $&channel"
else

* voltage injection
alter vinj acmag=1
ac dec 40 1k 1g
let tv = -v(vfbd)/v(vfba)

* current injection
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 1k 1g
let ia = -i(vinj)
let ti = (1 - ia)/ia
let tv = ac1.tv

set wr_singlescale
set wr_vecnames
wrdata loop.txt tv ti
end
.endc
.end
