* Kelmag bias and core operating point

* Supplies, bias alone on its own source
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
iref vddb iref 10u

* Refgen and comparator inputs as fixed levels
vibref ibref 0 0.6
vibcmp ibcmp 0 0.6

* Sensor model with no field
vsense ms tail 0
blorentz da db i=0

* Reset phase
vint_rst int_rst 0 {vdd}
vsel_int sel_int 0 0
vshort_d short_d 0 {vdd}

* Hold the integrator's difference for the operating point
rdc_p ip outn 10g
rdc_n in outp 10g

xbias vddb 0 iref tail vg vcm ibref ibcmp vbn vbnc vbp_return vbpc_return bias
* Rebuild the core from its sub-blocks, because the extracted core has no device names to read
.subckt core_schematic vdd vss vg ms da db ip in ip_g in_g outp outn vcm int_rst trim cmc cmc_g vbp_return vbpc_return
xhalves da db vg ms vss magfet
xreturns vdd vss da db vbp_return vbpc_return trim returns
xota vdd vss ip_g in_g outp outn cmc_g vbn cgm_vn cgm_vn ota
xcmfb vdd vss outp outn vcm cmc vbn int_rst cmfb
xintcap vdd vss ip in outp outn int_rst intcap
.ends
xcore vdd 0 vg ms da db ip in ip in outp outn vcm int_rst trim cmc cmc vbp_return vbpc_return core_schematic
xdcm_amp vdd 0 da db da db vcm trim vbn vbp_return dcm_amp
xsteer vdd 0 da db ip in sel_int short_d steer

.control
set num_threads=1
op

* Find the smallest margin above saturation over the stacked devices of bias and core
define margin(vds, vdsat) 1000*(abs(vds) - abs(vdsat))
let margins = vector(46)
let margins[0] = margin(@m.xcore.xhalves.xma.msky130_fd_pr__nfet_01v8[vds], @m.xcore.xhalves.xma.msky130_fd_pr__nfet_01v8[vdsat])
let margins[1] = margin(@m.xcore.xhalves.xmb.msky130_fd_pr__nfet_01v8[vds], @m.xcore.xhalves.xmb.msky130_fd_pr__nfet_01v8[vdsat])
let margins[2] = margin(@m.xbias.xmtc.msky130_fd_pr__nfet_01v8[vds], @m.xbias.xmtc.msky130_fd_pr__nfet_01v8[vdsat])
let margins[3] = margin(@m.xbias.xmt.msky130_fd_pr__nfet_01v8[vds], @m.xbias.xmt.msky130_fd_pr__nfet_01v8[vdsat])
let margins[4] = margin(@m.xbias.xmbr_c.msky130_fd_pr__nfet_01v8[vds], @m.xbias.xmbr_c.msky130_fd_pr__nfet_01v8[vdsat])
let margins[5] = margin(@m.xbias.xmbr.msky130_fd_pr__nfet_01v8[vds], @m.xbias.xmbr.msky130_fd_pr__nfet_01v8[vdsat])
let margins[6] = margin(@m.xbias.xmrs_c.msky130_fd_pr__nfet_01v8[vds], @m.xbias.xmrs_c.msky130_fd_pr__nfet_01v8[vdsat])
let margins[7] = margin(@m.xbias.xmrs.msky130_fd_pr__nfet_01v8[vds], @m.xbias.xmrs.msky130_fd_pr__nfet_01v8[vdsat])
let margins[8] = margin(@m.xbias.xmrrc.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xbias.xmrrc.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margins[9] = margin(@m.xbias.xmrr.msky130_fd_pr__pfet_01v8[vds], @m.xbias.xmrr.msky130_fd_pr__pfet_01v8[vdsat])
let margins[10] = margin(@m.xbias.xvgbuf.xmgt.msky130_fd_pr__nfet_01v8[vds], @m.xbias.xvgbuf.xmgt.msky130_fd_pr__nfet_01v8[vdsat])
let margins[11] = margin(@m.xbias.xvcmbuf.xmbt.msky130_fd_pr__nfet_01v8[vds], @m.xbias.xvcmbuf.xmbt.msky130_fd_pr__nfet_01v8[vdsat])
let margins[12] = margin(@m.xcore.xreturns.xmra.msky130_fd_pr__pfet_01v8[vds], @m.xcore.xreturns.xmra.msky130_fd_pr__pfet_01v8[vdsat])
let margins[13] = margin(@m.xcore.xreturns.xmrb.msky130_fd_pr__pfet_01v8[vds], @m.xcore.xreturns.xmrb.msky130_fd_pr__pfet_01v8[vdsat])
let margins[14] = margin(@m.xcore.xreturns.xmca.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xcore.xreturns.xmca.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margins[15] = margin(@m.xcore.xreturns.xmcb.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xcore.xreturns.xmcb.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margins[16] = margin(@m.xcore.xota.xm0.msky130_fd_pr__nfet_01v8[vds], @m.xcore.xota.xm0.msky130_fd_pr__nfet_01v8[vdsat])
let margins[17] = margin(@m.xcore.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[vds], @m.xcore.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margins[18] = margin(@m.xcore.xota.xm2.msky130_fd_pr__nfet_01v8_lvt[vds], @m.xcore.xota.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margins[19] = margin(@m.xcore.xota.xmpn.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xcore.xota.xmpn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margins[20] = margin(@m.xcore.xota.xmpp.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xcore.xota.xmpp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margins[21] = margin(@m.xcore.xota.xmcn.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xcore.xota.xmcn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margins[22] = margin(@m.xcore.xota.xmcp.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xcore.xota.xmcp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margins[23] = margin(@m.xcore.xota.xmqn.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xcore.xota.xmqn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margins[24] = margin(@m.xcore.xota.xmqp.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xcore.xota.xmqp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margins[25] = margin(@m.xcore.xota.xmkn.msky130_fd_pr__nfet_01v8[vds], @m.xcore.xota.xmkn.msky130_fd_pr__nfet_01v8[vdsat])
let margins[26] = margin(@m.xcore.xota.xmkp.msky130_fd_pr__nfet_01v8[vds], @m.xcore.xota.xmkp.msky130_fd_pr__nfet_01v8[vdsat])
let margins[27] = margin(@m.xcore.xota.xmsn.msky130_fd_pr__nfet_01v8[vds], @m.xcore.xota.xmsn.msky130_fd_pr__nfet_01v8[vdsat])
let margins[28] = margin(@m.xcore.xota.xmsp.msky130_fd_pr__nfet_01v8[vds], @m.xcore.xota.xmsp.msky130_fd_pr__nfet_01v8[vdsat])
let margins[29] = margin(@m.xcore.xota.xmb1.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xcore.xota.xmb1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margins[30] = margin(@m.xcore.xota.xmb2.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xcore.xota.xmb2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margins[31] = margin(@m.xcore.xota.xmb3.msky130_fd_pr__nfet_01v8[vds], @m.xcore.xota.xmb3.msky130_fd_pr__nfet_01v8[vdsat])
let margins[32] = margin(@m.xcore.xota.xcgm.xmn2.msky130_fd_pr__nfet_01v8_lvt[vds], @m.xcore.xota.xcgm.xmn2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margins[33] = margin(@m.xcore.xota.xcgm.xmp1.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xcore.xota.xcgm.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margins[34] = margin(@m.xcore.xcmfb.xm0.msky130_fd_pr__nfet_01v8[vds], @m.xcore.xcmfb.xm0.msky130_fd_pr__nfet_01v8[vdsat])
let margins[35] = margin(@m.xcore.xcmfb.xm1.msky130_fd_pr__nfet_01v8_lvt[vds], @m.xcore.xcmfb.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margins[36] = margin(@m.xcore.xcmfb.xm2.msky130_fd_pr__nfet_01v8_lvt[vds], @m.xcore.xcmfb.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margins[37] = margin(@m.xbias.xmsh.msky130_fd_pr__nfet_01v8[vds], @m.xbias.xmsh.msky130_fd_pr__nfet_01v8[vdsat])
let margins[38] = margin(@m.xbias.xmrc.msky130_fd_pr__nfet_01v8[vds], @m.xbias.xmrc.msky130_fd_pr__nfet_01v8[vdsat])
let margins[39] = margin(@m.xbias.xmr.msky130_fd_pr__nfet_01v8[vds], @m.xbias.xmr.msky130_fd_pr__nfet_01v8[vdsat])
let margins[40] = margin(@m.xbias.xmps_c.msky130_fd_pr__nfet_01v8_lvt[vds], @m.xbias.xmps_c.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margins[41] = margin(@m.xbias.xmpcr_s.msky130_fd_pr__nfet_01v8[vds], @m.xbias.xmpcr_s.msky130_fd_pr__nfet_01v8[vdsat])
let margins[42] = margin(@m.xbias.xmps.msky130_fd_pr__nfet_01v8[vds], @m.xbias.xmps.msky130_fd_pr__nfet_01v8[vdsat])
let margins[43] = margin(@m.xbias.xmfs.msky130_fd_pr__nfet_01v8[vds], @m.xbias.xmfs.msky130_fd_pr__nfet_01v8[vdsat])
let margins[44] = margin(@m.xbias.xmf.msky130_fd_pr__nfet_01v8_lvt[vds], @m.xbias.xmf.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margins[45] = margin(@m.xbias.xmpq.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xbias.xmpq.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let stack_margin_min_mv = vecmin(margins)
let stack_margin_core_min_mv = margins[0]
let k = 1
while k < length(margins)
  if k < 2 or k > 11
    if margins[k] < stack_margin_core_min_mv
      let stack_margin_core_min_mv = margins[k]
    end
  end
  let k = k + 1
end
let margin_half_mv = margins[0]
let margin_tail_cascode_mv = margins[2]
let margin_tail_sink_mv = margins[3]
let margin_return_mv = margins[12]
let margin_ota_top_mv = margins[19]
let margin_ota_pcascode_mv = margins[23]
let margin_ota_ncascode_mv = margins[25]
let margin_ota_sink_mv = margins[27]
let margin_dcm_tail_mv = 1000*(@m.xdcm_amp.xmta.msky130_fd_pr__nfet_01v8[vds] - @m.xdcm_amp.xmta.msky130_fd_pr__nfet_01v8[vdsat])
print stack_margin_min_mv stack_margin_core_min_mv margin_half_mv margin_tail_cascode_mv margin_tail_sink_mv margin_return_mv
print margin_ota_top_mv margin_ota_pcascode_mv margin_ota_ncascode_mv margin_ota_sink_mv margin_dcm_tail_mv

* Name the device with the smallest margin
let k = 0
while k < length(margins)
  if margins[k] = stack_margin_min_mv
    let stack_margin_index = k
  end
  let k = k + 1
end
print stack_margin_index

* Print the levels
let vcm_v = v(vcm)
let vg_v = v(vg)
let ms_v = v(ms)
let drain_cm_v = (v(da) + v(db))/2
let output_cm_v = (v(outp) + v(outn))/2
let return_gate_v = v(vbp_return)
let return_cascode_gate_v = v(vbpc_return)
let replica_drain_v = v(xbias.rd)
let trim_gate_v = v(trim)
let ota_top_gate_v = v(xcore.xota.vp)
let ota_cascode_gate_v = v(xcore.xota.vbpc)
let ncascode_gate_v = v(xcore.xota.vbnc)
let halves_vds_v = (v(da) + v(db))/2 - v(ms)
print vcm_v vg_v ms_v drain_cm_v output_cm_v return_gate_v replica_drain_v return_cascode_gate_v trim_gate_v
print ota_top_gate_v ota_cascode_gate_v ncascode_gate_v halves_vds_v

* Print the currents
let tail_ua = 1e6*i(vsense)
let ibref_ua = 1e6*i(vibref)
let ibcmp_ua = 1e6*i(vibcmp)
let tail_ref_ratio = 4*tail_ua/abs(ibref_ua)
let bias_supply_ua = -1e6*i(vddb)
let core_supply_ua = -1e6*i(vdd)
let ota_supply_ua = 1e6*(@m.xcore.xota.xcgm.xmp1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xcore.xota.xcgm.xmp2.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xcore.xota.xcgm.xmsu1.msky130_fd_pr__pfet_01v8[id] + @m.xcore.xota.xmb1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xcore.xota.xmb2.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xcore.xota.xmb3d.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xcore.xota.xmpn.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xcore.xota.xmpp.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xcore.xota.xmcn.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xcore.xota.xmcp.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xcore.xcmfb.xmo.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xcore.xcmfb.xmd.msky130_fd_pr__pfet_01v8_lvt[id])
print tail_ua ibref_ua ibcmp_ua tail_ref_ratio bias_supply_ua core_supply_ua ota_supply_ua
.endc
.end
