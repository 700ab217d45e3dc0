*ng_script
* VDS - VDSAT of the OTA devices and the mirror legs at the last point of the run
* the core must sit at xdut.xcore in every bench
let margin_ota_m1  = @m.xdut.xcore.xota.xm1.msky130_fd_pr__nfet_05v0_nvt[vds] - @m.xdut.xcore.xota.xm1.msky130_fd_pr__nfet_05v0_nvt[vdsat]
let margin_ota_m2  = @m.xdut.xcore.xota.xm2.msky130_fd_pr__nfet_05v0_nvt[vds] - @m.xdut.xcore.xota.xm2.msky130_fd_pr__nfet_05v0_nvt[vdsat]
let margin_ota_m3  = @m.xdut.xcore.xota.xm3.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xdut.xcore.xota.xm3.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
let margin_ota_m4  = @m.xdut.xcore.xota.xm4.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xdut.xcore.xota.xm4.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
let margin_ota_m5  = @m.xdut.xcore.xota.xm5.msky130_fd_pr__nfet_g5v0d10v5[vds] - @m.xdut.xcore.xota.xm5.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
let margin_mir_a   = @m.xdut.xcore.xmir.xma.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xdut.xcore.xmir.xma.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
let margin_mir_b   = @m.xdut.xcore.xmir.xmba.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xdut.xcore.xmir.xmba.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
let margin_mir_o1  = @m.xdut.xcore.xmir.xmo1.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xdut.xcore.xmir.xmo1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
let margin_mir_o2  = @m.xdut.xcore.xmir.xmo2.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xdut.xcore.xmir.xmo2.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
let margin_cas_a   = @m.xdut.xcore.xmir.xca.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xdut.xcore.xmir.xca.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
let margin_cas_b   = @m.xdut.xcore.xmir.xcb.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xdut.xcore.xmir.xcb.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
let margin_cas_o1  = @m.xdut.xcore.xmir.xco1.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xdut.xcore.xmir.xco1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
let margin_cas_o2  = @m.xdut.xcore.xmir.xco2.msky130_fd_pr__pfet_g5v0d10v5[vds] - @m.xdut.xcore.xmir.xco2.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
let vsg_mirror     = @m.xdut.xcore.xmir.xma.msky130_fd_pr__pfet_g5v0d10v5[vgs]
let last = length(margin_ota_m1) - 1
foreach name margin_ota_m1 margin_ota_m2 margin_ota_m3 margin_ota_m4 margin_ota_m5 margin_mir_a margin_mir_b margin_mir_o1 margin_mir_o2 margin_cas_a margin_cas_b margin_cas_o1 margin_cas_o2 vsg_mirror
  let value = $name[last]
  echo "$name = $&value"
end
