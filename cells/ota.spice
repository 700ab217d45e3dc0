* amroc five-transistor OTA, native input pair
.subckt ota VDDA VSSA PD INP INN OUT NB D1
* native pair 40/20 (800 um2; the kit has no valid model at l = 25): its gate sits 0.2 V or less
* above the tail node, which keeps the output-side drain saturated with VG only just above VA at
* 2.0 V, -40 C; half of the first 80/20, to halve the gate capacitance on VA and VB
XM1 D1  INP T VSSA sky130_fd_pr__nfet_05v0_nvt w=40 l=20 ad=11.6 as=11.6 pd=46 ps=46
XM2 OUT INN T VSSA sky130_fd_pr__nfet_05v0_nvt w=40 l=20 ad=11.6 as=11.6 pd=46 ps=46
* load at the mirror's current density (320/8 at 1 uA against 800/8 at 2.5 uA), so D1 sits at VG;
* D1 is a port so that the start-up can take it down with VG in a wake
XM3 D1  D1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=320 l=8 ad=93 as=104 pd=333 ps=354
XM4 OUT D1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=320 l=8 ad=93 as=104 pd=333 ps=354
* tail 1:1 from the NB diode, 1.6 uA at tt; 5/2 keeps NB light, so the start-up's
* pull-down (also on NB) follows the core current within a fraction of a microsecond
XM5 T   NB VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.5 as=1.5 pd=7 ps=7
XM6 NB  NB VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.5 as=1.5 pd=7 ps=7
* PD parks the tail gate at VSSA
XM7 NB  PD VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.58 as=0.58 pd=3.16 ps=3.16
.ends ota
