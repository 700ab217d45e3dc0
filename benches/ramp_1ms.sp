amroc start-up from a 1 ms VDDA ramp
.include cells/amroc.spice
.param tramp=1m

* VDDA from zero to its corner value in tramp; PD held low by a driver on the same supply
VDD VDDA 0 pwl(0 0 {tramp} {vdd})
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

* N2 and S are xcore.xsu.n2 and xcore.s in the schematic, xcore.xsu_n2 in amroc_core's extraction
* and xcore_xsu_n2, xcore_s in the top's: save every form, the names that exist are kept
.save v(RDY) v(VDDA) v(VREF) v(XDUT.XCORE.XSU.N2) v(XDUT.XCORE.XSU_N2) v(XDUT.XCORE_XSU_N2) v(XDUT.XCORE.S)
+ v(XDUT.XCORE_S)
.control
tran 100n 1.07m 0 1u

set filetype=ascii
write ramp_1ms.raw
.endc
.end
