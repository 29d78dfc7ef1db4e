* Kelmag core input-referred noise, integrate phase

vdd vdd 0 {vdd}
iref vdd iref 10u
vibref ibref 0 0.6
vibcmp ibcmp 0 0.6

* Sensor model: ammeter, Lorentz current driven by vfield in tesla, and the test current
vsense ms tail 0
vfield field 0 dc 0 ac 0
blorentz da db i=0.162*v(field)*i(vsense)/2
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
xdcm_amp vdd 0 da db da db vcm trim vbn vbp_return dcm_amp
xsteer vdd 0 da db ip in sel_int short_d steer

.control
set num_threads=1
op

* Integrate the input-referred current noise over a 512-clock conversion's band,
* keeping each device's share
noise v(outp,outn) iin dec 20 100 15.6k 1

* Keep the input-referred density for the datasheet
setplot noise1
wrdata noise_density.txt inoise_spectrum
setplot noise2
set filetype=ascii
write noise_totals.raw
let noise_na_rms = 1e9*inoise_total

* Refer to the field with the floating source's scale: a floating current X is a
* difference current of 2X, so 6.48/2 nA/mT
set na_per_mt = 3.24
let field_mt_rms = noise_na_rms/$na_per_mt
print noise_na_rms field_mt_rms

* Gain from the floating test current at 1 kHz
ac lin 1 1k 1k
let gain_iin = mag(v(outp,outn))
set gain_iin = "$&gain_iin"

* Known answer: 25 mT from the Lorentz source, referred back through the same arithmetic
alter @iin[acmag] = 0
alter @vfield[acmag] = 0.025
ac lin 1 1k 1k
let known_na = 1e9*mag(v(outp,outn))/$gain_iin
let known_answer_mt = known_na/$na_per_mt
print known_answer_mt
.endc

.end
