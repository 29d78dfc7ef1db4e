* Kelmag bias buffer loops

vdd vdd 0 {vdd}

* Take the levels and the tail current from a bias cell
iref vdd iref 10u
xbias vdd 0 iref tail vg_ref vcm_ref ibref ibcmp vbn vbnc vbp_return vbpc_return bias
vibref ibref 0 0.6
vibcmp ibcmp 0 0.6
edrain drain 0 vcm_ref 0 1

* Break the vg buffer's loop at its feedback gate, loaded by the halves
xvg vdd 0 vg_ref vbn vg vg_fb vg_buffer
vprobe_vg vg_fb vg dc 0 ac 0
xhalves drain drain vg ms 0 magfet
vsense ms tail 0
* Estimate: about 200 um of metal 2 from bias to the halves, 20 fF
cwire_vg vg 0 20f

* Break the vcm buffer's loop at its feedback gate
xvcm vdd 0 vcm_ref vbn vcm vcm_fb vcm_buffer
vprobe_vcm vcm_fb vcm dc 0 ac 0

* Load vcm with the drain CM amplifier's two W 4 gates and a W 20 CMFB gate.
* Their sources are held still, so none of the gate capacitance is bootstrapped.
vload_s load_s 0 0.35
xdcm_a vdd vcm load_s 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
xdcm_b vdd vcm load_s 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
xcmfb vdd vcm load_s 0 sky130_fd_pr__nfet_01v8_lvt L=1 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0 nrs=0 sa=0 sb=0 sd=0
* Estimate: about 400 um of metal 2 from bias to the core, dcm_amp and refgen, 40 fF
cwire_vcm vcm 0 40f

.control
set num_threads=1

* Check the levels
op
let vg_v = v(vg)
let vcm_v = v(vcm)
let tail_ua = 1e6*i(vsense)
print vg_v vcm_v tail_ua

* Break the vg loop
alter vprobe_vg acmag = 1
ac dec 20 1 1g
let t = -v(vg)/v(vg_fb)
let tdb = db(t)
let tph = 180/pi*cph(t)
let dc_gain_vg_db = tdb[0]
meas ac fu_vg when tdb=0 fall=last
meas ac phase_vg find tph at=fu_vg
let pm_vg_deg = 180 + phase_vg
let fu_vg_mhz = fu_vg/1e6
print dc_gain_vg_db fu_vg_mhz
set pm_vg = "$&pm_vg_deg"
alter vprobe_vg acmag = 0

* Break the vcm loop
alter vprobe_vcm acmag = 1
ac dec 20 1 1g
let t = -v(vcm)/v(vcm_fb)
let tdb = db(t)
let tph = 180/pi*cph(t)
let dc_gain_vcm_db = tdb[0]
meas ac fu_vcm when tdb=0 fall=last
meas ac phase_vcm find tph at=fu_vcm
let pm_vcm_deg = 180 + phase_vcm
let fu_vcm_mhz = fu_vcm/1e6
print dc_gain_vcm_db fu_vcm_mhz
alter vprobe_vcm acmag = 0

* Print both margins from the last plot
let pm_vg_deg = $pm_vg
print pm_vg_deg pm_vcm_deg
.endc
.end
