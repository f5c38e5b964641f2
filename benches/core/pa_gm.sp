* pa_gm: ldo_pa alone, transconductance from VFB into VP held at 0.8 V

VIN vin 0 {vdd}

* PMOS bias diode at 10 uA, as in the error amplifier
XPB pb pb vin vin sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=16.58 ps=16.58
IPB pb 0 10u

VREF vref2 0 0.5
VFB vfb 0 dc 0.5 ac 1
VPO vp 0 0.8

XDUT vin 0 pb vfb vref2 vp ldo_pa

.control
set num_threads=1
ac lin 1 1k 1k
let gm = mag(i(vpo)) * 1e6
echo "gm_us = $&gm"
.endc
.end
