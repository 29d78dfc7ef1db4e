Kelmag 512-clock conversion of one field
.param field=0 len512=1 test1=0 test2=0 tswitch=1 trst=0.5u tstart1=8u tstart2=1
.include channel.spice
vfield field_v 0 {field}
.tran 20n 78u

.control
set num_threads=1
save field_v vdd valid overrange code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10
run

* Read the code once valid rises
meas tran vfinal find v(vdd) at=7.9u
let vhalf = 0.5*vfinal
meas tran t_valid when v(valid)=$&vhalf rise=1 from=8u
let t_read = t_valid + 100n
let code_vec = (v(code0) gt vhalf) + 2*(v(code1) gt vhalf) + 4*(v(code2) gt vhalf) + 8*(v(code3) gt vhalf)
+ + 16*(v(code4) gt vhalf) + 32*(v(code5) gt vhalf) + 64*(v(code6) gt vhalf) + 128*(v(code7) gt vhalf)
+ + 256*(v(code8) gt vhalf) + 512*(v(code9) gt vhalf) - 1024*(v(code10) gt vhalf)
meas tran code find code_vec at=$&t_read
meas tran overrange_v find v(overrange) at=$&t_read
let overrange = overrange_v gt vhalf
meas tran field_t find v(field_v) at=1u
let field_mt = 1000*field_t
let conversion_us = (t_valid - 8u)*1e6
print field_mt code overrange conversion_us
.endc
.end
