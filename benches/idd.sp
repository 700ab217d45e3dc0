amroc supply current at 3.6 V and 2.0 V
.include cells/amroc.spice

* wake at 3.6 V, then VDDA steps down to 2.0 V; averages over settled windows
VDD VDDA 0 pwl(0 3.6 70u 3.6 80u 2.0)
VPD PDSRC 0 pwl(0 3.6 5u 3.6 5.01u 0)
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

.save v(RDY) v(VDDA) v(VREF) i(VDD)
.control
tran 20n 150u 0 1u
meas tran i3v6 avg i(VDD) from=60u to=70u
meas tran i2v0 avg i(VDD) from=140u to=150u
meas tran vref_3v6 avg v(VREF) from=60u to=70u
meas tran vref_2v0 avg v(VREF) from=140u to=150u
let idd_3v6_ua = -i3v6*1e6
let idd_2v0_ua = -i2v0*1e6
let idd_ratio = i3v6/i2v0
print idd_3v6_ua idd_2v0_ua idd_ratio
.endc
.end
