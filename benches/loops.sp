* Kelmag core loops, swing and lag

vdd vdd 0 {vdd}

* Bias and core for the static error and the swing, integrate phase
iref_s vdd iref_s 10u
xbias_s vdd 0 iref_s tail_s vg_s vcm_s ibref_s ibcmp_s vbn_s vbnc_s vbpr_s vbpcr_s vbpo_s vbpco_s bias
vibref_s ibref_s 0 0.6
vibcmp_s ibcmp_s 0 0.6
vsense_s ms_s tail_s 0
iswing da_s db_s 0
rswing_p ip_s outn_s 1g
rswing_n in_s outp_s 1g
vint_rst_s int_rst_s 0 0
vsel_int_s sel_int_s 0 {vdd}
vshort_d_s short_d_s 0 0
xcore_s vdd 0 vg_s ms_s da_s db_s ip_s in_s ip_s in_s outp_s outn_s vcm_s int_rst_s
+ trim_s cmc_s cmc_s vbpr_s vbpcr_s vbn_s vbnc_s vbpo_s vbpco_s core
xdcm_amp_s vdd 0 da_s db_s vcm_s trim_s vbn_s vbpr_s dcm_amp
xsteer_s vdd 0 da_s db_s ip_s in_s sel_int_s short_d_s steer

* Two cores for the de-integration lag, stepped with opposite reference currents
* so that the drift after the reset release cancels in their difference
vdd_t vdd_t 0 dc {vdd} pwl(0 0 2u {vdd})
vint_rst_t int_rst_t 0 dc 0 pwl(0 0 2u {vdd} 12u {vdd} 12.002u 0)
vsel_int_t sel_int_t 0 0
vshort_d_t short_d_t 0 dc {vdd} pwl(0 0 2u {vdd})
iref_t vdd_t iref_t dc 10u pwl(0 0 2u 10u)
xbias_t vdd_t 0 iref_t tail_t vg_t vcm_t ibref_t ibcmp_t vbn_t vbnc_t vbpr_t vbpcr_t vbpo_t vbpco_t bias
vibref_t ibref_t 0 0.6
vibcmp_t ibcmp_t 0 0.6
vsense_t ms_t tail_t 0
irefp 0 ip_t pwl(0 0 12.5u 0 12.501u 0.162u)
irefn in_t 0 pwl(0 0 12.5u 0 12.501u 0.162u)
xcore_t vdd_t 0 vg_t ms_t da_t db_t ip_t in_t ip_t in_t outp_t outn_t vcm_t int_rst_t
+ trim_t cmc_t cmc_t vbpr_t vbpcr_t vbn_t vbnc_t vbpo_t vbpco_t core
xdcm_amp_t vdd_t 0 da_t db_t vcm_t trim_t vbn_t vbpr_t dcm_amp
xsteer_t vdd_t 0 da_t db_t ip_t in_t sel_int_t short_d_t steer
iref_z vdd_t iref_z dc 10u pwl(0 0 2u 10u)
xbias_z vdd_t 0 iref_z tail_z vg_z vcm_z ibref_z ibcmp_z vbn_z vbnc_z vbpr_z vbpcr_z vbpo_z vbpco_z bias
vibref_z ibref_z 0 0.6
vibcmp_z ibcmp_z 0 0.6
vsense_z ms_z tail_z 0
irefp_z ip_z 0 pwl(0 0 12.5u 0 12.501u 0.162u)
irefn_z 0 in_z pwl(0 0 12.5u 0 12.501u 0.162u)
xcore_z vdd_t 0 vg_z ms_z da_z db_z ip_z in_z ip_z in_z outp_z outn_z vcm_z int_rst_t
+ trim_z cmc_z cmc_z vbpr_z vbpcr_z vbn_z vbnc_z vbpo_z vbpco_z core
xdcm_amp_z vdd_t 0 da_z db_z vcm_z trim_z vbn_z vbpr_z dcm_amp
xsteer_z vdd_t 0 da_z db_z ip_z in_z sel_int_t short_d_t steer

* Core with a probe at each loop's break
iref_l vdd iref_l 10u
xbias_l vdd 0 iref_l tail_l vg_l vcm_l ibref_l ibcmp_l vbn_l vbnc_l vbpr_l vbpcr_l vbpo_l vbpco_l bias
vibref_l ibref_l 0 0.6
vibcmp_l ibcmp_l 0 0.6
vsense_l ms_l tail_l 0
vint_rst int_rst 0 {vdd}
vsel_int sel_int 0 0
vshort_d short_d 0 {vdd}
xcore_l vdd 0 vg_l ms_l da db ip in ip_in in_in outp outn vcm_l int_rst trim_in cmc_out cmc_in vbpr_l vbpcr_l
+ vbn_l vbnc_l vbpo_l vbpco_l core
xdcm_amp vdd 0 da db vcm_l trim_out vbn_l vbpr_l dcm_amp
xsteer vdd 0 da db ip in sel_int short_d steer
vprobe_dcm trim_in trim_out dc 0 ac 0
vprobe_cmc cmc_in cmc_out dc 0 ac 0
vprobe_p ip_in ip dc 0 ac 0
vprobe_n in_in in dc 0 ac 0
rdc_p ip outn 10g
rdc_n in outp 10g

.control
set num_threads=1

* Measure the drain CM static error in the integrate phase
op
let vsupply = v(vdd)
set vs = "$&vsupply"
let drain_cm_error_mv = 1000*((v(da_s) + v(db_s))/2 - v(vcm_s))
let output_cm_error_mv = 1000*((v(outp_s) + v(outn_s))/2 - v(vcm_s))
print drain_cm_error_mv output_cm_error_mv

* Find the linear output range where the gain keeps half its peak
dc iswing -40n 40n 0.5n
let vod = v(outp_s) - v(outn_s)
let vid = v(ip_s) - v(in_s)
let gain = abs(deriv(vod)/deriv(vid))
let peak = gain[length(gain)/2]
let swing_low_v = $vs
let swing_high_v = 0
let k = 2
while k < length(gain) - 2
  if gain[k] >= peak/2
    if v(outp_s)[k] < swing_low_v
      let swing_low_v = v(outp_s)[k]
    end
    if v(outp_s)[k] > swing_high_v
      let swing_high_v = v(outp_s)[k]
    end
  end
  let k = k + 1
end
let ota_gain_db = 20*log10(peak)
print ota_gain_db swing_low_v swing_high_v

* Break each loop at its probe in the reset, integrate and de-integrate phases
foreach phase 1 2 3

  * Set the phase's switches
  if $phase = 1
    set name = reset
    alter vint_rst dc = $vs
    alter vsel_int dc = 0
    alter vshort_d dc = $vs
  end
  if $phase = 2
    set name = integrate
    alter vint_rst dc = 0
    alter vsel_int dc = $vs
    alter vshort_d dc = 0
  end
  if $phase = 3
    set name = deintegrate
    alter vint_rst dc = 0
    alter vsel_int dc = 0
    alter vshort_d dc = $vs
  end

  * Differential loop
  alter vprobe_p acmag = 0.5
  alter vprobe_n acmag = -0.5
  ac dec 20 1 1g
  let t = -(v(ip) - v(in))/(v(ip_in) - v(in_in))
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac fu when tdb=0 fall=last
  meas ac pu find tph at=fu
  let pmv = 180 + pu
  set pm_diff_$name = "$&pmv"
  set fu_diff_$name = "$&fu"
  alter vprobe_p acmag = 0
  alter vprobe_n acmag = 0

  * Output common-mode loop
  alter vprobe_cmc acmag = 1
  ac dec 20 1 1g
  let t = -v(cmc_out)/v(cmc_in)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac fu when tdb=0 fall=last
  meas ac pu find tph at=fu
  let pmv = 180 + pu
  set pm_output_cm_$name = "$&pmv"
  set fu_output_cm_$name = "$&fu"
  alter vprobe_cmc acmag = 0

  * Drain common-mode loop
  alter vprobe_dcm acmag = 1
  ac dec 20 1 1g
  let t = -v(trim_out)/v(trim_in)
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  meas ac fu when tdb=0 fall=last
  meas ac pu find tph at=fu
  let pmv = 180 + pu
  set pm_drain_cm_$name = "$&pmv"
  set fu_drain_cm_$name = "$&fu"
  alter vprobe_dcm acmag = 0
end

* Take the worst phase of each loop
compose pm_diff values $pm_diff_reset $pm_diff_integrate $pm_diff_deintegrate
compose pm_output_cm values $pm_output_cm_reset $pm_output_cm_integrate $pm_output_cm_deintegrate
compose pm_drain_cm values $pm_drain_cm_reset $pm_drain_cm_integrate $pm_drain_cm_deintegrate
let pm_diff_deg = vecmin(pm_diff)
let pm_output_cm_deg = vecmin(pm_output_cm)
let pm_drain_cm_deg = vecmin(pm_drain_cm)
let pm_drain_cm_int_deg = $pm_drain_cm_integrate
compose pm_drain_short values $pm_drain_cm_reset $pm_drain_cm_deintegrate
let pm_drain_cm_short_deg = vecmin(pm_drain_short)
print pm_diff_deg pm_output_cm_deg pm_drain_cm_deg pm_drain_cm_int_deg pm_drain_cm_short_deg
let fu_diff_reset_mhz = $fu_diff_reset/1e6
let fu_diff_integrate_mhz = $fu_diff_integrate/1e6
let fu_diff_deintegrate_mhz = $fu_diff_deintegrate/1e6
let fu_output_cm_reset_mhz = $fu_output_cm_reset/1e6
let fu_output_cm_integrate_mhz = $fu_output_cm_integrate/1e6
let fu_output_cm_deintegrate_mhz = $fu_output_cm_deintegrate/1e6
let fu_drain_cm_short_mhz = $fu_drain_cm_reset/1e6
let fu_drain_cm_int_mhz = $fu_drain_cm_integrate/1e6
print fu_diff_reset_mhz fu_diff_integrate_mhz fu_diff_deintegrate_mhz fu_output_cm_reset_mhz fu_output_cm_integrate_mhz fu_output_cm_deintegrate_mhz fu_drain_cm_short_mhz fu_drain_cm_int_mhz

* Measure the lag of a de-integration ramp against the ideal, from a supply ramp
alter vdd_t dc = 0
alter iref_t dc = 0
alter iref_z dc = 0
alter vshort_d_t dc = 0
tran 2n 15.5u 11u
let vodt = ((v(outp_t) - v(outn_t)) - (v(outp_z) - v(outn_z)))/2
meas tran v0 find vodt at=12.49u
meas tran v1 find vodt at=13.5u
meas tran v2 find vodt at=15.5u
let slope = (v2 - v1)/2u
let ota_lag_ns = 1e9*(13.5u - (v1 - v0)/slope - 12.5u)
let ramp_mv_per_us = slope/1000
print ota_lag_ns ramp_mv_per_us
.endc
.end
