* op: operating point of the 0.1 V dropout version at {iload}, run by op.py on the simulated netlist
.include ../../cells/lowdrop_chip.spice
.include ../../build/ctrl/ldo_ctrl_reset.nodeset
.include ../pins.inc
.include ../idle.inc

vin vin 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k

xchip vin 0 vout en vref1 vref2 ibias tclk tdi atest lowdrop_chip
iload vout 0 {iload}
cext vout 0 10p

* KLU and noopiter, as in the vout bench. Without them gmin and source stepping failed on
* ss_cold, and the transient operating point that ngspice falls back to stopped with the soft
* start's ramp at 0.8 V, REF1 at 0.28 V and VOUT at 0.67 V, which is no operating point.
.options klu noopiter

.control
set num_threads=1
op

* test mode must be off at the solved point, else the sink loads the output
let ctrl_high = abs(v(xchip.sel0)) + abs(v(xchip.sel1)) + abs(v(xchip.sel2)) + abs(v(xchip.sel3)) + abs(v(xchip.sink_on)) + abs(v(xchip.sink_en))
echo "ctrl_high_v = $&ctrl_high"
if ctrl_high > 0.2
  echo "error: the controller's operating point has a test output high"
else
let vout_v = v(vout)
* margins are read only at a regulating point
if abs(vout_v - 1.2) > 0.036
  echo "error: VOUT is $&vout_v V at the solved point, 3 % or more from 1.2 V"
else
let ramp_v = v(xchip.xtop.ramp)
let vg_v = v(xchip.xtop.vg)
let vp_v = v(xchip.xtop.vp)
let ve_v = v(xchip.xtop.xea.ve)
let vcp_v = v(xchip.xtop.xea.vcp)
let fold_v = v(xchip.xtop.xea.f2)
let pb_v = v(xchip.xtop.pb)
let nb_v = v(xchip.xtop.nb)
echo "vout_v = $&vout_v"
echo "ramp_v = $&ramp_v"
echo "vg_v = $&vg_v"
echo "vp_v = $&vp_v"
echo "ve_v = $&ve_v"
echo "vcp_v = $&vcp_v"
echo "fold_v = $&fold_v"
echo "pb_v = $&pb_v"
echo "nb_v = $&nb_v"

* the pass device: gm, gds and VDS against VDSAT (under 1 in triode)
let pass_gm_ms = 1000*@m.xchip.xtop.xpass.xmp.msky130_fd_pr__pfet_01v8_lvt[gm]
let pass_gds_ms = 1000*@m.xchip.xtop.xpass.xmp.msky130_fd_pr__pfet_01v8_lvt[gds]
let pass_vds_over_vdsat = abs(@m.xchip.xtop.xpass.xmp.msky130_fd_pr__pfet_01v8_lvt[vds])/abs(@m.xchip.xtop.xpass.xmp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
echo "pass_gm_ms = $&pass_gm_ms"
echo "pass_gds_ms = $&pass_gds_ms"
echo "pass_vds_over_vdsat = $&pass_vds_over_vdsat"

* saturation margin, VDS less VDSAT, of every device meant to be saturated
let sat_buf_sink_mv = 1000*(abs(@m.xchip.xtop.xbuf.xms1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xchip.xtop.xbuf.xms1.msky130_fd_pr__nfet_01v8[vdsat]))
echo "sat_buf_sink_mv = $&sat_buf_sink_mv"
let sat_buf_follower_mv = 1000*(abs(@m.xchip.xtop.xbuf.xmf.msky130_fd_pr__nfet_03v3_nvt[vds]) - abs(@m.xchip.xtop.xbuf.xmf.msky130_fd_pr__nfet_03v3_nvt[vdsat]))
echo "sat_buf_follower_mv = $&sat_buf_follower_mv"
let sat_ea_tail_mv = 1000*(abs(@m.xchip.xtop.xea.xmt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xchip.xtop.xea.xmt.msky130_fd_pr__nfet_01v8[vdsat]))
echo "sat_ea_tail_mv = $&sat_ea_tail_mv"
let sat_ea_in_ref_mv = 1000*(abs(@m.xchip.xtop.xea.xm1a.msky130_fd_pr__nfet_03v3_nvt[vds]) - abs(@m.xchip.xtop.xea.xm1a.msky130_fd_pr__nfet_03v3_nvt[vdsat]))
echo "sat_ea_in_ref_mv = $&sat_ea_in_ref_mv"
let sat_ea_in_fb_mv = 1000*(abs(@m.xchip.xtop.xea.xm2a.msky130_fd_pr__nfet_03v3_nvt[vds]) - abs(@m.xchip.xtop.xea.xm2a.msky130_fd_pr__nfet_03v3_nvt[vdsat]))
echo "sat_ea_in_fb_mv = $&sat_ea_in_fb_mv"
let sat_ea_fold_ref_mv = 1000*(abs(@m.xchip.xtop.xea.xmf1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xchip.xtop.xea.xmf1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "sat_ea_fold_ref_mv = $&sat_ea_fold_ref_mv"
let sat_ea_fold_fb_mv = 1000*(abs(@m.xchip.xtop.xea.xmf2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xchip.xtop.xea.xmf2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "sat_ea_fold_fb_mv = $&sat_ea_fold_fb_mv"
let sat_ea_cascode_ref_mv = 1000*(abs(@m.xchip.xtop.xea.xmc1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xchip.xtop.xea.xmc1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "sat_ea_cascode_ref_mv = $&sat_ea_cascode_ref_mv"
let sat_ea_cascode_out_mv = 1000*(abs(@m.xchip.xtop.xea.xmc2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xchip.xtop.xea.xmc2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "sat_ea_cascode_out_mv = $&sat_ea_cascode_out_mv"
let sat_ea_mirror_out_mv = 1000*(abs(@m.xchip.xtop.xea.xmn2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xchip.xtop.xea.xmn2.msky130_fd_pr__nfet_01v8[vdsat]))
echo "sat_ea_mirror_out_mv = $&sat_ea_mirror_out_mv"
let sat_ea_cascode_bias_mv = 1000*(abs(@m.xchip.xtop.xea.xmcn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xchip.xtop.xea.xmcn.msky130_fd_pr__nfet_01v8[vdsat]))
echo "sat_ea_cascode_bias_mv = $&sat_ea_cascode_bias_mv"
let sat_ea_cs_mv = 1000*(abs(@m.xchip.xtop.xea.xmcs.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xchip.xtop.xea.xmcs.msky130_fd_pr__nfet_01v8[vdsat]))
echo "sat_ea_cs_mv = $&sat_ea_cs_mv"
let sat_ea_pullup_mv = 1000*(abs(@m.xchip.xtop.xea.xmpu.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xchip.xtop.xea.xmpu.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "sat_ea_pullup_mv = $&sat_ea_pullup_mv"
let sat_ea_pb_src_mv = 1000*(abs(@m.xchip.xtop.xea.xmpn.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xchip.xtop.xea.xmpn.msky130_fd_pr__nfet_01v8[vdsat]))
echo "sat_ea_pb_src_mv = $&sat_ea_pb_src_mv"
let sat_pa_tail_mv = 1000*(abs(@m.xchip.xtop.xpa.xmt.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xchip.xtop.xpa.xmt.msky130_fd_pr__nfet_01v8[vdsat]))
echo "sat_pa_tail_mv = $&sat_pa_tail_mv"
let sat_pa_in_ref_mv = 1000*(abs(@m.xchip.xtop.xpa.xmi1a.msky130_fd_pr__nfet_03v3_nvt[vds]) - abs(@m.xchip.xtop.xpa.xmi1a.msky130_fd_pr__nfet_03v3_nvt[vdsat]))
echo "sat_pa_in_ref_mv = $&sat_pa_in_ref_mv"
let sat_pa_in_fb_mv = 1000*(abs(@m.xchip.xtop.xpa.xmi2a.msky130_fd_pr__nfet_03v3_nvt[vds]) - abs(@m.xchip.xtop.xpa.xmi2a.msky130_fd_pr__nfet_03v3_nvt[vdsat]))
echo "sat_pa_in_fb_mv = $&sat_pa_in_fb_mv"
let sat_pa_src_vp_mv = 1000*(abs(@m.xchip.xtop.xpa.xmob.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xchip.xtop.xpa.xmob.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "sat_pa_src_vp_mv = $&sat_pa_src_vp_mv"
let sat_pa_sink_vp_mv = 1000*(abs(@m.xchip.xtop.xpa.xmoa.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xchip.xtop.xpa.xmoa.msky130_fd_pr__nfet_01v8[vdsat]))
echo "sat_pa_sink_vp_mv = $&sat_pa_sink_vp_mv"
let sat_pa_mirror_mv = 1000*(abs(@m.xchip.xtop.xpa.xmna.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xchip.xtop.xpa.xmna.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "sat_pa_mirror_mv = $&sat_pa_mirror_mv"
let sat_trim_src_mv = 1000*(abs(@m.xchip.xtop.xtrim.xmsrc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xchip.xtop.xtrim.xmsrc.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "sat_trim_src_mv = $&sat_trim_src_mv"
let sat_trim_sink_mv = 1000*(abs(@m.xchip.xtop.xtrim.xmsnk.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xchip.xtop.xtrim.xmsnk.msky130_fd_pr__nfet_01v8[vdsat]))
echo "sat_trim_sink_mv = $&sat_trim_sink_mv"
* the least margin, one comparison a line (a nested min() grows ngspice's parser's memory without bound)
let sat_least_mv = sat_buf_sink_mv
if sat_buf_follower_mv < sat_least_mv
  let sat_least_mv = sat_buf_follower_mv
end
if sat_ea_tail_mv < sat_least_mv
  let sat_least_mv = sat_ea_tail_mv
end
if sat_ea_in_ref_mv < sat_least_mv
  let sat_least_mv = sat_ea_in_ref_mv
end
if sat_ea_in_fb_mv < sat_least_mv
  let sat_least_mv = sat_ea_in_fb_mv
end
if sat_ea_fold_ref_mv < sat_least_mv
  let sat_least_mv = sat_ea_fold_ref_mv
end
if sat_ea_fold_fb_mv < sat_least_mv
  let sat_least_mv = sat_ea_fold_fb_mv
end
if sat_ea_cascode_ref_mv < sat_least_mv
  let sat_least_mv = sat_ea_cascode_ref_mv
end
if sat_ea_cascode_out_mv < sat_least_mv
  let sat_least_mv = sat_ea_cascode_out_mv
end
if sat_ea_mirror_out_mv < sat_least_mv
  let sat_least_mv = sat_ea_mirror_out_mv
end
if sat_ea_cascode_bias_mv < sat_least_mv
  let sat_least_mv = sat_ea_cascode_bias_mv
end
if sat_ea_cs_mv < sat_least_mv
  let sat_least_mv = sat_ea_cs_mv
end
if sat_ea_pullup_mv < sat_least_mv
  let sat_least_mv = sat_ea_pullup_mv
end
if sat_ea_pb_src_mv < sat_least_mv
  let sat_least_mv = sat_ea_pb_src_mv
end
if sat_pa_tail_mv < sat_least_mv
  let sat_least_mv = sat_pa_tail_mv
end
if sat_pa_in_ref_mv < sat_least_mv
  let sat_least_mv = sat_pa_in_ref_mv
end
if sat_pa_in_fb_mv < sat_least_mv
  let sat_least_mv = sat_pa_in_fb_mv
end
if sat_pa_src_vp_mv < sat_least_mv
  let sat_least_mv = sat_pa_src_vp_mv
end
if sat_pa_sink_vp_mv < sat_least_mv
  let sat_least_mv = sat_pa_sink_vp_mv
end
if sat_pa_mirror_mv < sat_least_mv
  let sat_least_mv = sat_pa_mirror_mv
end
if sat_trim_src_mv < sat_least_mv
  let sat_least_mv = sat_trim_src_mv
end
if sat_trim_sink_mv < sat_least_mv
  let sat_least_mv = sat_trim_sink_mv
end
echo "sat_least_mv = $&sat_least_mv"
end
end
.endc
.end
