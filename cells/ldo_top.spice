* ldo_top: the analog blocks of tallrange-ldo and the controller's power-on reset
.subckt ldo_top VIN VSS VOUT EN VREF1 VREF2 IBIAS ATEST SEL0 SEL1 SEL2 SEL3 SINK_ON SINK_EN RST_N VFBD VFB
+ TRIM0 TRIM1 TRIM2 TRIM3 MEAS VIN_OK
xss VIN VSS EN VIN_OK PB VREF1 VREF2 REF1 REF2 RAMP ldo_softstart
xtrim VIN VSS PB RAMP REF2 REFT TRIM0 TRIM1 TRIM2 TRIM3 ldo_trim
xea VIN VSS EN IBIAS REF1 VFB VOUT VP PB NB NS SINK_EN MEAS ldo_ea
xpa VIN VSS PB VFB REFT VP ldo_pa
xbuf VIN VSS EN NB VP VG ldo_buf
xpass VIN VSS VG VOUT VFBD ldo_pass
xmux VIN VSS SEL0 SEL1 SEL2 SEL3 VOUT VG VFB VREP ATEST ldo_mux
xsink VIN VSS NS SINK_ON VOUT VREP ldo_sink
xpor VIN VSS EN RST_N VIN_OK ldo_por

* wire estimates between blocks
CWVP VP VSS 30f
CWVG VG VSS 40f
CWFB VFB VSS 30f
CWNB NB VSS 30f
.ends ldo_top
