* lowdrop_chip with the feedback wire opened at VFB (VFBD on the divider, VFBA on the amplifiers
* and the mux)
.include ../../cells/lowdrop_top.spice
.include ../../build/ctrl/ldo_ctrl.spice

.subckt lowdrop_chip_open VIN VSS VOUT EN VREF1 VREF2 IBIAS TCLK TDI ATEST VFBA VFBD
xtop VIN VSS VOUT EN VREF1 VREF2 IBIAS ATEST sel0 sel1 sel2 sel3 sink_on sink_en rst_n VFBD VFBA
+ trim0 trim1 trim2 trim3 trim_meas vin_ok lowdrop_top
xctrl VIN VSS TCLK TDI rst_n vin_ok sel0 sel1 sel2 sel3 sink_on sink_en trim0 trim1 trim2 trim3 trim_meas
+ ldo_ctrl
.ends lowdrop_chip_open
