amroc start-up release: the mirror gate forced through the core's VG port, PD low
.include header.spice
.include cells.spice

VDD VDDA 0 {vdd}
VPD PD 0 0
* force VG = VDDA - VSG, with VSG swept from 0 to 1.6 V
VSG VDDA VG 0
XCORE VDDA 0 PD VREF OTA_OUT VG amroc_core
* leave the OTA output on 1 pF, open at DC: the loop is cut
COUT OTA_OUT 0 1p
CL VREF 0 5p

.save v(VG) v(XCORE.XSU.N2) v(XCORE.S) v(VREF)
.save @m.xcore.xmir.xma.msky130_fd_pr__pfet_g5v0d10v5[id]
.save @m.xcore.xsu.xmn6.msky130_fd_pr__nfet_g5v0d10v5[id]
.save @q.xcore.xpnp.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic]
.save @q.xcore.xpnp.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ie]
.control
set num_threads=1
dc VSG 0 1.6 1m
* take the core current from leg A and the discharge from XMN6 on VG
let vg = v(VG)
let icore = @m.xcore.xmir.xma.msky130_fd_pr__pfet_g5v0d10v5[id]
let n2 = v(XCORE.XSU.N2)
let s = v(XCORE.S)
let idis = @m.xcore.xsu.xmn6.msky130_fd_pr__nfet_g5v0d10v5[id]
let ic_q1 = -@q.xcore.xpnp.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic]
let ie_q1 = @q.xcore.xpnp.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ie]
set wr_singlescale
set wr_vecnames
wrdata release.dat vg icore n2 s idis ic_q1 ie_q1
.endc
.end
