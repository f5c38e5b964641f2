* lowdrop_top: the analog blocks of the 0.1 V dropout version and the controller's power-on reset
* The mux and the sink work at 1.3 V as they are and are the first version's.
.subckt lowdrop_top VIN VSS VOUT EN VREF1 VREF2 IBIAS ATEST SEL0 SEL1 SEL2 SEL3 SINK_ON SINK_EN
+ RST_N VFBD VFB TRIM0 TRIM1 TRIM2 TRIM3 MEAS VIN_OK
xss VIN VSS EN VIN_OK PB VREF1 VREF2 REF1 REF2 RAMP lowdrop_softstart
xtrim VIN VSS PB RAMP REF2 REFT TRIM0 TRIM1 TRIM2 TRIM3 lowdrop_trim
xea VIN VSS EN IBIAS REF1 VFB VOUT VP PB NB NS SINK_EN MEAS lowdrop_ea
xpa VIN VSS NB VFB REFT VP lowdrop_pa
xbuf VIN VSS EN NB VP VG lowdrop_buf
xpass VIN VSS VG VOUT VFBD lowdrop_pass
xmux VIN VSS SEL0 SEL1 SEL2 SEL3 VOUT VG VFB VREP ATEST ldo_mux
xsink VIN VSS NS SINK_ON VOUT VREP ldo_sink
xpor VIN VSS EN RST_N VIN_OK lowdrop_por

* wire estimates between blocks, VG's for the wider pass device
CWVP VP VSS 30f
CWVG VG VSS 60f
CWFB VFB VSS 30f
CWNB NB VSS 30f
.ends lowdrop_top
