amroc wake from PD over VDDA: N2, S, VREF and the core current, supply settled
* The core current is leg A's, through XMA: a device probe, so run with signoff sim --schematic.
.include cells/amroc.spice

* supply settled, PD falls at 10 us through 1 kohm with a 10 ns edge
VDD VDDA 0 {vdd}
VPD PDSRC 0 pwl(0 {vdd} 10u {vdd} 10.01u 0)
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

.save v(RDY) v(VDDA) v(VREF) v(XDUT.XCORE.XSU_N2) v(XDUT.XCORE.S) @m.xdut.xcore.xmir.xma.msky130_fd_pr__pfet_g5v0d10v5[id]
.control
tran 20n 70u
let vref = v(VREF)
let n2 = v(XDUT.XCORE.XSU_N2)
let s = v(XDUT.XCORE.S)
let icore = @m.xdut.xcore.xmir.xma.msky130_fd_pr__pfet_g5v0d10v5[id]
set wr_singlescale
set wr_vecnames
wrdata wake.dat vref n2 s icore
.endc
.end
