amroc capacitance on VG: AC admittance of VG with the loop opened at AC by a large inductor
* amroc_core as signoff gives it (the extraction once drawn); PD low, VREF loaded as in the benches
VDD VDDA 0 {vdd}
VPD PDSRC 0 0
RPD PDSRC PD 1k
XCORE VDDA 0 PD VREF RDY VTS OUT VG TRIM3 TRIM2 TRIM1 TRIM0 amroc_core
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
* DC: OTA_OUT drives VG through 1 MH; AC: VG is driven through 1 F, the OTA sees none of it
LB OUT VG 1e6
VAC VX 0 dc 0 ac 1
CB VX VG 1

.control
op
let vref = v(VREF)
echo "vref = $&vref"
ac lin 10 100k 1meg
let cvg_pf = imag(-vac#branch) / (2 * pi * real(frequency)) * 1e12
meas ac c_vg_100k_pf find cvg_pf at=100k
meas ac c_vg_1meg_pf find cvg_pf at=1meg
.endc
.end
