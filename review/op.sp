amroc closed-loop operating point, PD low
.include header.spice
.include cells.spice

VDD VDDA 0 {vdd}
VPD PD 0 0
XDUT VDDA 0 PD VREF amroc
* load VREF as the benches do: 5 pF and the ADC buffer's gate pair
CL VREF 0 5p
XLD1 0 VREF 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=18 l=10
XLD2 0 VREF 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=18 l=10

.control
set num_threads=1
set numdgt=9
op
* take the core current from leg A, which Q1's emitter shares with R1a
let vref = v(VREF)
let vg = v(XDUT.LOOP)
let icore = @m.xdut.xcore.xmir.xma.msky130_fd_pr__pfet_g5v0d10v5[id]
let ie_q1 = @q.xdut.xcore.xpnp.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ie]
print vref vg icore ie_q1
.endc
.end
