amroc PSRR, VDDA to VREF
* PD low; VREF load: 5 pF and a 1 pF gate pair
VDD VDDA 0 {vdd} ac 1
VPD PDSRC 0 0
RPD PDSRC PD 1k
.include cells/amroc.spice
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

.control
save v(VREF) v(VDDA)
op
* a zero-current solution shows here
let vref = v(VREF)
echo "vref = $&vref"

ac dec 40 1 100meg
* rejection in dB, positive when VREF moves less than VDDA
let psrr_db = -db(v(VREF)/v(VDDA))
set wr_singlescale
set wr_vecnames
wrdata psrr.dat psrr_db
meas ac psrr_10k_db find psrr_db at=10k
.endc
.end
