amroc start-up from a 1 us VDDA ramp
.include cells/amroc.spice
.param tramp=1u

* VDDA from zero to its corner value in tramp; PD held low by a driver on the same supply
VDD VDDA 0 pwl(0 0 {tramp} {vdd})
VPD PDSRC 0 0
RPD PDSRC PD 1k
XDUT VDDA 0 PD VREF amroc

* load: 5 pF and the ADC buffer's 1 pF gate pair
CL VREF 0 5p
XLD1 0 VREF 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=18 l=10
XLD2 0 VREF 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=18 l=10

.save v(VREF) v(XDUT.XCORE.XSU.N2) v(XDUT.XCORE.S)
.control
tran 20n 71u 0 1u

let vref = v(VREF)
let n2 = v(XDUT.XCORE.XSU.N2)
let s = v(XDUT.XCORE.S)
set wr_singlescale
set wr_vecnames
wrdata ramp_1us.dat vref n2 s
.endc
.end
