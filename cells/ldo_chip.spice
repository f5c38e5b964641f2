* ldo_chip: ldo_top with the test controller's gates on VIN
.include ldo_top.spice
.include ../build/ctrl/ldo_ctrl.spice

.subckt ldo_chip VIN VSS VOUT EN VREF1 VREF2 IBIAS TCLK TDI ATEST
xtop VIN VSS VOUT EN VREF1 VREF2 IBIAS ATEST sel0 sel1 sel2 sel3 sink_on sink_en rst_n vfb vfb ldo_top
xctrl VIN VSS TCLK TDI rst_n sel0 sel1 sel2 sel3 sink_on sink_en ldo_ctrl
.ends ldo_chip
