* Kelmag analog front end

.subckt kelmag_afe vdd vss iref ms tail da db outp outn clk int_rst sel_int short_d ref_on ref_neg
+ inj_on cmp

* Buffer the logic's controls
xbuf_int_rst int_rst vss vss vdd vdd int_rst_b sky130_fd_sc_hd__buf_2
xbuf_sel_int sel_int vss vss vdd vdd sel_int_b sky130_fd_sc_hd__buf_2
xbuf_short_d short_d vss vss vdd vdd short_d_b sky130_fd_sc_hd__buf_2
xbuf_ref_on ref_on vss vss vdd vdd ref_on_b sky130_fd_sc_hd__buf_2
xbuf_ref_neg ref_neg vss vss vdd vdd ref_neg_b sky130_fd_sc_hd__buf_2
xbuf_inj_on inj_on vss vss vdd vdd inj_on_b sky130_fd_sc_hd__buf_2

* Bias the channel
xbias vdd vss iref tail vg vcm ibref ibcmp vbn vbnc vbp_return vbpc_return bias

* Integrate the drain currents, closing the loops at the core's gate ports
xcore vdd vss vg ms da db ip in ip in outp outn vcm int_rst_b trim cmc cmc vbp_return vbpc_return core

* Hold the drains at vcm through the trim pair, joining the sense gates to the drains
xdcm_amp vdd vss da db da db vcm trim vbn vbp_return dcm_amp

* Steer the drains to the integrator or short them
xsteer vdd vss da db ip in sel_int_b short_d_b steer

* Steer the reference and the injector
xrefgen vdd vss ibref ip in da db vcm ref_on_b ref_neg_b inj_on_b refgen

* Clock the comparator only in the sign and de-integrate phases
xgate_clk int_rst_b sel_int_b clk vss vss vdd vdd clk_cmp sky130_fd_sc_hd__nor3b_1

* Decide on the falling clock edge
xcomparator vdd vss ibcmp outp outn clk_cmp cmp_a comparator
xbuf_cmp cmp_a vss vss vdd vdd cmp sky130_fd_sc_hd__buf_2

* Estimated wire capacitance between the cells, from the planned placement
cw_da da vss 150f
cw_db db vss 150f
cw_ip ip vss 100f
cw_in in vss 100f
cw_outp outp vss 150f
cw_outn outn vss 150f
cw_vcm vcm vss 200f
cw_vg vg vss 100f
cw_trim trim vss 50f
cw_cmc cmc vss 20f
cw_vbn vbn vss 100f
cw_vbnc vbnc vss 100f
cw_vbp_return vbp_return vss 100f
cw_vbpc_return vbpc_return vss 100f
cw_ibref ibref vss 50f
cw_ibcmp ibcmp vss 50f

.ends
