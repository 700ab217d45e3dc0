amroc VREF over temperature from a working operating point, PD low
.include header.spice
.include cells.spice

VDD VDDA 0 {vdd}
VPD PD 0 0
XDUT VDDA 0 PD VREF amroc
* load VREF as the benches do: 5 pF and the ADC buffer's gate pair
CL VREF 0 5p
XLD1 0 VREF 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=18 l=10
XLD2 0 VREF 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=18 l=10

.save v(VREF) @m.xdut.xcore.xmir.xma.msky130_fd_pr__pfet_g5v0d10v5[id]
.control
set num_threads=1
set numdgt=9
* solve the operating point at 27 C first: the sweep must start from the working state
op
let vref = v(VREF)
print vref
dc temp -40 105 1
let vref = v(VREF)
let icore = @m.xdut.xcore.xmir.xma.msky130_fd_pr__pfet_g5v0d10v5[id]
set wr_singlescale
set wr_vecnames
wrdata tempco.dat vref icore
.endc
.end
