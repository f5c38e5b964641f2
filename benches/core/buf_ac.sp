* buf_ac: ldo_buf alone, VP to VG into 1.5 pF of pass gate

VIN vin 0 {vdd}
VEN en 0 {vdd}

* NMOS bias diode at 10 uA, as in the error amplifier
XNB nb nb 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=8.58 ps=8.58
INB vin nb 10u

VPS vp 0 dc 0.8 ac 1
CL vg 0 1.5p

XDUT vin 0 en nb vp vg ldo_buf

.control
set num_threads=1
ac dec 20 1k 1g
meas ac gain find vm(vg) at=1k
meas ac gain_db find vdb(vg) at=1k
let edge = gain_db - 3
meas ac f3db when vdb(vg)=edge fall=1
let bw = f3db / 1e6
echo "bw_mhz = $&bw"
.endc
.end
