* Known loop for the loop benches' arithmetic

* Poles at 1 kHz and 1 MHz and unity gain at 1 MHz, so 45.06 degrees. Its driver
* has 17 times the load's impedance at the crossing, where a voltage probe alone
* would find no crossing at all.
gknown_1 known_a 0 known_y 0 1m
rknown_1 known_a 0 10k
cknown_1 known_a 0 15.9155p
gknown_2 0 known_x known_a 0 141.4214u
rknown_2 known_x 0 1meg
cknown_2 known_x 0 9.1549p
cknown_3 known_y 0 150p
vprobe_known known_y known_x dc 0 ac 0
iprobe_known 0 known_x dc 0 ac 0
