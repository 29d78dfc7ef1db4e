Reference and injector currents
* supply and bias
vsup vdd 0 dc {vdd} pwl(0 0 1u {vdd})
ibias ibias 0 dc 1.29u pwl(0 0 1u 1.29u)

* outputs held near vcm through ammeters
vout vo 0 0.8
vip ip vo 0
vin in vo 0
vda da vo 0
vdb db vo 0
vvcm vcm 0 0.8

* controls at 0 or vdd
vselon selon 0 dc 1 pwl(0 0 6u 0 6.0002u 1 7u 1 7.0002u 0)
vselneg selneg 0 1
vselinj selinj 0 1
bron ref_on 0 v = v(vdd) * v(selon)
brneg ref_neg 0 v = v(vdd) * v(selneg)
binj inj_on 0 v = v(vdd) * v(selinj)

xdut vdd 0 ibias ip in da db vcm ref_on ref_neg inj_on refgen

.control
set num_threads=1

* measure both signs at 0.8 V
op
let ref_neg_na = (i(vin) - i(vip)) * 1e9
let ref_cm_neg_na = (i(vin) + i(vip)) * 1e9
let inj_na = (i(vdb) - i(vda)) * 1e9
let idd_ua = -i(vsup) * 1e6
print ref_neg_na ref_cm_neg_na inj_na idd_ua
set neg = "$&ref_neg_na"
set inj = "$&inj_na"
alter vselneg dc = 0
op
let ref_pos_na = (i(vin) - i(vip)) * 1e9
let ref_cm_pos_na = (i(vin) + i(vip)) * 1e9
print ref_pos_na ref_cm_pos_na
alter vselneg dc = 1

* compute the ratios
let ref_na = (ref_pos_na - $neg) / 2
let ref_asym_pct = 100 * (ref_pos_na + $neg) / (ref_pos_na - $neg)
let ratio_ref_inj = ref_na / $inj
let ratio_tail_ref = 40e3 / ref_na
print ref_asym_pct ratio_ref_inj ratio_tail_ref

* sweep the outputs from 0.5 to 1.1 V
dc vout 0.5 1.1 0.01
let cnt = i(vin) - i(vip)
let inj = i(vdb) - i(vda)
let ref_comp_neg_pct = vecmax(abs(cnt / cnt[30] - 1)) * 100
let inj_comp_pct = vecmax(abs(inj / inj[30] - 1)) * 100
let ratio_ref_inj_low = -cnt[0] / inj[0]
let ratio_ref_inj_high = -cnt[60] / inj[60]
print ref_comp_neg_pct inj_comp_pct ratio_ref_inj_low ratio_ref_inj_high
alter vselneg dc = 0
dc vout 0.5 1.1 0.01
let cnt = i(vin) - i(vip)
let ref_comp_pos_pct = vecmax(abs(cnt / cnt[30] - 1)) * 100
print ref_comp_pos_pct
alter vselneg dc = 1

* toggle ref_on after a supply ramp
* Gear integration avoids trapezoidal ringing in the ammeter currents.
option method=gear
save vin#branch vip#branch
tran 0.2n 8u
let cnt = i(vin) - i(vip)
meas tran cnt_on find cnt at=6.9u
let err_on = abs(cnt - cnt_on) - 0.01 * abs(cnt_on)
meas tran t_on when err_on=0 cross=last from=6u to=6.95u
let err_off = abs(cnt) - 0.01 * abs(cnt_on)
meas tran t_off when err_off=0 cross=last from=7u to=7.95u
let settle_on_ns = (t_on - 6u) * 1e9
let settle_off_ns = (t_off - 7u) * 1e9
let settle_ns = max(settle_on_ns, settle_off_ns)
print settle_on_ns settle_off_ns settle_ns

* charge error of the on and off edges
meas tran q_on integ cnt from=6u to=6.9u
meas tran q_off integ cnt from=7u to=7.9u
let charge_on_fc = (q_on - cnt_on * 0.9u) * 1e15
let charge_off_fc = q_off * 1e15
print charge_on_fc charge_off_fc
.endc
.end
