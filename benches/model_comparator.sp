* Kelmag model: comparator offset, lag and delay

vsup vdd 0 dc {vdd} pwl(0 0 1u {vdd})
ibias ibias 0 dc 5u pwl(0 0 1u 5u)

* 16 MHz clock behind 1 kOhm, falling edges at 1.53125 us + k * 62.5 ns
vclk clkr 0 dc {vdd} pulse(0 {vdd} 1.5u 0.2n 0.2n 31.05n 62.5n)
rclk clkr clk 1k

* Differential input around 0.8 V, each side through 100 Ohm onto 24 pF
* A slow ramp up and down through zero gives the trip points, and steps of
* 1 mV either side give the decision delay.
vdiff vd 0 dc 0 ac 1 pwl(0 -0.5m 2u -0.5m 3u 0.5m 3.5u 0.5m 4.5u -0.5m 5u -1m 5.01u 1m 5.25u 1m 5.26u -1m 5.5u -1m)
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

* Read the preamplifier's lag with the latch in reset
op
ac dec 20 1e5 1e8
let pre = (v(xdut.pa_p) - v(xdut.pa_n)) / (v(outp) - v(outn))
let pre_ph = ph(pre)
meas ac pre_phase find pre_ph at=1e6
let cmp_lag_ns = -pre_phase / (2 * pi * 1e6) * 1e9
print cmp_lag_ns

* Find the trip points and the delay in one transient
* Tighten the tolerances, because the latch starts balanced and resolves
* tens of microvolts.
option method=gear reltol=1e-5 vntol=1e-8 abstol=1e-15
save v(vdd) v(clk) v(cmp) v(outp) v(outn)
tran 0.1n 5.5u 0 1n
let vdi = v(outp) - v(outn)
meas tran vdd_tran find v(vdd) at=1.5u
let half = vdd_tran / 2
meas tran t_up when v(cmp)=$&half rise=1 from=2u to=3.6u
meas tran edge_up when v(clk)=$&half fall=last from=2u to=$&t_up
meas tran trip_up find vdi at=$&edge_up
meas tran t_down when v(cmp)=$&half fall=1 from=3.6u to=4.9u
meas tran edge_down when v(clk)=$&half fall=last from=3.6u to=$&t_down
meas tran trip_down find vdi at=$&edge_down
let cmp_offset_mv = 1e3 * (trip_up + trip_down) / 2
let cmp_hysteresis_mv = 1e3 * (trip_up - trip_down)
print cmp_offset_mv cmp_hysteresis_mv
meas tran t_rise when v(cmp)=$&half rise=1 from=5u to=5.25u
meas tran edge_rise when v(clk)=$&half fall=last from=5u to=$&t_rise
meas tran t_fall when v(cmp)=$&half fall=1 from=5.25u to=5.5u
meas tran edge_fall when v(clk)=$&half fall=last from=5.25u to=$&t_fall
let cmp_delay_rise_ns = (t_rise - edge_rise) * 1e9
let cmp_delay_fall_ns = (t_fall - edge_fall) * 1e9
let cmp_delay_ns = max(cmp_delay_rise_ns, cmp_delay_fall_ns)
print cmp_delay_rise_ns cmp_delay_fall_ns cmp_delay_ns
.endc
.end
