amroc start-up through a supply that stalls below its range
.include cells/amroc.spice
.param vstall=1.3
.param tramp=10u
.param thold=100u
.param tedge=1u

* VDDA up to vstall in tramp, held there thold, then to the corner's supply in tedge; PD held low
VDD VDDA 0 pwl(0 0 {tramp} {vstall} {tramp+thold} {vstall} {tramp+thold+tedge} {vdd})
VPD PDSRC 0 0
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

* N2 under its schematic and extracted names, as in the wake benches
.save v(RDY) v(VDDA) v(VREF) v(XDUT.XCORE.XSU.N2) v(XDUT.XCORE.XSU_N2) v(XDUT.XCORE_XSU_N2)
.control
tran 20n 180u 0 50n

set filetype=ascii
write stall.raw
.endc
.end
