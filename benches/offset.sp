Kelmag zero-field conversion for the offset spread
.param field=0
.include convert.spice
.end
