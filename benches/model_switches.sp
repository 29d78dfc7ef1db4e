* Kelmag model: switch delays from the logic's controls

* Supply ramp, then one short conversion's control edges from 6 us
vsup vdd 0 dc {vdd} pwl(0 0 1u {vdd})
ibias ibias 0 dc 1.29u pwl(0 0 1u 1.29u)
vint_rst int_rst 0 dc 0 pwl(0 0 1u {vdd} 6u {vdd} 6.0001u 0 7u 0 7.0001u {vdd})
vsel_int sel_int 0 dc 0 pwl(0 0 6u 0 6.0001u {vdd} 6.5u {vdd} 6.5001u 0)
vshort_d short_d 0 dc 0 pwl(0 0 1u {vdd} 6u {vdd} 6.0001u 0 6.5u 0 6.5001u {vdd})
vref_on ref_on 0 dc 0 pwl(0 0 6.5625u 0 6.5626u {vdd} 7u {vdd} 7.0001u 0)
vref_neg ref_neg 0 dc 0
vinj_on inj_on 0 dc 0 pwl(0 0 7.5u 0 7.5001u {vdd} 8u {vdd} 8.0001u 0)

* Buffer the controls as the analog top does
xbuf_int_rst int_rst 0 0 vdd vdd int_rst_b sky130_fd_sc_hd__buf_2
xbuf_sel_int sel_int 0 0 vdd vdd sel_int_b sky130_fd_sc_hd__buf_2
xbuf_short_d short_d 0 0 vdd vdd short_d_b sky130_fd_sc_hd__buf_2
xbuf_ref_on ref_on 0 0 vdd vdd ref_on_b sky130_fd_sc_hd__buf_2
xbuf_ref_neg ref_neg 0 0 vdd vdd ref_neg_b sky130_fd_sc_hd__buf_2
xbuf_inj_on inj_on 0 0 vdd vdd inj_on_b sky130_fd_sc_hd__buf_2

* Steering and refgen with their analog nodes held at 0.8 V through ammeters
vmid mid 0 0.8
xsteer vdd 0 da db ip in sel_int_b short_d_b steer
vda da mid 0
vdb db mid 0
vip ip mid 0
vin in mid 0
xrefgen vdd 0 ibias rip rin rda rdb mid ref_on_b ref_neg_b inj_on_b refgen
vrip rip mid 0
vrin rin mid 0
vrda rda mid 0
vrdb rdb mid 0

.control
set num_threads=1
option method=gear
save v(int_rst) v(int_rst_b) v(sel_int) v(short_d) v(ref_on) v(inj_on) v(vdd)
+ v(xsteer.join) v(xsteer.short) vrip#branch vrin#branch vrda#branch vrdb#branch
tran 1n 8.4u 5.9u
meas tran vdd_tran find v(vdd) at=5.95u
let half = vdd_tran/2

* Time each gate against its control at the buffer's input
* The reset gates sit in the drawn core, so int_rst is timed to the core's pin.
meas tran c_rst_fall when v(int_rst)=$&half fall=1 from=5.95u
meas tran g_rst_fall when v(int_rst_b)=$&half fall=1 from=5.95u
meas tran c_rst_rise when v(int_rst)=$&half rise=1 from=6.9u
meas tran g_rst_rise when v(int_rst_b)=$&half rise=1 from=6.9u
meas tran c_sel_rise when v(sel_int)=$&half rise=1 from=5.95u
meas tran g_sel_rise when v(xsteer.join)=$&half rise=1 from=5.95u
meas tran c_sel_fall when v(sel_int)=$&half fall=1 from=6.4u
meas tran g_sel_fall when v(xsteer.join)=$&half fall=1 from=6.4u
meas tran c_short_fall when v(short_d)=$&half fall=1 from=5.95u
meas tran g_short_fall when v(xsteer.short)=$&half fall=1 from=5.95u
meas tran c_short_rise when v(short_d)=$&half rise=1 from=6.4u
meas tran g_short_rise when v(xsteer.short)=$&half rise=1 from=6.4u
let int_rst_fall_ns = 1e9*(g_rst_fall - c_rst_fall)
let int_rst_rise_ns = 1e9*(g_rst_rise - c_rst_rise)
let sel_int_rise_ns = 1e9*(g_sel_rise - c_sel_rise)
let sel_int_fall_ns = 1e9*(g_sel_fall - c_sel_fall)
let short_fall_ns = 1e9*(g_short_fall - c_short_fall)
let short_rise_ns = 1e9*(g_short_rise - c_short_rise)
print int_rst_fall_ns int_rst_rise_ns sel_int_rise_ns sel_int_fall_ns short_fall_ns short_rise_ns

* Take the reference's and the injector's delays from the charge of each edge
let iref_diff = vrin#branch - vrip#branch
let iinj_diff = vrdb#branch - vrda#branch
meas tran c_ref_rise when v(ref_on)=$&half rise=1 from=6.5u
meas tran c_ref_fall when v(ref_on)=$&half fall=1 from=6.95u
meas tran ref_level find iref_diff at=6.99u
meas tran ref_q_on integ iref_diff from=$&c_ref_rise to=6.99u
meas tran ref_q_off integ iref_diff from=$&c_ref_fall to=7.4u
let ref_on_rise_ns = 1e9*((6.99u - c_ref_rise) - ref_q_on/ref_level)
let ref_on_fall_ns = 1e9*ref_q_off/ref_level
meas tran c_inj_rise when v(inj_on)=$&half rise=1 from=7.45u
meas tran c_inj_fall when v(inj_on)=$&half fall=1 from=7.95u
meas tran inj_level find iinj_diff at=7.99u
meas tran inj_q_on integ iinj_diff from=$&c_inj_rise to=7.99u
meas tran inj_q_off integ iinj_diff from=$&c_inj_fall to=8.4u
let inj_rise_ns = 1e9*((7.99u - c_inj_rise) - inj_q_on/inj_level)
let inj_fall_ns = 1e9*inj_q_off/inj_level
print ref_level ref_on_rise_ns ref_on_fall_ns inj_level inj_rise_ns inj_fall_ns
.endc
.end
