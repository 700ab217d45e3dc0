amroc supply current in power-down
.include cells/amroc.spice

* wake, let the core settle, then assert PD and average once the nodes have parked
VDD VDDA 0 {vdd}
VPD PDSRC 0 pwl(0 {vdd} 5u {vdd} 5.01u 0 45u 0 45.01u {vdd})
RPD PDSRC PD 1k
XDUT VDDA 0 PD VREF RDY VTS TRIM3 TRIM2 TRIM1 TRIM0 amroc
* trim code 1000 through 1 kohm
RT3 TRIM3 VDDA 1k
RT2 TRIM2 0 1k
RT1 TRIM1 0 1k
RT0 TRIM0 0 1k
CL VREF 0 5p
XLD1 0 VREF 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=18 l=10
XLD2 0 VREF 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=18 l=10
* RDY drives a level shifter's input
CRDY RDY 0 50f

.save v(PD) v(RDY) v(VREF) v(VDDA) i(VDD) v(XDUT.LOOP)
.control
tran 20n 100u 0 1u
meas tran vref_awake avg v(VREF) from=40u to=45u
meas tran ipd avg i(VDD) from=90u to=100u
meas tran vg avg v(XDUT.LOOP) from=90u to=100u
meas tran vref_pd avg v(VREF) from=90u to=100u
let ipd_ua = -ipd*1e6
* RDY falls with PD and stays low
meas tran vdda_on avg v(VDDA) from=1u to=4u
let half = vdda_on/2
meas tran rdy_off trig v(PD) val=$&half rise=1 targ v(RDY) val=$&half fall=1
let rdy_off_us = rdy_off*1e6
meas tran rdy_pd_v max v(RDY) from=46u to=100u
print rdy_off_us
meas tran vdda avg v(VDDA) from=90u to=100u
print ipd_ua
.endc
.end
