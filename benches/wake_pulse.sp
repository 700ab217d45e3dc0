amroc wake after a short PD pulse on a running core
.include cells/amroc.spice
.param tpulse=1u
.param tfall=70u

* wake at 10 us, then PD high for tpulse, falling at tfall: VG is left partly parked
VDD VDDA 0 {vdd}
VPD PDSRC 0 pwl(0 {vdd} 10u {vdd} 10.01u 0 {tfall-tpulse-10n} 0 {tfall-tpulse} {vdd} {tfall-10n} {vdd} {tfall} 0)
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
tran 20n 132u 0 50n

set filetype=ascii
write wake_pulse.raw
.endc
.end
