* Kelmag sequencer in co-simulation

* Input vector digital_in[5:0] is clk, rst_n, start, len512, test, cmp.
* Output vector digital_out[19:0] is int_rst, sel_int, short_d, ref_on,
* ref_neg, inj_on, valid, busy, overrange, code10 down to code0.
* d_cosim maps the first node of each list to the most significant bit.
.subckt kelmag_logic vdd clk rst_n start len512 test cmp
+ int_rst sel_int short_d ref_on ref_neg inj_on valid busy overrange
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10

* Sense the inputs at half the supply
ehalf half 0 vdd 0 0.5
ainputs [%vd(clk half) %vd(rst_n half) %vd(start half) %vd(len512 half)
+ %vd(test half) %vd(cmp half)]
+ [dclk drst_n dstart dlen512 dtest dcmp] kelmag_logic_in
* The thresholds sit 50 mV above half the supply, so that an input at 0 V is a
* clean 0 while the supply itself is still at 0 V.
.model kelmag_logic_in adc_bridge in_low=0.05 in_high=0.05 rise_delay=10p fall_delay=10p

* Run the compiled sequencer
asequencer [dclk drst_n dstart dlen512 dtest dcmp]
+ [dint_rst dsel_int dshort_d dref_on dref_neg dinj_on dvalid dbusy doverrange
+ dcode10 dcode9 dcode8 dcode7 dcode6 dcode5 dcode4 dcode3 dcode2 dcode1 dcode0]
+ kelmag_logic_seq
.model kelmag_logic_seq d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/kelmag_seq.vvp"] delay=100p

* Drive the outputs from ground to the supply
aoutputs [dint_rst dsel_int dshort_d dref_on dref_neg dinj_on dvalid dbusy doverrange
+ dcode0 dcode1 dcode2 dcode3 dcode4 dcode5 dcode6 dcode7 dcode8 dcode9 dcode10]
+ [int_rst sel_int short_d ref_on ref_neg inj_on valid busy overrange
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10]
+ kelmag_logic_out
.model kelmag_logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=100p t_fall=100p

.ends kelmag_logic
