amroc line sensitivity, VDDA 2.0 to 3.6 V
.include cells/amroc.spice

VDD VDDA 0 {vdd}
VPD PDSRC 0 0
RPD PDSRC PD 1k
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
* operating point at the corner's supply first: a zero-current solution shows here
op
let vref = v(VREF)
echo "vref = $&vref"

* sweep down from the top, where the start-up has the most headroom; 50 mV steps, against 20 mV
* the figure moved by at most 0.2% (schematic, five corners)
dc VDD 3.6 2.0 -0.05
let vref = v(VREF)
set wr_singlescale
set wr_vecnames
wrdata line.dat vref
.endc
.end
