* Kelmag constant-gm cell start-up and return ratio

* Core and bias from a 2 us supply ramp, reset phase
vdd vdd 0 dc {vdd} pwl(0 0 2u {vdd})
iref vdd iref dc 10u pwl(0 0 2u 10u)
xbias vdd 0 iref tail vg vcm ibref ibcmp vbn vbnc vbp_return vbpc_return bias
vibref ibref 0 0.6
vibcmp ibcmp 0 0.6
vsense ms tail 0
vint_rst int_rst 0 dc {vdd} pwl(0 0 2u {vdd})
vshort_d short_d 0 dc {vdd} pwl(0 0 2u {vdd})
xcore vdd 0 vg ms da db ip in ip in outp outn vcm int_rst trim cmc cmc vbp_return vbpc_return core
xdcm_amp vdd 0 da db da db vcm trim vbn vbp_return dcm_amp
xsteer vdd 0 da db ip in 0 short_d steer

* A lone OTA with the cell's loop broken at the gate of Mn2, for the return ratio
vdd_l vdd_l 0 {vdd}
vin_l in_l 0 0.8
vout_l out_l 0 0.8
xota_l vdd_l 0 in_l in_l out_l out_l vdd_l vbn_l vn_l vn_g_l ota
vprobe vn_g_l vn_l dc 0 ac 0
iprobe 0 vn_l dc 0 ac 0

.control
set num_threads=1

* Read the return ratio of the cell's loop by Middlebrook's voltage and current
* injection, because the gate of Mn2 is capacitive at high frequency. The cell's
* loop gain stays below 0 dB, so there is no crossover and no phase margin to
* read. Its magnitude is judged instead, at DC and at its largest over
* frequency, which must stay under 1.
alter vprobe acmag = 1
ac dec 20 1 1g
let tv = -vn_l/vn_g_l
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 1 1g
let ix = -i(vprobe)
let iy = 1 - ix
let ti = -iy/ix
let tv = ac1.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let ratio = mag(t)
let cgm_return_ratio = vecmax(ratio)
let cgm_return_ratio_dc = ratio[0]
print cgm_return_ratio cgm_return_ratio_dc
alter iprobe acmag = 0

* Start the core from the supply ramp and time the cell's settling
save vdd xcore.cgm_vn
tran 10n 20u
meas tran vfinal find v(vdd) at=19.9u
let v90 = 0.9*vfinal
meas tran t90 when v(vdd)=$&v90 rise=1
meas tran vn_final find v(xcore.cgm_vn) at=19.9u
let vn_err = abs(v(xcore.cgm_vn) - vn_final)
meas tran vn_err_end find vn_err at=15u
if vn_err_end < 1m
  meas tran t_settle when vn_err=1m cross=last
  let settle_us = (t_settle - t90)*1e6
  let cgm_vn_v = vn_final
  print settle_us cgm_vn_v
else
  echo "constant-gm cell still moving at 15 us"
end
.endc
.end
