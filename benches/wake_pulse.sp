amroc wake after a short PD pulse on a running core
.include cells/amroc.spice
.param tpulse=1u
.param tfall=70u

* wake at 10 us, then PD high for tpulse, falling at tfall: VG is left partly parked
VDD VDDA 0 {vdd}
VPD PDSRC 0 pwl(0 {vdd} 10u {vdd} 10.01u 0 {tfall-tpulse-10n} 0 {tfall-tpulse} {vdd} {tfall-10n} {vdd} {tfall} 0)
RPD PDSRC PD 1k
XDUT VDDA 0 PD VREF amroc

* load: 5 pF and the ADC buffer's 1 pF gate pair
CL VREF 0 5p
XLD1 0 VREF 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=18 l=10
XLD2 0 VREF 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=18 l=10

.save v(VREF) v(XDUT.XCORE.XSU.N2) v(XDUT.XCORE.S)
.control
tran 20n 132u 0 1u

let vref = v(VREF)
let n2 = v(XDUT.XCORE.XSU.N2)
let s = v(XDUT.XCORE.S)
set wr_singlescale
set wr_vecnames
wrdata wake_pulse.dat vref n2 s
.endc
.end
