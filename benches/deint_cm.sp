Kelmag input common mode over a 1024-clock de-integration
.include ../spice/kelmag_afe.spice
.param field=0

* Ramp the supply and the reference
vsup vdd 0 pwl(0 0 2u {vdd})
iref vdd iref pwl(0 0 2u 10u)

* Model the sensor with no field
vsense ms tail 0
blorentz da db i={0.162*field*i(vsense)/2}

* Clock the comparator through a source impedance and a kit buffer
vclk clk_src 0 pulse(0 {vdd} 31.25n 1n 1n 30.25n 62.5n)
rclk clk_src clk_r 200
xclkbuf clk_r 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_2

* Hold reset, then run the negative-going reference for 1024 clocks
vrst rst_src 0 pwl(0 {vdd} 8u {vdd} 8.001u 0)
rrst rst_src int_rst 200
vref ref_src 0 pwl(0 0 8u 0 8.001u {vdd})
rref ref_src ref_on 200
vneg neg_src 0 {vdd}
rneg neg_src ref_neg 200
vsel sel_src 0 0
rsel sel_src sel_int 200
vshort short_src 0 {vdd}
rshort short_src short_d 200
vinj inj_src 0 0
rinj inj_src inj_on 200

xafe vdd 0 iref ms tail da db outp outn clk int_rst sel_int short_d ref_on ref_neg inj_on cmp kelmag_afe
.tran 20n 72.1u

.control
set num_threads=1
save xafe.ip xafe.in outp outn
run

* Compare the input common mode before and after the de-integration
let icm = (v(xafe.ip)+v(xafe.in))/2
meas tran icm_start find icm at=7.9u
meas tran icm_end find icm at=72u
let vod = v(outp) - v(outn)
meas tran out_diff_end find vod at=72u
let icm_end_v = icm_end
let icm_shift_mv = (icm_end - icm_start)*1e3
let out_diff_end_v = out_diff_end
print icm_end_v icm_shift_mv out_diff_end_v
.endc
.end
