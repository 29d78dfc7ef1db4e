* One 128-clock conversion from power-up

.param len512=0 test1=0 test2=0 tswitch=1 trst=0.5u tstart1=8u tstart2=1
.include channel.spice
.tran 20n 23u

.control
set num_threads=1
save vdd da db outp outn valid code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 vsup#branch
run

* Find when the supply reached 90%
meas tran vfinal find v(vdd) at=7.9u
let v90 = 0.9*vfinal
let vhalf = 0.5*vfinal
meas tran t90 when v(vdd)=$&v90 rise=1

* Take the final common modes in the idle phase at the end of the run
let dcm = (v(da)+v(db))/2
let ocm = (v(outp)+v(outn))/2
let tend = time[length(time)-1] - 1n
meas tran dcm_final find dcm at=$&tend
meas tran ocm_final find ocm at=$&tend
let dcm_err = abs(dcm - dcm_final)
let ocm_err = abs(ocm - ocm_final)
let cm_err = (dcm_err + ocm_err + abs(dcm_err - ocm_err))/2

* Find when the larger error last left the 10 mV band before the start
meas tran err_start find cm_err at=7.9u
if err_start < 0.01
  meas tran t_settle when cm_err=0.01 cross=last to=7.9u
  let settle_us = (t_settle - t90)*1e6
  print settle_us
else
  echo "start-up still outside 10 mV at the start of the conversion"
end

* Read the code once valid rises
meas tran t_valid when v(valid)=$&vhalf rise=1 from=8u
let t_read = t_valid + 100n
let code_vec = (v(code0) gt vhalf) + 2*(v(code1) gt vhalf) + 4*(v(code2) gt vhalf) + 8*(v(code3) gt vhalf)
+ + 16*(v(code4) gt vhalf) + 32*(v(code5) gt vhalf) + 64*(v(code6) gt vhalf) + 128*(v(code7) gt vhalf)
+ + 256*(v(code8) gt vhalf) + 512*(v(code9) gt vhalf) - 1024*(v(code10) gt vhalf)
meas tran code find code_vec at=$&t_read

* Average the supply current over the conversion
meas tran idd_avg avg vsup#branch from=8u to=$&t_valid
let idd_ua = -idd_avg*1e6
print idd_ua
.endc

* Express the code as field at 2.56 counts/mT
.control
let field_mt = code/2.56
print field_mt
.endc
