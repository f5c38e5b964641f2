* lowdrop_buf_ac: lowdrop_buf alone, VP to VG into 5.5 pF of pass gate

.param vin_block = {vdd > 1.9 ? vdd : 1.3}
VIN vin 0 {vin_block}
VEN en 0 {vin_block}

* NMOS bias diode at 10 uA, as in the error amplifier
XNB nb nb 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=8.58 ps=8.58
INB vin nb 10u

* The native follower's VP to VG shift moves by 0.3 V over the corners, so a servo sets VP for
* VG of 0.41 V; the choke and capacitor open it above a few microhertz.
VGR vgr 0 0.41
ESV vsv 0 vgr vg 1e4
LSV vsv vpdc 1e9
CSV vpdc 0 1
VPS vp vpdc dc 0 ac 1
CL vg 0 5.5p

XDUT vin 0 en nb vp vg lowdrop_buf

.control
set num_threads=1
op
let vp_v = v(vp)
let vg_v = v(vg)
echo "vp_v = $&vp_v"
echo "vg_v = $&vg_v"
ac dec 20 1k 1g
meas ac gain find vm(vg) at=1k
meas ac gain_db find vdb(vg) at=1k
let edge = gain_db - 3
meas ac f3db when vdb(vg)=edge fall=1
let bw = f3db / 1e6
echo "bw_mhz = $&bw"
.endc
.end
