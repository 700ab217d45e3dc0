amroc headroom: VDS - VDSAT of the OTA devices and the mirror, settled after a wake from PD
* Device probes need the schematic's instance names: run with signoff sim --schematic (make margins)
.include cells/amroc.spice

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

.save v(RDY) v(VDDA) v(VREF)
.control
source $ROOT/benches/margins_save.ctl
tran 20n 70u
source $ROOT/benches/margins.ctl
meas tran vref avg v(VREF) from=68u to=70u
.endc
.end
