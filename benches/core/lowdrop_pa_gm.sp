* lowdrop_pa_gm: lowdrop_pa alone, transconductance from VFB into VP held at 0.4 V

* the version's supply: 1.3 V at tt, ss_cold and ss_hot, the corner's 1.95 V on ff_hot
.param vin_block = {vdd > 1.9 ? vdd : 1.3}
VIN vin 0 {vin_block}

* NMOS bias diode at 10 uA, one unit of the tail
XNB nb nb 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=8.58 ps=8.58
INB vin nb 10u

VREF vref2 0 0.5
VFB vfb 0 dc 0.5 ac 1
VPO vp 0 0.4

XDUT vin 0 nb vfb vref2 vp lowdrop_pa

.control
set num_threads=1
ac lin 1 1k 1k
let gm = mag(i(vpo)) * 1e6
echo "gm_us = $&gm"
.endc
.end
