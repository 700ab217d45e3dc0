amroc start-up release: the mirror gate forced through the core's VG port, PD low
* First the closed-loop operating point (RLOOP joins OTA_OUT to VG, the force RF is open), then
* the loop cut (OTA_OUT left on 1 pF, open at DC) and VG forced to VDDA - VSG, VSG from 0 to 1.6 V.
* Device probes need the schematic's instance names: run with signoff sim --schematic.
VDD VDDA 0 {vdd}
VPD PD 0 0
XCORE VDDA 0 PD VREF RDY VTS OTA_OUT VG TRIM3 TRIM2 TRIM1 TRIM0 amroc_core
* trim code 1000 through 1 kohm
RT3 TRIM3 VDDA 1k
RT2 TRIM2 0 1k
RT1 TRIM1 0 1k
RT0 TRIM0 0 1k
RLOOP OTA_OUT VG 1m
VSG VDDA VGF 0
RF VGF VG 1e12
COUT OTA_OUT 0 1p

* load: 5 pF and the ADC buffer's 1 pF gate pair
CL VREF 0 5p
XLD1 0 VREF 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=18 l=10
XLD2 0 VREF 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=18 l=10
* RDY drives a level shifter's input
CRDY RDY 0 50f

.save v(RDY) v(VDDA) v(VG) v(VREF) v(XCORE.XSU_N2)
.save @m.xcore.xmir.xma.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xcore.xsu.xmn6.msky130_fd_pr__nfet_g5v0d10v5[id]
.save @q.xcore.xpnp.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic]
.save @q.xcore.xpnp.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ie]
.control
* the core current is leg A's, through XMA, which Q1's emitter shares with R1a
op
let vref_op = v(VREF)
let vg_op = v(VG)
let icore_op = @m.xcore.xmir.xma.msky130_fd_pr__pfet_g5v0d10v5[id]
let ie_q1_op = @q.xcore.xpnp.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ie]
let icore_op_ua = icore_op * 1e6
print vref_op vg_op icore_op_ua
set wr_singlescale
set wr_vecnames
wrdata op.dat vref_op vg_op icore_op ie_q1_op
* cut the loop and force VG
alter RLOOP = 1e12
alter RF = 1m
dc VSG 0 1.6 1m
let vg = v(VG)
let icore = @m.xcore.xmir.xma.msky130_fd_pr__pfet_g5v0d10v5[id]
let n2 = v(XCORE.XSU_N2)
let idis = @m.xcore.xsu.xmn6.msky130_fd_pr__nfet_g5v0d10v5[id]
let ic_q1 = -@q.xcore.xpnp.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic]
let ie_q1 = @q.xcore.xpnp.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ie]
wrdata release.dat vg icore n2 idis ic_q1 ie_q1
.endc
.end
