amroc leg B's mirror device 1% wider: VREF and core current at the closed-loop operating point, PD low
* Leg B (XMBa and XMBb, 600/12 each in cells/mirror.spice) is made 1% wider in place by their
* multipliers, m = 1.01: altering w works too, but under the kit's .option scale=1u ngspice re-bins the new width unscaled and
* prints an error. m scales the junctions with the channel, which moves no DC figure here.
* The probes need the schematic's instance names: run with signoff sim --schematic.
.include cells/amroc.spice

VDD VDDA 0 {vdd}
VPD PD 0 0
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

.control
* the core current is leg A's, through XMA
op
let vref_original_v = v(VREF)
let vg_original_v = v(XDUT.LOOP)
let icore_original_ua = @m.xdut.xcore.xmir.xma.msky130_fd_pr__pfet_g5v0d10v5[id] * 1e6
let m_original = @m.xdut.xcore.xmir.xmba.msky130_fd_pr__pfet_g5v0d10v5[m]
alter @m.xdut.xcore.xmir.xmba.msky130_fd_pr__pfet_g5v0d10v5[m] = 1.01
alter @m.xdut.xcore.xmir.xmbb.msky130_fd_pr__pfet_g5v0d10v5[m] = 1.01
op
let vref_xmb_wide_v = v(VREF)
let vg_xmb_wide_v = v(XDUT.LOOP)
let icore_xmb_wide_ua = @m.xdut.xcore.xmir.xma.msky130_fd_pr__pfet_g5v0d10v5[id] * 1e6
let m_xmb_wide = @m.xdut.xcore.xmir.xmbb.msky130_fd_pr__pfet_g5v0d10v5[m]
let vref_shift_mv = (vref_xmb_wide_v - op1.vref_original_v) * 1e3
let icore_shift_pct = (icore_xmb_wide_ua / op1.icore_original_ua - 1) * 100
print op1.vref_original_v op1.vg_original_v op1.icore_original_ua op1.m_original
print vref_xmb_wide_v vg_xmb_wide_v icore_xmb_wide_ua m_xmb_wide
print vref_shift_mv icore_shift_pct
.endc
.end
