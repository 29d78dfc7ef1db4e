Kelmag zero-field conversion for the offset spread
.param field=0 len512=0 test1=0 test2=0 tswitch=1 trst=0.5u tstart1=6.25u tstart2=1
* Start four clocks after the clock does (6.03 us), not at 8 us as the other channel benches do:
* the clock edges cost most of the run, and the 30 codes at slow_cold were the same with either start.
.include channel.spice
.tran 20n 23u

.control
set num_threads=1
save vdd da db outp outn valid code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10

* End the run once valid rises, because nothing after the code bears on the offset.
* The code bits switch on the same clock edge as valid.
stop when v(valid) > 1.4
run

* Read the common modes in reset, before the integration
meas tran vfinal find v(vdd) at=6.15u
let dcm = (v(da)+v(db))/2
let ocm = (v(outp)+v(outn))/2
meas tran drain_cm_v find dcm at=7.15u
meas tran output_cm_v find ocm at=7.15u

* Read the code at the last point
let vhalf = 0.5*vfinal
let last = length(time) - 1
let code_vec = (v(code0) gt vhalf) + 2*(v(code1) gt vhalf) + 4*(v(code2) gt vhalf) + 8*(v(code3) gt vhalf)
+ + 16*(v(code4) gt vhalf) + 32*(v(code5) gt vhalf) + 64*(v(code6) gt vhalf) + 128*(v(code7) gt vhalf)
+ + 256*(v(code8) gt vhalf) + 512*(v(code9) gt vhalf) - 1024*(v(code10) gt vhalf)
if v(valid)[last] > 1.4
  let code = code_vec[last]
  let field_mt = code/2.56
  print code field_mt
else
  echo "the conversion did not end before the run did"
end
.endc
.end
