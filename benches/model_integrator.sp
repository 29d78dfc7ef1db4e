* Kelmag model: loss against swing, linear range and offset steps of the integrator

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

* Two cores driven past the ends of the output range, one of each sign
iref_u vdd iref_u dc 10u pwl(0 0 2u 10u)
xbias_u vdd 0 iref_u tail_u vg_u vcm_u ibref_u ibcmp_u vbn_u vbnc_u vbpr_u vbpcr_u bias
vibref_u ibref_u 0 0.6
vibcmp_u ibcmp_u 0 0.6
vsense_u ms_u tail_u 0
iup ip_u in_u dc 0 pwl(0 0 2u 0 2.1u -0.7u)
xcore_u vdd 0 vg_u ms_u da_u db_u ip_u in_u ip_u in_u outp_u outn_u vcm_u int_rst trim_u cmc_u cmc_u
+ vbpr_u vbpcr_u core
xdcm_amp_u vdd 0 da_u db_u da_u db_u vcm_u trim_u vbn_u vbpr_u dcm_amp
xsteer_u vdd 0 da_u db_u ip_u in_u 0 high steer

iref_w vdd iref_w dc 10u pwl(0 0 2u 10u)
xbias_w vdd 0 iref_w tail_w vg_w vcm_w ibref_w ibcmp_w vbn_w vbnc_w vbpr_w vbpcr_w bias
vibref_w ibref_w 0 0.6
vibcmp_w ibcmp_w 0 0.6
vsense_w ms_w tail_w 0
idown ip_w in_w dc 0 pwl(0 0 2u 0 2.1u 0.7u)
xcore_w vdd 0 vg_w ms_w da_w db_w ip_w in_w ip_w in_w outp_w outn_w vcm_w int_rst trim_w cmc_w cmc_w
+ vbpr_w vbpcr_w core
xdcm_amp_w vdd 0 da_w db_w da_w db_w vcm_w trim_w vbn_w vbpr_w dcm_amp
xsteer_w vdd 0 da_w db_w ip_w in_w 0 high steer

* Zero-field core stepped through one short window by buffered controls, as in the channel
vzint zint 0 dc 0 pwl(0 0 2u {vdd} 10u {vdd} 10.0001u 0)
vzsel zsel 0 dc 0 pwl(0 0 10u 0 10.0001u {vdd} 12u {vdd} 12.0001u 0)
vzshort zshort 0 dc 0 pwl(0 0 2u {vdd} 10u {vdd} 10.0001u 0 12u 0 12.0001u {vdd})
xbuf_zint zint 0 0 vdd vdd int_rst_z sky130_fd_sc_hd__buf_2
xbuf_zsel zsel 0 0 vdd vdd sel_int_z sky130_fd_sc_hd__buf_2
xbuf_zshort zshort 0 0 vdd vdd short_d_z sky130_fd_sc_hd__buf_2
iref_z vdd iref_z dc 10u pwl(0 0 2u 10u)
xbias_z vdd 0 iref_z tail_z vg_z vcm_z ibref_z ibcmp_z vbn_z vbnc_z vbpr_z vbpcr_z bias
vibref_z ibref_z 0 0.6
vibcmp_z ibcmp_z 0 0.6
vsense_z ms_z tail_z 0
xcore_z vdd 0 vg_z ms_z da_z db_z ip_z in_z ip_z in_z outp_z outn_z vcm_z int_rst_z trim_z cmc_z cmc_z
+ vbpr_z vbpcr_z core
xdcm_amp_z vdd 0 da_z db_z da_z db_z vcm_z trim_z vbn_z vbpr_z dcm_amp
xsteer_z vdd 0 da_z db_z ip_z in_z sel_int_z short_d_z steer

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save outp_h outn_h outp_d outn_d outp_u outn_u ip_u in_u outp_w outn_w ip_w in_w outp_z outn_z

* Integrate for 512 clocks of 62.5 ns after the reset is released
tran 20n 42.5u 10u

* Read the zero-field output after the window opens and after it closes
let vod_z = v(outp_z) - v(outn_z)
meas tran open_step find vod_z at=11.9u
meas tran closed_step find vod_z at=12.4u
let open_step_mv = 1e3*open_step
let close_step_mv = 1e3*(closed_step - open_step)
print open_step_mv close_step_mv

* Write both ramps for the loss, and the overdriven outputs with their inputs
let vod_h = v(outp_h) - v(outn_h)
let vod_d = v(outp_d) - v(outn_d)
linearize vod_h vod_d v(outp_u) v(outn_u) v(ip_u) v(in_u) v(outp_w) v(outn_w) v(ip_w) v(in_w)
let vout_up = v(outp_u) - v(outn_u)
let vin_up = v(ip_u) - v(in_u)
let vout_down = v(outp_w) - v(outn_w)
let vin_down = v(ip_w) - v(in_w)
wrdata model_integrator.txt vod_h vod_d vout_up vin_up vout_down vin_down
.endc
.end
