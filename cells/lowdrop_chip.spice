* lowdrop_chip: lowdrop_top with the first version's test controller, its gates on VIN
.include lowdrop_top.spice
.include ../build/ctrl/ldo_ctrl.spice

.subckt lowdrop_chip VIN VSS VOUT EN VREF1 VREF2 IBIAS TCLK TDI ATEST
xtop VIN VSS VOUT EN VREF1 VREF2 IBIAS ATEST sel0 sel1 sel2 sel3 sink_on sink_en rst_n vfb vfb
+ trim0 trim1 trim2 trim3 trim_meas vin_ok lowdrop_top
xctrl VIN VSS TCLK TDI rst_n vin_ok sel0 sel1 sel2 sel3 sink_on sink_en trim0 trim1 trim2 trim3 trim_meas
+ ldo_ctrl
.ends lowdrop_chip
