* ldo_top and ldo_chip with the feedback wire opened at VFB, for the loop bench
* Keep in step with ldo_top and ldo_chip: only the VFB wire differs (VFBD on the divider, VFBA on the amplifiers and the mux).
.include ../build/ctrl/ldo_ctrl.spice

.subckt ldo_top_open VIN VSS VOUT EN VREF1 VREF2 IBIAS ATEST SEL0 SEL1 SEL2 SEL3 SINK_ON SINK_EN RST_N VFBA VFBD
xea VIN VSS EN IBIAS REF1 VFBA VOUT VP PB NB NS SINK_EN ldo_ea
xpa VIN VSS PB VFBA REF2 VP ldo_pa
xbuf VIN VSS EN NB VP VG ldo_buf
xpass VIN VSS VG VOUT VFBD ldo_pass
xmux VIN VSS SEL0 SEL1 SEL2 SEL3 VOUT VG VFBA VREP ATEST ldo_mux
xsink VIN VSS NS SINK_ON VOUT VREP ldo_sink
xss VIN VSS EN VIN_OK PB VREF1 VREF2 REF1 REF2 ldo_softstart
xpor VIN VSS EN RST_N VIN_OK ldo_por
CWVP VP VSS 30f
CWVG VG VSS 40f
CWFB VFBA VSS 30f
CWNB NB VSS 30f
.ends ldo_top_open

.subckt ldo_chip_open VIN VSS VOUT EN VREF1 VREF2 IBIAS TCLK TDI ATEST VFBA VFBD
xtop VIN VSS VOUT EN VREF1 VREF2 IBIAS ATEST sel0 sel1 sel2 sel3 sink_on sink_en rst_n VFBA VFBD ldo_top_open
xctrl VIN VSS TCLK TDI rst_n sel0 sel1 sel2 sel3 sink_on sink_en ldo_ctrl
.ends ldo_chip_open
