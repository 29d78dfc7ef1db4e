Kelmag test mode, injector on then off
.param field=0 len512=0 test1=1 test2=0 tswitch=21.5u trst=0.5u tstart1=8u tstart2=22u
.include channel.spice
.tran 20n 34u

.control
set num_threads=1
save vdd valid code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10
run

* Read both codes once valid rises
meas tran vfinal find v(vdd) at=7.9u
let vhalf = 0.5*vfinal
let code_vec = (v(code0) gt vhalf) + 2*(v(code1) gt vhalf) + 4*(v(code2) gt vhalf) + 8*(v(code3) gt vhalf)
+ + 16*(v(code4) gt vhalf) + 32*(v(code5) gt vhalf) + 64*(v(code6) gt vhalf) + 128*(v(code7) gt vhalf)
+ + 256*(v(code8) gt vhalf) + 512*(v(code9) gt vhalf) - 1024*(v(code10) gt vhalf)
meas tran t_on when v(valid)=$&vhalf rise=1 from=8u
meas tran t_off when v(valid)=$&vhalf rise=1 from=22.1u
let t_on_read = t_on + 100n
let t_off_read = t_off + 100n
meas tran code_on find code_vec at=$&t_on_read
meas tran code_off find code_vec at=$&t_off_read
let difference = code_on - code_off
print difference
.endc
.end
