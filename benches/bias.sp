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

xbias vddb 0 iref tail vg vcm ibref ibcmp vbn vbnc vbp_return vbpc_return vbp_ota vbpc_ota bias
xcore vdd 0 vg ms da db ip in ip in outp outn vcm int_rst trim cmc cmc vbp_return vbpc_return
+ vbn vbnc vbp_ota vbpc_ota core
xdcm_amp vdd 0 da db vcm trim vbn vbp_return dcm_amp
xsteer vdd 0 da db ip in sel_int short_d steer

.control
set num_threads=1
op

* Print the stack margins above saturation
define nmargin(vds, vdsat) 1000*(vds - vdsat)
define pmargin(vds, vdsat) 1000*(abs(vds) - abs(vdsat))
let margin_half_a_mv = nmargin(@m.xcore.xhalves.xma.msky130_fd_pr__nfet_01v8[vds], @m.xcore.xhalves.xma.msky130_fd_pr__nfet_01v8[vdsat])
let margin_half_b_mv = nmargin(@m.xcore.xhalves.xmb.msky130_fd_pr__nfet_01v8[vds], @m.xcore.xhalves.xmb.msky130_fd_pr__nfet_01v8[vdsat])
let margin_tail_cascode_mv = nmargin(@m.xbias.xmtc.msky130_fd_pr__nfet_01v8[vds], @m.xbias.xmtc.msky130_fd_pr__nfet_01v8[vdsat])
let margin_tail_sink_mv = nmargin(@m.xbias.xmt.msky130_fd_pr__nfet_01v8[vds], @m.xbias.xmt.msky130_fd_pr__nfet_01v8[vdsat])
let margin_return_a_mv = pmargin(@m.xcore.xreturns.xmra.msky130_fd_pr__pfet_01v8[vds], @m.xcore.xreturns.xmra.msky130_fd_pr__pfet_01v8[vdsat])
let margin_return_b_mv = pmargin(@m.xcore.xreturns.xmrb.msky130_fd_pr__pfet_01v8[vds], @m.xcore.xreturns.xmrb.msky130_fd_pr__pfet_01v8[vdsat])
let margin_return_cascode_a_mv = pmargin(@m.xcore.xreturns.xmca.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xcore.xreturns.xmca.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_return_cascode_b_mv = pmargin(@m.xcore.xreturns.xmcb.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xcore.xreturns.xmcb.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_ota_tail_mv = nmargin(@m.xcore.xota.xm0.msky130_fd_pr__nfet_01v8[vds], @m.xcore.xota.xm0.msky130_fd_pr__nfet_01v8[vdsat])
let margin_ota_pair_mv = nmargin(@m.xcore.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[vds], @m.xcore.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin_ota_top_mv = pmargin(@m.xcore.xota.xmpn.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xcore.xota.xmpn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_ota_pcascode_mv = pmargin(@m.xcore.xota.xmqn.msky130_fd_pr__pfet_01v8_lvt[vds], @m.xcore.xota.xmqn.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let margin_ota_ncascode_mv = nmargin(@m.xcore.xota.xmkn.msky130_fd_pr__nfet_01v8[vds], @m.xcore.xota.xmkn.msky130_fd_pr__nfet_01v8[vdsat])
let margin_ota_sink_mv = nmargin(@m.xcore.xota.xmsn.msky130_fd_pr__nfet_01v8[vds], @m.xcore.xota.xmsn.msky130_fd_pr__nfet_01v8[vdsat])
let margin_dcm_tail_mv = nmargin(@m.xdcm_amp.xmta.msky130_fd_pr__nfet_01v8[vds], @m.xdcm_amp.xmta.msky130_fd_pr__nfet_01v8[vdsat])
let margin_cmfb_tail_mv = nmargin(@m.xcore.xcmfb.xm0.msky130_fd_pr__nfet_01v8[vds], @m.xcore.xcmfb.xm0.msky130_fd_pr__nfet_01v8[vdsat])
print margin_half_a_mv margin_half_b_mv margin_tail_cascode_mv margin_tail_sink_mv
print margin_return_a_mv margin_return_b_mv margin_return_cascode_a_mv margin_return_cascode_b_mv
print margin_ota_tail_mv margin_ota_pair_mv margin_ota_top_mv margin_ota_pcascode_mv margin_ota_ncascode_mv margin_ota_sink_mv
print margin_dcm_tail_mv margin_cmfb_tail_mv

* Print the levels
let vcm_v = v(vcm)
let vg_v = v(vg)
let ms_v = v(ms)
let drain_cm_v = (v(da) + v(db))/2
let output_cm_v = (v(outp) + v(outn))/2
let return_gate_v = v(vbp_return)
let return_cascode_gate_v = v(vbpc_return)
let trim_gate_v = v(trim)
let ota_top_gate_v = v(vbp_ota)
let ota_cascode_gate_v = v(vbpc_ota)
let ncascode_gate_v = v(vbnc)
print vcm_v vg_v ms_v drain_cm_v output_cm_v return_gate_v return_cascode_gate_v trim_gate_v
print ota_top_gate_v ota_cascode_gate_v ncascode_gate_v

* Print the currents
let tail_ua = 1e6*i(vsense)
let ibref_ua = 1e6*i(vibref)
let ibcmp_ua = 1e6*i(vibcmp)
let tail_ref_ratio = 4*tail_ua/abs(ibref_ua)
let bias_supply_ua = -1e6*i(vddb)
let core_supply_ua = -1e6*i(vdd)
print tail_ua ibref_ua ibcmp_ua tail_ref_ratio bias_supply_ua core_supply_ua
.endc
.end
