Comparator trip points, delay and preamplifier
* supply and bias
vsup vdd 0 dc {vdd} pwl(0 0 1u {vdd})
ibias ibias 0 dc 5u pwl(0 0 1u 5u)

* 16 MHz clock behind 1 kohm, falling edges at 1.53125 us + k * 62.5 ns
vclk clkr 0 dc {vdd} pulse(0 {vdd} 1.5u 0.2n 0.2n 31.05n 62.5n)
rclk clkr clk 1k

* differential input around 0.8 V, each side through 100 ohm onto 24 pF
vdiff vd 0 dc 0 ac 1 pwl(0 -3m 2u -3m 8u 3m 9u 3m 15u -3m 16u -1m 16.01u 1m 17u 1m 17.01u -1m 18u -1m 18.01u 0.96 19u 0.96 19.01u -0.96 20u -0.96)
bsrcp srcp 0 v = 0.8 + v(vd) / 2
bsrcn srcn 0 v = 0.8 - v(vd) / 2
rsrcp srcp outp 100
rsrcn srcn outn 100
cintp outp 0 24p
cintn outn 0 24p

xdut vdd 0 ibias outp outn clk cmp comparator
ccmp cmp 0 5f

.control
set num_threads=1

* preamplifier gain and lag with the latch in reset
op
let idd_reset_ua = -i(vsup) * 1e6
ac dec 20 1e5 1e10
let pre = (v(xdut.pa_p) - v(xdut.pa_n)) / (v(outp) - v(outn))
let pre_mag = mag(pre)
let pre_ph = ph(pre)
meas ac pre_gain find pre_mag at=1e5
let pre_corner = pre_gain / sqrt(2)
meas ac pre_bw_hz when pre_mag=$&pre_corner fall=1
meas ac pre_phase find pre_ph at=1e6
let lag_ns = -pre_phase / (2 * pi * 1e6) * 1e9
print pre_gain lag_ns
set gain = "$&pre_gain"

* output noise of the preamplifier, referred to its input
noise v(xdut.pa_p, xdut.pa_n) vdiff dec 20 1e3 1e10
setplot noise2
let noise_uv = onoise_total / $gain * 1e6
print noise_uv

* ramps through zero, then steps of 1 mV overdrive
* Tighten the tolerances, because the latch starts from a balanced state and
* resolves a fraction of a millivolt.
option method=gear reltol=1e-5 vntol=1e-8 abstol=1e-15
save v(vdd) v(clk) v(cmp) v(outp) v(outn) vsup#branch
tran 0.1n 20u 0 1n
let vdi = v(outp) - v(outn)
let vcmi = (v(outp) + v(outn)) / 2
meas tran vdd_tran find v(vdd) at=1.5u
let half = vdd_tran / 2

* trip on the rising ramp
meas tran t_up when v(cmp)=$&half rise=1 from=2u to=9u
meas tran edge_up when v(clk)=$&half fall=last from=2u to=$&t_up
meas tran trip_up find vdi at=$&edge_up
let trip_up_mv = trip_up * 1e3

* trip on the falling ramp
meas tran t_down when v(cmp)=$&half fall=1 from=9u to=16u
meas tran edge_down when v(clk)=$&half fall=last from=9u to=$&t_down
meas tran trip_down find vdi at=$&edge_down
let trip_down_mv = trip_down * 1e3
let trip_mid_mv = (trip_up_mv + trip_down_mv) / 2
let trip_hyst_mv = trip_up_mv - trip_down_mv
print trip_up_mv trip_down_mv trip_mid_mv trip_hyst_mv

* delay at 1 mV overdrive
meas tran t_rise when v(cmp)=$&half rise=1 from=16u to=17u
meas tran edge_rise when v(clk)=$&half fall=last from=16u to=$&t_rise
meas tran t_fall when v(cmp)=$&half fall=1 from=17u to=18u
meas tran edge_fall when v(clk)=$&half fall=last from=17u to=$&t_fall
let delay_rise_ns = (t_rise - edge_rise) * 1e9
let delay_fall_ns = (t_fall - edge_fall) * 1e9
let delay_ns = max(delay_rise_ns, delay_fall_ns)
print delay_rise_ns delay_fall_ns delay_ns

* full-scale inputs, 0.32 V and 1.28 V
meas tran cmp_full_pos find v(cmp) at=18.9u
meas tran cmp_full_neg find v(cmp) at=19.9u
let full_scale_ok = (cmp_full_pos gt $&half) * (cmp_full_neg lt $&half)
print full_scale_ok

* kickback on the inputs while the input is held
meas tran kick_diff pp vdi from=8.5u to=8.5625u
meas tran kick_cm pp vcmi from=8.5u to=8.5625u
let kick_diff_uv = kick_diff * 1e6
let kick_cm_uv = kick_cm * 1e6
print kick_diff_uv kick_cm_uv

* mean supply current with the clock running
meas tran isup avg vsup#branch from=2u to=18u
let idd_ua = -isup * 1e6
print idd_ua
.endc
.end
