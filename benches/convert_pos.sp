Kelmag conversion of +25 mT
.param field=0.025
.include convert.spice
.end
