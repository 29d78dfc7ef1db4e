* Kelmag core loops, gain and swing

vdd vdd 0 {vdd}

* Bias and core in the integrate phase, loops closed for DC and open for AC at the pair gates
iref_s vdd iref_s 10u
xbias_s vdd 0 iref_s tail_s vg_s vcm_s ibref_s ibcmp_s vbn_s vbnc_s vbpr_s vbpcr_s bias
vibref_s ibref_s 0 0.6
vibcmp_s ibcmp_s 0 0.6
vsense_s ms_s tail_s 0
iswing da_s db_s 0
rswing_p ip_s outn_s 1g
rswing_n in_s outp_s 1g
vint_rst_s int_rst_s 0 0
vsel_int_s sel_int_s 0 {vdd}
vshort_d_s short_d_s 0 0
vshift vcm_o vcm_s 0
xcore_s vdd 0 vg_s ms_s da_s db_s ip_s in_s ip_gs in_gs outp_s outn_s vcm_o int_rst_s
+ trim_s cmc_s cmc_s vbpr_s vbpcr_s core
xdcm_amp_s vdd 0 da_s db_s da_s db_s vcm_s trim_s vbn_s vbpr_s dcm_amp
xsteer_s vdd 0 da_s db_s ip_s in_s sel_int_s short_d_s steer
lgate_p ip_gs ip_s 1e9
lgate_n in_gs in_s 1e9
vdrive_p drive_p 0 dc 0 ac 0.5
vdrive_n drive_n 0 dc 0 ac -0.5
cdrive_p drive_p ip_gs 1
cdrive_n drive_n in_gs 1

* Core with a probe at each loop's break: a voltage source in series and a
* current source into the driver's side, for the return ratio by double injection
iref_l vdd iref_l 10u
xbias_l vdd 0 iref_l tail_l vg_l vcm_l ibref_l ibcmp_l vbn_l vbnc_l vbpr_l vbpcr_l bias
vibref_l ibref_l 0 0.6
vibcmp_l ibcmp_l 0 0.6
vsense_l ms_l tail_l 0
vint_rst int_rst 0 {vdd}
vsel_int sel_int 0 0
vshort_d short_d 0 {vdd}
xcore_l vdd 0 vg_l ms_l da db ip in ip_in in_in outp outn vcm_l int_rst trim cmc_out cmc_in vbpr_l vbpcr_l
+ core
xdcm_amp vdd 0 da db da_in db_in vcm_l trim vbn_l vbpr_l dcm_amp
xsteer vdd 0 da db ip in sel_int short_d steer
vprobe_p ip_in ip dc 0 ac 0
iprobe_p 0 ip dc 0 ac 0
vprobe_n in_in in dc 0 ac 0
iprobe_n 0 in dc 0 ac 0
vprobe_cmc cmc_in cmc_out dc 0 ac 0
iprobe_cmc 0 cmc_out dc 0 ac 0
vprobe_da da_in da dc 0 ac 0
iprobe_da 0 da dc 0 ac 0
vprobe_db db_in db dc 0 ac 0
iprobe_db 0 db dc 0 ac 0
rdc_p ip outn 10g
rdc_n in outp 10g

* Known loop, read through the same arithmetic
.include known_loop.spice

.control
set num_threads=1

* Measure the static errors with no swing
op
let vsupply = v(vdd)
set vs = "$&vsupply"
let drain_cm_error_mv = 1000*((v(da_s) + v(db_s))/2 - v(vcm_s))
let output_cm_error_mv = 1000*((v(outp_s) + v(outn_s))/2 - v(vcm_s))
let output_cm_v = (v(outp_s) + v(outn_s))/2
set ocm_s = "$&output_cm_v"
print drain_cm_error_mv output_cm_error_mv output_cm_v

* Step the drain current apart and read the gain at each output level
* The outputs are placed by a current through 1 GOhm, so each step is an op and
* a 0.1 Hz point with the pair gates driven through 1 F. The first sweep keeps the
* output CM at vcm. The other two move the CMFB reference up and down by 0.2 V so
* that each output reaches its own limit before the other output does.
setplot const
let steps = 41
let half_swing = vector(steps)
let out_low = vector(steps)
let out_high = vector(steps)
let gain_db = vector(steps)
let cm_mv = vector(steps)
let swing_low_v = 0
let swing_high_v = 0
foreach shift 0 0.2 -0.2
  alter vshift dc = $shift
  let k = 0
  while k < steps
    let iw = k*0.05n
    alter iswing dc = $&iw
    op
    let vp = v(outp_s)
    let vn = v(outn_s)
    let vc = v(vcm_s)
    set vp_s = "$&vp"
    set vn_s = "$&vn"
    set vc_s = "$&vc"
    ac lin 1 0.1 0.1
    let a = 20*log10(mag((v(outp_s) - v(outn_s))/(v(ip_gs) - v(in_gs))))
    set a_s = "$&a"
    setplot const
    destroy all
    let gain_db[k] = $a_s
    let half_swing[k] = abs($vp_s - $vn_s)/2
    let out_low[k] = $vp_s
    let out_high[k] = $vn_s
    if $vn_s < $vp_s
      let out_low[k] = $vn_s
      let out_high[k] = $vp_s
    end
    let cm_mv[k] = 1000*(($vp_s + $vn_s)/2 - $vc_s)
    let k = k + 1
  end

  * Take the range where the gain keeps half its value at rest, interpolating at the edge
  if $shift > 0.1
    let swing_high_v = out_high[steps-1]
    let k = 1
    while k < steps
      if gain_db[k] < gain_db[0] - 6.02
        let f = (gain_db[k-1] - gain_db[0] + 6.02)/(gain_db[k-1] - gain_db[k])
        let swing_high_v = out_high[k-1] + f*(out_high[k] - out_high[k-1])
        break
      end
      let k = k + 1
    end
  end
  if $shift < -0.1
    let swing_low_v = out_low[steps-1]
    let k = 1
    while k < steps
      if gain_db[k] < gain_db[0] - 6.02
        let f = (gain_db[k-1] - gain_db[0] + 6.02)/(gain_db[k-1] - gain_db[k])
        let swing_low_v = out_low[k-1] + f*(out_low[k] - out_low[k-1])
        break
      end
      let k = k + 1
    end
  end

  * Read the gain at 0.35 and 0.48 V of swing about the CM (0.45 to 1.15 V and
  * 0.32 to 1.28 V at a CM of 0.8 V), the worst up to 0.35 V, and the CM error at 0.48 V
  if $shift = 0
    let ota_gain_rest_db = gain_db[0]
    let ota_gain_mid_db = gain_db[0]
    let found_mid = 0
    let found_ends = 0
    let k = 1
    while k < steps
      if found_mid = 0
        if half_swing[k] < 0.35
          if gain_db[k] < ota_gain_mid_db
            let ota_gain_mid_db = gain_db[k]
          end
        else
          let f = (0.35 - half_swing[k-1])/(half_swing[k] - half_swing[k-1])
          let g_edge = gain_db[k-1] + f*(gain_db[k] - gain_db[k-1])
          if g_edge < ota_gain_mid_db
            let ota_gain_mid_db = g_edge
          end
          let mid_low_v = out_low[k-1] + f*(out_low[k] - out_low[k-1])
          let mid_high_v = out_high[k-1] + f*(out_high[k] - out_high[k-1])
          let found_mid = 1
        end
      end
      if found_ends = 0
        if half_swing[k] ge 0.48
          let f = (0.48 - half_swing[k-1])/(half_swing[k] - half_swing[k-1])
          let ota_gain_ends_db = gain_db[k-1] + f*(gain_db[k] - gain_db[k-1])
          let output_cm_error_ends_mv = abs(cm_mv[k-1] + f*(cm_mv[k] - cm_mv[k-1]))
          let ends_low_v = out_low[k-1] + f*(out_low[k] - out_low[k-1])
          let ends_high_v = out_high[k-1] + f*(out_high[k] - out_high[k-1])
          let found_ends = 1
        end
      end
      let k = k + 1
    end
  end
end
alter vshift dc = 0
print ota_gain_rest_db swing_low_v swing_high_v

* Judge the range about the output CM at rest, 0.48 V either side
let swing_low_margin_mv = 1000*(($ocm_s - 0.48) - swing_low_v)
let swing_high_margin_mv = 1000*(swing_high_v - ($ocm_s + 0.48))
print swing_low_margin_mv swing_high_margin_mv
if found_mid = 1
  print ota_gain_mid_db mid_low_v mid_high_v
else
  echo "outputs did not reach 0.35 V of swing"
end
if found_ends = 1
  print ota_gain_ends_db output_cm_error_ends_mv ends_low_v ends_high_v
else
  echo "outputs did not reach 0.48 V of swing"
end

* Break each loop at its probe in the reset, integrate and de-integrate phases.
* Each return ratio comes from a voltage and a current injection at the same
* break, Tv = -v(driver)/v(load) and Ti = i(into driver)/i(into load), combined as
* T = (Tv Ti - 1)/(Tv + Ti + 2), which holds whatever the impedances at the break.
* The known loop goes through the same steps once, in the reset phase.
set missing = 0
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

  foreach loop 1 2 3 4
    if $loop = 1
      set loop_name = known
    end
    if $loop = 2
      set loop_name = diff
    end
    if $loop = 3
      set loop_name = output_cm
    end
    if $loop = 4
      set loop_name = drain_cm
    end
    if $loop > 1 or $phase = 1
      foreach injection 1 2

        * Clear every probe, then drive this loop's voltage or current sources
        alter vprobe_known acmag = 0
        alter iprobe_known acmag = 0
        alter vprobe_p acmag = 0
        alter vprobe_n acmag = 0
        alter iprobe_p acmag = 0
        alter iprobe_n acmag = 0
        alter vprobe_cmc acmag = 0
        alter iprobe_cmc acmag = 0
        alter vprobe_da acmag = 0
        alter vprobe_db acmag = 0
        alter iprobe_da acmag = 0
        alter iprobe_db acmag = 0
        if $injection = 1
          if $loop = 1
            alter vprobe_known acmag = 1
          end
          if $loop = 2
            alter vprobe_p acmag = 0.5
            alter vprobe_n acmag = -0.5
          end
          if $loop = 3
            alter vprobe_cmc acmag = 1
          end
          if $loop = 4
            alter vprobe_da acmag = 0.5
            alter vprobe_db acmag = 0.5
          end
        else
          if $loop = 1
            alter iprobe_known acmag = 1
          end
          if $loop = 2
            alter iprobe_p acmag = 0.5
            alter iprobe_n acmag = -0.5
          end
          if $loop = 3
            alter iprobe_cmc acmag = 1
          end
          if $loop = 4
            alter iprobe_da acmag = 0.5
            alter iprobe_db acmag = 0.5
          end
        end
        ac dec 20 1 1g

        * Read the driver's and the load's side, differential or common mode
        if $loop = 1
          let v_driver = v(known_x)
          let v_load = v(known_y)
          let i_load = -i(vprobe_known)
          let i_driver = 1 + i(vprobe_known)
        end
        if $loop = 2
          let v_driver = v(ip) - v(in)
          let v_load = v(ip_in) - v(in_in)
          let i_load = i(vprobe_n) - i(vprobe_p)
          let i_driver = 1 + i(vprobe_p) - i(vprobe_n)
        end
        if $loop = 3
          let v_driver = v(cmc_out)
          let v_load = v(cmc_in)
          let i_load = -i(vprobe_cmc)
          let i_driver = 1 + i(vprobe_cmc)
        end
        if $loop = 4
          let v_driver = (v(da) + v(db))/2
          let v_load = (v(da_in) + v(db_in))/2
          let i_load = -i(vprobe_da) - i(vprobe_db)
          let i_driver = 1 + i(vprobe_da) + i(vprobe_db)
        end

        * Keep Tv in its own plot and combine it with Ti from the next one
        if $injection = 1
          let tv = -v_driver/v_load
          set tv_plot = $curplot
        else
          let ti = i_driver/i_load
          let tv = {$tv_plot}.tv
          let t = (tv*ti - 1)/(tv + ti + 2)
          let tdb = db(t)
          let tph = 180/pi*cph(t)

          * Clear the crossing first, because a failed meas keeps its old value
          let fu = -1
          meas ac fu when tdb=0 fall=last
          if fu > 0
            meas ac pu find tph at=fu
            let pmv = 180 + pu
            let fu_mhz = fu/1e6
            set pm_{$loop_name}_$name = "$&pmv"
            set fu_{$loop_name}_$name = "$&fu_mhz"
            echo "loops: $loop_name loop in $name crosses unity at $&fu_mhz MHz with $&pmv degrees"
          else
            let count = $missing + 1
            set missing = "$&count"
            echo "loops: no unity-gain crossing of the $loop_name loop in $name"
          end
        end
      end
    end
  end
end

* Report the known loop and the worst phase of each loop only when every loop crossed unity gain
if $missing = 0
  let loop_known_pm_deg = $pm_known_reset
  print loop_known_pm_deg
  compose pm_diff values $pm_diff_reset $pm_diff_integrate $pm_diff_deintegrate
  compose pm_output_cm values $pm_output_cm_reset $pm_output_cm_integrate $pm_output_cm_deintegrate
  compose pm_drain_cm values $pm_drain_cm_reset $pm_drain_cm_integrate $pm_drain_cm_deintegrate
  let pm_diff_deg = vecmin(pm_diff)
  let pm_output_cm_deg = vecmin(pm_output_cm)
  let pm_drain_cm_deg = vecmin(pm_drain_cm)
  let pm_diff_reset_deg = $pm_diff_reset
  let pm_diff_integrate_deg = $pm_diff_integrate
  let pm_diff_deintegrate_deg = $pm_diff_deintegrate
  let pm_output_cm_reset_deg = $pm_output_cm_reset
  let pm_output_cm_integrate_deg = $pm_output_cm_integrate
  let pm_output_cm_deintegrate_deg = $pm_output_cm_deintegrate
  let pm_drain_cm_reset_deg = $pm_drain_cm_reset
  let pm_drain_cm_integrate_deg = $pm_drain_cm_integrate
  let pm_drain_cm_deintegrate_deg = $pm_drain_cm_deintegrate
  print pm_diff_reset_deg pm_diff_integrate_deg pm_diff_deintegrate_deg
  print pm_output_cm_reset_deg pm_output_cm_integrate_deg pm_output_cm_deintegrate_deg
  print pm_drain_cm_reset_deg pm_drain_cm_integrate_deg pm_drain_cm_deintegrate_deg
  print pm_diff_deg pm_output_cm_deg pm_drain_cm_deg
  let fu_diff_reset_mhz = $fu_diff_reset
  let fu_diff_integrate_mhz = $fu_diff_integrate
  let fu_diff_deintegrate_mhz = $fu_diff_deintegrate
  let fu_output_cm_integrate_mhz = $fu_output_cm_integrate
  let fu_drain_cm_reset_mhz = $fu_drain_cm_reset
  let fu_drain_cm_integrate_mhz = $fu_drain_cm_integrate
  print fu_diff_reset_mhz fu_diff_integrate_mhz fu_diff_deintegrate_mhz fu_output_cm_integrate_mhz
  print fu_drain_cm_reset_mhz fu_drain_cm_integrate_mhz
end
.endc
.end
