amroc discharge leakage against N2: the start-up's three discharge NMOS alone
* Sizes as in cells/startup.spice. Sources on S, drains held at the highest VDDA, which bounds
* the drain-induced lowering that VG, VCAS and LG see below it.
* S is set at 10 mV, the lowest it settles at 105 C (11 mV at ff_hot, 28 mV at fs_hot, extracted):
* the native diode leaves it far below its 60 mV at tt, and the leak follows N2 - S.
.param vs=0.01
.param vdrain=3.6

VS S 0 {vs}
VN2 N2 0 0
VDG DG 0 {vdrain}
VDC DC 0 {vdrain}
VDL DL 0 {vdrain}
XMN6 DG N2 S 0 sky130_fd_pr__nfet_g5v0d10v5 w=32 l=2 ad=9.3 as=9.3 pd=37 ps=37
XMN7 DC N2 S 0 sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=7 as=7 pd=28 ps=28
XMN20 DL N2 S 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.3 as=2.3 pd=9.2 ps=9.2

.control
dc VN2 0 0.6 2m
* drain currents out of the three drain sources, nA
let leak_na = -(i(VDG) + i(VDC) + i(VDL)) * 1e9
let leak_vg_na = -i(VDG) * 1e9
meas dc n2_at_1na_v when leak_na=1
meas dc n2_vg_at_1na_v when leak_vg_na=1
* leakage at the settled-N2 row's bound, 50 mV
meas dc leak_at_bound_na find leak_na at=0.05
meas dc leak_n2_100m_na find leak_na at=0.1
meas dc leak_n2_150m_na find leak_na at=0.15
meas dc leak_n2_200m_na find leak_na at=0.2
.endc
.end
