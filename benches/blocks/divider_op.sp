* divider_op: ldo_pass alone with VOUT at 1.2 V and the pass device off, the divider's current

VIN vin 0 {vdd}
VOUT vout 0 1.2
* the cell's VSS through its own source, which carries the divider's bottom end alone at DC
VSSM vss 0 0

XDUT vin vss vin vout vfb ldo_pass

.control
set num_threads=1
op
let divider_ua = 1e6*i(vssm)
let vfb_v = v(vfb)
echo "divider_ua = $&divider_ua"
echo "vfb_v = $&vfb_v"
.endc
.end
