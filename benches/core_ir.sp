* Kelmag drawn core, drain imbalance from lane drops

* Bias, steering and drain CM amplifier as the bench's own schematic fixtures
.include ../build/fixtures/bias.spice
.include ../build/fixtures/steer.spice
.include ../build/fixtures/dcm_amp.spice

vdd vdd 0 {vdd}

* Bias from the 10 uA bench reference
iref vdd iref 10u
xbias vdd 0 iref tail vg vcm ibref ibcmp vbn vbnc vbpr vbpcr bias
vibref ibref 0 0.6
vibcmp ibcmp 0 0.6
vsense ms tail 0

* Integrate phase
vint_rst int_rst 0 0
vsel_int sel_int 0 {vdd}
vshort_d short_d 0 0

* Hold both integrator inputs at the drain CM target and read what each drain delivers
xcore vdd 0 vg ms da db ip in ip in outp outn vcm int_rst trim cmc cmc vbpr vbpcr core
xdcm_amp vdd 0 da db da db vcm trim vbn vbpr dcm_amp
xsteer vdd 0 da db ip in sel_int short_d steer
eip ip 0 vcm 0 1
ein in 0 vcm 0 1

.control
set num_threads=1
op

* Difference of the currents that the two drains deliver, as field
let drain_imbalance_na = 1e9*(i(eip) - i(ein))
let imbalance_mt = drain_imbalance_na/3.24
print drain_imbalance_na imbalance_mt

* Check the referral on a known current: 81 nA is 25 mT
let known_na = 81
let known_mt = known_na/3.24
print known_mt

* Keep every node voltage for the lane drops
print all > ir_nodes.txt
.endc
.end
