amroc VREF through supply steps on a running core
.include cells/amroc.spice
.param trise=40u
.param tfall=80u
.param tedge=1u

* wake at 2.0 V, then VDDA 2.0 -> 3.6 V in tedge at trise and back in tedge at tfall
VDD VDDA 0 pwl(0 2.0 {trise} 2.0 {trise+tedge} 3.6 {tfall} 3.6 {tfall+tedge} 2.0)
VPD PDSRC 0 pwl(0 2.0 5u 2.0 5.01u 0)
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

* N2 is xcore.xsu.n2 in the schematic, xcore.xsu_n2 in amroc_core's extraction and xcore_xsu_n2
* in the top's: save every form, the names that exist are kept
.save v(RDY) v(VDDA) v(VREF) v(XDUT.XCORE.XSU.N2) v(XDUT.XCORE.XSU_N2) v(XDUT.XCORE_XSU_N2)
.control
tran 20n 141u 0 50n

set filetype=ascii
write supply_step.raw
.endc
.end
