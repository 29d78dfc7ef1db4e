* Kelmag loss between the drains and the capacitors

* Supply ramp, reset until 10 us, then 512 clocks of integration
vdd vdd 0 dc {vdd} pwl(0 0 2u {vdd})
vint_rst int_rst 0 dc 0 pwl(0 0 2u {vdd} 10u {vdd} 10.002u 0)
vhigh high 0 dc {vdd} pwl(0 0 2u {vdd})

* Real halves and returns, with a floating current of 50 mT between the drains
iref_h vdd iref_h dc 10u pwl(0 0 2u 10u)
xbias_h vdd 0 iref_h tail_h vg_h vcm_h ibref_h ibcmp_h vbn_h vbnc_h vbpr_h vbpcr_h bias
vibref_h ibref_h 0 0.6
vibcmp_h ibcmp_h 0 0.6
vsense_h ms_h tail_h 0
isensor da_h db_h dc 0 pwl(0 0 2u 0 2.1u 0.162u)
xcore_h vdd 0 vg_h ms_h da_h db_h ip_h in_h ip_h in_h outp_h outn_h vcm_h int_rst trim_h cmc_h cmc_h
+ vbpr_h vbpcr_h core
xdcm_amp_h vdd 0 da_h db_h da_h db_h vcm_h trim_h vbn_h vbpr_h dcm_amp
xsteer_h vdd 0 da_h db_h ip_h in_h high 0 steer

* Same core with the drains shorted off the integrator and the current fed straight in
iref_d vdd iref_d dc 10u pwl(0 0 2u 10u)
xbias_d vdd 0 iref_d tail_d vg_d vcm_d ibref_d ibcmp_d vbn_d vbnc_d vbpr_d vbpcr_d bias
vibref_d ibref_d 0 0.6
vibcmp_d ibcmp_d 0 0.6
vsense_d ms_d tail_d 0
idirect ip_d in_d dc 0 pwl(0 0 2u 0 2.1u 0.162u)
xcore_d vdd 0 vg_d ms_d da_d db_d ip_d in_d ip_d in_d outp_d outn_d vcm_d int_rst trim_d cmc_d cmc_d
+ vbpr_d vbpcr_d core
xdcm_amp_d vdd 0 da_d db_d da_d db_d vcm_d trim_d vbn_d vbpr_d dcm_amp
xsteer_d vdd 0 da_d db_d ip_d in_d 0 high steer

.control
set num_threads=1
save outp_h outn_h outp_d outn_d

* Integrate for 512 clocks of 62.5 ns after the reset is released
tran 20n 42.5u 10u

* Compare the two output steps over the same 32 us
let vod_h = v(outp_h) - v(outn_h)
let vod_d = v(outp_d) - v(outn_d)
meas tran h0 find vod_h at=10.25u
meas tran h1 find vod_h at=42.25u
meas tran d0 find vod_d at=10.25u
meas tran d1 find vod_d at=42.25u
let step_h_mv = 1000*(h1 - h0)
let step_d_mv = 1000*(d1 - d0)
let loss_pct = 100*(1 - (h1 - h0)/(d1 - d0))
print step_h_mv step_d_mv loss_pct
.endc
.end
