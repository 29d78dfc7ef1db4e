* Kelmag OTA lag in de-integration

* Two equal cores from a supply ramp, stepped with opposite reference currents
* so that the drift after the reset release cancels in their difference
vdd vdd 0 dc {vdd} pwl(0 0 2u {vdd})
vint_rst int_rst 0 dc 0 pwl(0 0 2u {vdd} 12u {vdd} 12.002u 0)
vsel_int sel_int 0 0
vshort_d short_d 0 dc {vdd} pwl(0 0 2u {vdd})

* Clock the comparators at 16 MHz from the reset release, as in de-integration
* Every sample below falls 21 ns after a falling edge, so the comparators' kickback
* is the same at each and drops out of the extrapolation.
vclk_cmp clk_cmp 0 dc 0 pulse(0 {vdd} 12.01u 1n 1n 30.25n 62.5n)

iref_t vdd iref_t dc 10u pwl(0 0 2u 10u)
xbias_t vdd 0 iref_t tail_t vg_t vcm_t ibref_t ibcmp_t vbn_t vbnc_t vbpr_t vbpcr_t bias
vibref_t ibref_t 0 0.6
vsense_t ms_t tail_t 0
irefp_t 0 ip_t pwl(0 0 12.5u 0 12.501u 0.162u)
irefn_t in_t 0 pwl(0 0 12.5u 0 12.501u 0.162u)
xcore_t vdd 0 vg_t ms_t da_t db_t ip_t in_t ip_t in_t outp_t outn_t vcm_t int_rst trim_t cmc_t cmc_t
+ vbpr_t vbpcr_t core
xdcm_amp_t vdd 0 da_t db_t da_t db_t vcm_t trim_t vbn_t vbpr_t dcm_amp
xsteer_t vdd 0 da_t db_t ip_t in_t sel_int short_d steer
xcomparator_t vdd 0 ibcmp_t outp_t outn_t clk_cmp cmp_t comparator
cw_outp_t outp_t 0 150f
cw_outn_t outn_t 0 150f

iref_z vdd iref_z dc 10u pwl(0 0 2u 10u)
xbias_z vdd 0 iref_z tail_z vg_z vcm_z ibref_z ibcmp_z vbn_z vbnc_z vbpr_z vbpcr_z bias
vibref_z ibref_z 0 0.6
vsense_z ms_z tail_z 0
irefp_z ip_z 0 pwl(0 0 12.5u 0 12.501u 0.162u)
irefn_z 0 in_z pwl(0 0 12.5u 0 12.501u 0.162u)
xcore_z vdd 0 vg_z ms_z da_z db_z ip_z in_z ip_z in_z outp_z outn_z vcm_z int_rst trim_z cmc_z cmc_z
+ vbpr_z vbpcr_z core
xdcm_amp_z vdd 0 da_z db_z da_z db_z vcm_z trim_z vbn_z vbpr_z dcm_amp
xsteer_z vdd 0 da_z db_z ip_z in_z sel_int short_d steer
xcomparator_z vdd 0 ibcmp_z outp_z outn_z clk_cmp cmp_z comparator
cw_outp_z outp_z 0 150f
cw_outn_z outn_z 0 150f

.control
set num_threads=1
save outp_t outn_t outp_z outn_z

* Run from the supply ramp and keep only the ramp
tran 10n 15.5u 11u

* Extrapolate the ramp back to the step
let vodt = ((v(outp_t) - v(outn_t)) - (v(outp_z) - v(outn_z)))/2
meas tran v0 find vodt at=12.4375u
meas tran v1 find vodt at=13.5u
meas tran v2 find vodt at=15.5u
let slope = (v2 - v1)/2u
let ota_lag_ns = 1e9*(13.5u - (v1 - v0)/slope - 12.5u)
let ramp_mv_per_us = slope/1000
print ota_lag_ns ramp_mv_per_us
.endc
.end
