amroc box-method tempco, -40 to 105 C
.include cells/amroc.spice

VDD VDDA 0 {vdd}
VPD PD 0 0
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
* operating point at the corner's temperature first: a zero-current solution shows here
op
let vref = v(VREF)
echo "vref = $&vref"
* 5 C steps: against 1 C steps the box figure differs by at most 0.012 ppm/C (the bow is smooth)
dc temp -40 105 5
let vref = v(VREF)
set wr_singlescale
set wr_vecnames
wrdata tempco.dat vref
.endc
.end
