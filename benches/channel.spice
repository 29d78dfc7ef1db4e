* Kelmag channel harness

.include ../spice/kelmag_afe.spice
.include ../spice/kelmag_logic.spice

* Ramp the supply and the reference
vsup vdd 0 pwl(0 0 2u {vdd})
iref vdd iref pwl(0 0 2u 10u)

* Model the sensor: ammeter on the halves' source and the Lorentz current
vsense ms tail 0
blorentz da db i={0.162*field*i(vsense)/2}

* Feed the clock and the logic inputs through a source impedance and kit buffers
* The clock starts at 6 us, as from a tester after power-up. The start-up before it is
* analog only, which saves a third of the clock edges that dominate the run time.
vclk clk_src 0 pulse(0 {vdd} 6.03125u 1n 1n 30.25n 62.5n)
rclk clk_src clk_r 200
xclkbuf clk_r 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_2
vrst rst_src 0 pwl(0 0 {trst} 0 {trst+1n} {vdd})
rrst rst_src rst_r 200
xrstbuf rst_r 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_1
vstart start_src 0 pwl(0 0 {tstart1} 0 {tstart1+1n} {vdd} {tstart1+63n} {vdd} {tstart1+64n} 0
+ {tstart2} 0 {tstart2+1n} {vdd} {tstart2+63n} {vdd} {tstart2+64n} 0)
rstart start_src start_r 200
xstartbuf start_r 0 0 vdd vdd start sky130_fd_sc_hd__buf_1
vlen len_src 0 {len512*vdd}
rlen len_src len_r 200
xlenbuf len_r 0 0 vdd vdd len512 sky130_fd_sc_hd__buf_1
vtest test_src 0 pwl(0 {test1*vdd} {tswitch} {test1*vdd} {tswitch+1n} {test2*vdd})
rtest test_src test_r 200
xtestbuf test_r 0 0 vdd vdd test sky130_fd_sc_hd__buf_1

* Sequence the conversion
xlogic vdd clk rst_n start len512 test cmp int_rst sel_int short_d ref_on ref_neg inj_on valid busy
+ overrange code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 kelmag_logic

* Convert
xafe vdd 0 iref ms tail da db outp outn clk int_rst sel_int short_d ref_on ref_neg inj_on cmp kelmag_afe
