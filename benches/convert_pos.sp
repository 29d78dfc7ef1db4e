Kelmag conversion of +25 mT
.param field=0.025
.include convert.spice

* Keep the integrator outputs for the datasheet
.control
wrdata integrator.txt v(outp) v(outn)
.endc
.end
