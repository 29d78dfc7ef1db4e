* Kelmag model: tail, reference and injector currents, integrator lag

vdd vdd 0 {vdd}

* Bias and core in the integrate phase with the drains at rest
iref_i vdd iref_i 10u
xbias_i vdd 0 iref_i tail_i vg_i vcm_i ibref_i ibcmp_i vbn_i vbnc_i vbpr_i vbpcr_i bias
vibcmp_i ibcmp_i 0 0.6
vsense_i ms_i tail_i 0
rdc_ip ip_i outn_i 10g
rdc_in in_i outp_i 10g
xcore_i vdd 0 vg_i ms_i da_i db_i ip_i in_i ip_i in_i outp_i outn_i vcm_i 0 trim_i cmc_i cmc_i vbpr_i vbpcr_i core
xdcm_amp_i vdd 0 da_i db_i da_i db_i vcm_i trim_i vbn_i vbpr_i dcm_amp
xsteer_i vdd 0 da_i db_i ip_i in_i vdd 0 steer

* Reference and injector from the same bias, into ammeters at vcm
vref_on ref_on 0 {vdd}
vref_neg ref_neg 0 {vdd}
vinj_on inj_on 0 {vdd}
xrefgen_i vdd 0 ibref_i rip rin rda rdb vcm_i ref_on ref_neg inj_on refgen
evcm vcm_copy 0 vcm_i 0 1
vrip rip vcm_copy 0
vrin rin vcm_copy 0
vrda rda vcm_copy 0
vrdb rdb vcm_copy 0

* De-integrate phase, held at DC through 10 GOhm and driven by an AC reference current
iref_l vdd iref_l 10u
xbias_l vdd 0 iref_l tail_l vg_l vcm_l ibref_l ibcmp_l vbn_l vbnc_l vbpr_l vbpcr_l bias
vibref_l ibref_l 0 0.6
vsense_l ms_l tail_l 0
rdc_lp ip_l outn_l 10g
rdc_ln in_l outp_l 10g
iac_p 0 ip_l dc 0 ac 0.5
iac_n in_l 0 dc 0 ac 0.5
xcore_l vdd 0 vg_l ms_l da_l db_l ip_l in_l ip_l in_l outp_l outn_l vcm_l 0 trim_l cmc_l cmc_l vbpr_l vbpcr_l core
xdcm_amp_l vdd 0 da_l db_l da_l db_l vcm_l trim_l vbn_l vbpr_l dcm_amp
xsteer_l vdd 0 da_l db_l ip_l in_l 0 vdd steer

* Load the outputs as the channel does, with the comparator's clock held high
vclk_l clk_l 0 {vdd}
xcomparator_l vdd 0 ibcmp_l outp_l outn_l clk_l cmp_l comparator
cw_outp_l outp_l 0 150f
cw_outn_l outn_l 0 150f

.control
set num_threads=1

* Read the tail and the reference of each sign
op
let tail_ua = 1e6*i(vsense_i)
let ref_neg_ua = 1e6*(i(vrip) - i(vrin))
let inj_ua = 1e6*(i(vrdb) - i(vrda))
print tail_ua ref_neg_ua inj_ua
alter vref_neg dc = 0
op
let ref_pos_ua = 1e6*(i(vrin) - i(vrip))
print ref_pos_ua

* Read the lag on the plateau of the integrator's impedance
* Below about 30 kHz the finite DC gain adds to the real part, and above about
* 300 kHz the OTA's own poles do, so 100 kHz reads the step's lag.
ac lin 1 100k 100k
let z = v(outp_l) - v(outn_l)
let gain_per_pf = -2*pi*100e3*imag(z)*1e-12
let cap_ac_pf = real(1/gain_per_pf)
let ota_lag_ns = real(-real(z)*1e-12/gain_per_pf*1e9)
print cap_ac_pf ota_lag_ns
.endc
.end
