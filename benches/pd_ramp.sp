amroc power-up with PD held high, then PD falls
.include cells/amroc.spice
.param tramp=1u
.param tpd=3.1m

* VDDA from zero in tramp; PD's driver follows VDDA through 1 kohm until tpd, then falls in 10 ns
VDD VDDA 0 pwl(0 0 {tramp} {vdd})
VPD PDSRC 0 pwl(0 0 {tramp} {vdd} {tpd} {vdd} {tpd+10n} 0)
RPD PDSRC PD 1k
XDUT VDDA 0 PD VREF RDY VTS TRIM3 TRIM2 TRIM1 TRIM0 amroc
* trim code 1000 through 1 kohm
RT3 TRIM3 VDDA 1k
RT2 TRIM2 0 1k
RT1 TRIM1 0 1k
RT0 TRIM0 0 1k

* load: 5 pF and the ADC buffer's 1 pF gate pair
CL VREF 0 5p
XLD1 0 VREF 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=18 l=10
XLD2 0 VREF 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=18 l=10
* RDY drives a level shifter's input
CRDY RDY 0 50f
* tramp as a node, for the windows in .control
VTR TRAMP 0 {tramp}

* N2 and S under their schematic and extracted names, as in the wake benches
.save v(RDY) v(VDDA) v(VREF) i(VDD) v(XDUT.XCORE.XSU.N2) v(XDUT.XCORE.XSU_N2)
+ v(XDUT.XCORE_XSU_N2) v(XDUT.XCORE.S) v(XDUT.XCORE_S) v(TRAMP)
.control
tran 100n 3.19m 0 1u
set filetype=ascii
write pd_ramp.raw

* supply current 100 us and 2 ms after the ramp's end, PD high
let tramp_s = v(TRAMP)[0]
let t1 = tramp_s + 90u
let t2 = tramp_s + 100u
let t3 = tramp_s + 1.99m
let t4 = tramp_s + 2m
meas tran ipd_100us avg i(VDD) from=$&t1 to=$&t2
meas tran ipd_2ms avg i(VDD) from=$&t3 to=$&t4
let ipd_100us_ua = -ipd_100us*1e6
let ipd_2ms_ua = -ipd_2ms*1e6
print ipd_100us_ua ipd_2ms_ua

* RDY while PD is high, once VDDA is past 1.0 V, and VREF from 100 us on
meas tran t_on when v(VDDA)=1.0 rise=1
meas tran rdy_pd_v max v(RDY) from=$&t_on to=3.09m
meas tran vref_pd_v max v(VREF) from=$&t2 to=3.09m

.endc
.end
