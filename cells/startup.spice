* amroc start-up: replica-held charger, discharge on a core-fed native diode
.subckt startup VDDA VSSA PD PDB VG VCAS NB S VREF LG N2

* flat replica current: (VGS(MN12) - VGS(MN14)) / R, about 0.2 uA at any VDDA
* MN11 follows B from VDDA, MN12 senses A and holds B, MN14 and MN15 mirror it into MP11
XMN11 DN11 B    A   VSSA sky130_fd_pr__nfet_05v0_nvt   w=4 l=4 ad=2.3 as=2.3 pd=9.2 ps=9.2
XMN12 B    A    C   VSSA sky130_fd_pr__nfet_g5v0d10v5  w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMN14 Y    Y    C   VSSA sky130_fd_pr__nfet_05v0_nvt   w=10 l=4 ad=5.8 as=5.8 pd=22 ps=22
XMN15 X    Y    C   VSSA sky130_fd_pr__nfet_05v0_nvt   w=10 l=4 ad=5.8 as=5.8 pd=22 ps=22
* R_rep 3.2 M: 16 narrow units of res_high_po
XRR01 A   r1  VSSA sky130_fd_pr__res_high_po w=0.35 l=200
XRR02 r1  r2  VSSA sky130_fd_pr__res_high_po w=0.35 l=200
XRR03 r2  r3  VSSA sky130_fd_pr__res_high_po w=0.35 l=200
XRR04 r3  r4  VSSA sky130_fd_pr__res_high_po w=0.35 l=200
XRR05 r4  r5  VSSA sky130_fd_pr__res_high_po w=0.35 l=200
XRR06 r5  r6  VSSA sky130_fd_pr__res_high_po w=0.35 l=200
XRR07 r6  r7  VSSA sky130_fd_pr__res_high_po w=0.35 l=200
XRR08 r7  r8  VSSA sky130_fd_pr__res_high_po w=0.35 l=200
XRR09 r8  r9  VSSA sky130_fd_pr__res_high_po w=0.35 l=200
XRR10 r9  r10 VSSA sky130_fd_pr__res_high_po w=0.35 l=200
XRR11 r10 r11 VSSA sky130_fd_pr__res_high_po w=0.35 l=200
XRR12 r11 r12 VSSA sky130_fd_pr__res_high_po w=0.35 l=200
XRR13 r12 r13 VSSA sky130_fd_pr__res_high_po w=0.35 l=200
XRR14 r13 r14 VSSA sky130_fd_pr__res_high_po w=0.35 l=200
XRR15 r14 r15 VSSA sky130_fd_pr__res_high_po w=0.35 l=200
XRR16 r15 Y   VSSA sky130_fd_pr__res_high_po w=0.35 l=200
* replica diode and its copies: X = VDDA - dV whatever VDDA is
XMP11 X    X    VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=4.6 as=4.6 pd=17 ps=17
XMP12 B    X    VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8 ad=1.2 as=1.2 pd=5.2 ps=5.2
* PD cuts the replica at its VSSA end; natives need an enhancement device in series
XMN16 C    PDB  VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2.3 as=2.3 pd=9.2 ps=9.2
* PD cuts MN11 at VDDA too, parks A at VSSA, and parks X (charger off) and B at VDDA,
* so on wake A rises only until MN12 takes B, and the replica settles in about a microsecond
XMP15 DN11 PD   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMN18 A    PD   VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.58 as=0.58 pd=3.16 ps=3.16
XMP13 X    PDB  VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMP14 B    PDB  VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1.16 as=1.16 pd=5.16 ps=5.16
* dominant pole of the replica loop at B, split between the rails: without it the charger
* current rings, and the half to VDDA lifts B with a supply ramp, since B has no pull-up until the
* replica conducts and the natives alone take tens of microseconds to start it
XCB  B     VSSA sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCK  VDDA  B    sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* A follows B at wake: MN11 lifts A fast, but only R_rep brings it down, so MN12 emptied B below its
* level before A could follow, and the replica stayed in its zero-current state (extracted layout,
* sf, -40 C, 3.6 V: A has about 40 fF of wiring besides MN12's gate, B its two MIMs). 0.2 pF from A
* to B keeps A one VGS below B
XCA  A     B    sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* keep-alive: half of MP11 into NB, so NB sits near its threshold before the core conducts
* and the release follows the core current without first charging NB from VSSA
XMP16 NB   X    VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=2.3 as=2.3 pd=9.2 ps=9.2
* charger: twice MP11, about 0.5 uA into N2 at tt, so N2 charges its discharge gates within a microsecond
XMPCHG N2  X    VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=9.3 as=9.3 pd=34 ps=34
* core-fed pull-down, 0.48 of the NB diode (5/2): with the keep-alive it overtakes the charger
* late enough that the OTA, whose load gate LG the discharge has taken down with VG, has
* little left to do; 4.4/2 released at 30 to 45% and left the OTA a 15 us crawl at tt
XMN5 N2    NB   VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2.4 l=2 ad=1.4 as=1.4 pd=6 ps=6
* hold: once VREF is up, N2 goes to VSSA, so the discharge pair does not leak into VG at 105 C,
* where the native diode leaves S near 0 V; with the core dead VREF is low and N2 is free again.
* 24/1 rather than 4/1: N2 settles at 4 to 17 mV at every corner but ss_cold (22 to 48 mV at 4/1),
* where MN5 alone held it against the charger with little to spare. At ss_cold VREF stays below
* MN19's threshold and N2 settles near 50 mV on MN5
XMN19 N2   VREF VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=24 l=1 ad=13.9 as=13.9 pd=49 ps=49
* PD parks N2 at VSSA
XMN8 N2    PD   VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.58 as=0.58 pd=3.16 ps=3.16

* N2 clamp: diode to S, so the discharge devices mirror the charger current and pull the same
* current at any VDDA; 1/2 rather than narrower, whose width effect moved the ratio 32 to 138
XMN17 N2   N2   S    VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.58 as=0.58 pd=3.2 ps=3.2
* discharge of VG, source on S: 32 times the clamp, 10 to 18 uA while the core is off. At 40 times,
* a 0.2 us PD pulse at ff, 105 C, 2.0 V took VG 40 mV past its level before the release and VREF
* peaked at 0.800 V (extracted); at 32 times it peaks at 0.747 V there
XMN6 VG    N2   S    VSSA sky130_fd_pr__nfet_g5v0d10v5 w=32 l=2 ad=9.3 as=9.3 pd=37 ps=37
* discharge of VCAS, 24 times the clamp (10 to 12 uA): VCAS comes down ahead of VG, so the
* cascodes pass the legs' current to VA, VB and NB while VG falls and the release sees the core
* current at once. At 8 times, a 0.2 us PD pulse left VCAS parked high and VG nearly at its level:
* the discharge took VG 0.2 V past it before the cascodes opened, and VREF peaked at 1.97 V.
* Below its level VCAS only narrows the mirror's VDS; the cascode-bias diode restores it
XMN7 VCAS  N2   S    VSSA sky130_fd_pr__nfet_g5v0d10v5 w=24 l=2 ad=7 as=7 pd=28 ps=28
* discharge of the OTA load gate LG, 8/2: LG parks at VDDA with no current in the pair, and a
* load left there after the release keeps the OTA's source side off, so the pair only sinks VG
* and the core current overshot to twice its final value (VREF 1.0 to 1.2 V). Taken down faster
* than VG, LG comes back by itself (M3 is its diode), so the OTA leaves the release balanced
XMN20 LG   N2   S    VSSA sky130_fd_pr__nfet_g5v0d10v5 w=8 l=2 ad=2.3 as=2.3 pd=9.2 ps=9.2
* native diode at S, fed by the mirror: S stays under 0.55 V with the discharge current in it
XMN10 S    S    S10  VSSA sky130_fd_pr__nfet_05v0_nvt   w=20 l=1 ad=11.6 as=11.6 pd=43 ps=43
XMN10S S10 PDB  VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=11.6 as=11.6 pd=43 ps=43
* PD parks S at VSSA
XMN9 S     PD   VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.58 as=0.58 pd=3.16 ps=3.16
.ends startup
