* Kelmag core input-referred noise, integrate phase

vdd vdd 0 {vdd}
iref vdd iref 10u
vibref ibref 0 0.6
vibcmp ibcmp 0 0.6

* Sensor model with no field, and the test current between the drains
vsense ms tail 0
iin da db dc 0 ac 1

* Integrate phase
vint_rst int_rst 0 0
vsel_int sel_int 0 {vdd}
vshort_d short_d 0 0

* Hold the integrator's difference for the operating point
rdc_p ip outn 10g
rdc_n in outp 10g

xbias vdd 0 iref tail vg vcm ibref ibcmp vbn vbnc vbp_return vbpc_return bias
xcore vdd 0 vg ms da db ip in ip in outp outn vcm int_rst trim cmc cmc vbp_return vbpc_return core
xdcm_amp vdd 0 da db vcm trim vbn vbp_return dcm_amp
xsteer vdd 0 da db ip in sel_int short_d steer

.control
set num_threads=1
op

* Integrate the input-referred current noise over a 512-clock conversion's band
noise v(outp,outn) iin dec 20 100 15.6k

* Keep the input-referred density for the datasheet
setplot noise1
wrdata noise_density.txt inoise_spectrum
setplot noise2
let noise_na_rms = 1e9*inoise_total
let field_mt_rms = noise_na_rms/6.48
print noise_na_rms field_mt_rms
.endc
.end
