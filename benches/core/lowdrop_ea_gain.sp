* lowdrop_ea_gain: lowdrop_ea alone, gain from VFB to VP with VP held at 0.42 V for DC only

* the version's supply: 1.3 V at tt, ss_cold and ss_hot, the corner's 1.95 V on ff_hot
.param vin_block = {vdd > 1.9 ? vdd : 1.3}
VIN vin 0 {vin_block}
VEN en 0 {vin_block}
VSE sink_en 0 0
IB vin ibias 10u
VREF vref1 0 0.5
VFB vfb 0 dc 0.5 ac 1
VOUT vout 0 1.2

* the choke holds VP's operating point and opens above a few mHz
VPH vph 0 0.42
LPH vph vp 1e9

XDUT vin 0 en ibias vref1 vfb vout vp pb nb ns sink_en 0 lowdrop_ea

.control
set num_threads=1
ac dec 10 1 10
meas ac gain_db find vdb(vp) at=1
.endc
.end
