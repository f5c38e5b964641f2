* ea_offset: ldo_ea alone, input offset with VP servoed to 0.8 V, and the input pair's own share

VIN vin 0 {vdd}
VEN en 0 {vdd}
VSE sink_en 0 0
IB vin ibias 10u
VREF vref1 0 0.5
VOUT vout 0 1.2

* VFB servo: VP rises with VFB, so VFB follows VREF1 less VP's error, and settles at VREF1 plus
* the offset
BFB vfb 0 v = v(vref1) - (v(vp) - 0.8)

XDUT vin 0 en ibias vref1 vfb vout vp pb nb ns sink_en 0 ldo_ea

.control
set num_threads=1
op
let ea_offset = v(vfb) - v(vref1)

* the pair alone: VFB less VREF1 at equal side currents, from each side's current and gm
let i_ref = abs(@m.xdut.xm1a.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xm1b.msky130_fd_pr__pfet_01v8_lvt[id])
let i_fb = abs(@m.xdut.xm2a.msky130_fd_pr__pfet_01v8_lvt[id]) + abs(@m.xdut.xm2b.msky130_fd_pr__pfet_01v8_lvt[id])
let gm_ref = @m.xdut.xm1a.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xdut.xm1b.msky130_fd_pr__pfet_01v8_lvt[gm]
let gm_fb = @m.xdut.xm2a.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xdut.xm2b.msky130_fd_pr__pfet_01v8_lvt[gm]
let pair_offset = ea_offset + 2*(i_fb - i_ref)/(gm_ref + gm_fb)

let ea_offset_mv = 1000*ea_offset
let pair_offset_mv = 1000*pair_offset
let vp_v = v(vp)
let tail_ua = 1e6*(i_ref + i_fb)
echo "ea_offset_mv = $&ea_offset_mv"
echo "pair_offset_mv = $&pair_offset_mv"
echo "vp_v = $&vp_v"
echo "tail_ua = $&tail_ua"
.endc
.end
