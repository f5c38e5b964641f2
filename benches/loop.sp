* loop: loop gain by two injections at VFB, at {iload} and {cload}
.include loop_open.inc
.include ../build/ctrl/ldo_ctrl_reset.nodeset
.include pins.inc
.include idle.inc

vin vin 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k

xchip vin 0 vout en vref1 vref2 ibias tclk tdi atest vfba vfbd ldo_chip_open
iload vout 0 {iload}
cext vout 0 {cload-10p}

* injection at the opened VFB wire
vinj vfba vfbd dc 0 ac 0
iinj 0 vfbd dc 0 ac 0

* KLU and noopiter: at tt this run took 18 s, against 74 s with KLU alone and 137 s with
* neither, for the same margins. Each of its three operating points needs gmin stepping, which
* noopiter starts at once instead of after a failed Newton run.
.options klu noopiter

.control
set num_threads=1
op
let ctrl_high = vecmax(abs(v(xchip.sel0)) + abs(v(xchip.sel1)) + abs(v(xchip.sel2)) + abs(v(xchip.sel3)) + abs(v(xchip.sink_on)) + abs(v(xchip.sink_en)))
echo "ctrl_high_v = $&ctrl_high"
if ctrl_high > 0.2
  echo "error: the controller's operating point has a test output high"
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
