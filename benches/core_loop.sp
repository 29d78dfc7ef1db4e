* Kelmag drawn core, differential loop

* Bias, steering and drain CM amplifier as the bench's own schematic fixtures
.include ../build/fixtures/bias.spice
.include ../build/fixtures/steer.spice
.include ../build/fixtures/dcm_amp.spice

vdd vdd 0 {vdd}

* Bias from the 10 uA bench reference
iref vdd iref 10u
xbias vdd 0 iref tail vg vcm ibref ibcmp vbn vbnc vbpr vbpcr bias
vibref ibref 0 0.6
vibcmp ibcmp 0 0.6
vsense ms tail 0

* Phase controls, set in the control block
vint_rst int_rst 0 {vdd}
vsel_int sel_int 0 0
vshort_d short_d 0 {vdd}

* Core with its differential loop broken at the gate ports, with a voltage
* source in series and a current source into the driver's side of each
xcore vdd 0 vg ms da db ip in ip_g in_g outp outn vcm int_rst trim cmc cmc vbpr vbpcr core
xdcm_amp vdd 0 da db da db vcm trim vbn vbpr dcm_amp
xsteer vdd 0 da db ip in sel_int short_d steer
vprobe_p ip_g ip dc 0 ac 0
iprobe_p 0 ip dc 0 ac 0
vprobe_n in_g in dc 0 ac 0
iprobe_n 0 in dc 0 ac 0
rdc_p ip outn 10g
rdc_n in outp 10g

* Known loop, read through the same arithmetic
.include known_loop.spice

.control
set num_threads=1
op
let vsupply = v(vdd)
set vs = "$&vsupply"
set missing = 0

* Break the loop in the reset, integrate and de-integrate phases
foreach phase 0 1 2 3

  * Set the phase's switches, or take the known loop first
  if $phase = 0
    set name = known
  end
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

  * Inject a differential voltage, then a differential current, at the break.
  * The return ratio is T = (Tv Ti - 1)/(Tv + Ti + 2), with Tv = -v(driver)/v(load)
  * and Ti = i(into driver)/i(into load), which holds whatever the impedances
  * at the break.
  foreach injection 1 2
    alter vprobe_p acmag = 0
    alter vprobe_n acmag = 0
    alter iprobe_p acmag = 0
    alter iprobe_n acmag = 0
    alter vprobe_known acmag = 0
    alter iprobe_known acmag = 0
    if $phase = 0
      if $injection = 1
        alter vprobe_known acmag = 1
      else
        alter iprobe_known acmag = 1
      end
    else
      if $injection = 1
        alter vprobe_p acmag = 0.5
        alter vprobe_n acmag = -0.5
      else
        alter iprobe_p acmag = 0.5
        alter iprobe_n acmag = -0.5
      end
    end
    ac dec 20 1 1g
    if $phase = 0
      let v_driver = v(known_x)
      let v_load = v(known_y)
      let i_load = -i(vprobe_known)
      let i_driver = 1 + i(vprobe_known)
    else
      let v_driver = v(ip) - v(in)
      let v_load = v(ip_g) - v(in_g)
      let i_load = i(vprobe_n) - i(vprobe_p)
      let i_driver = 1 + i(vprobe_p) - i(vprobe_n)
    end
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
        set pm_$name = "$&pmv"
        let fu_mhz = fu/1e6
        echo "core_loop: $name crosses unity at $&fu_mhz MHz with $&pmv degrees"
      else
        let count = $missing + 1
        set missing = "$&count"
        echo "core_loop: no unity-gain crossing in $name"
      end
    end
  end
end

* Report the known loop and the worst phase only when every loop crossed unity gain
if $missing = 0
  let loop_known_pm_deg = $pm_known
  print loop_known_pm_deg
  compose pm_diff values $pm_reset $pm_integrate $pm_deintegrate
  let pm_diff_deg = vecmin(pm_diff)
  print pm_diff_deg
end
.endc
.end
