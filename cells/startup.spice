* amroc start-up: replica-held charger, discharge on a core-fed native diode
.subckt startup VDDA VSSA PD PDB VG VCAS NB S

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

* charger: 1:1 copy of MP11, about 0.2 uA into N2
XMPCHG N2  X    VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=4.6 as=4.6 pd=17 ps=17
* core-fed pull-down: NB diode 10/4 at 2 uA, so 4/4 sinks 0.8 uA, twice the charger at ff_hot
XMN5 N2    NB   VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=2.3 as=2.3 pd=9.2 ps=9.2
* PD parks N2 at VSSA
XMN8 N2    PD   VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.58 as=0.58 pd=3.16 ps=3.16
* estimated wire load on N2
CWN2 N2 VSSA 0.02p

* N2 clamp: diode to S, so the discharge pair mirrors the charger current (50:1)
* and pulls the same current at any VDDA
XMN17 N2   N2   S    VSSA sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.29 as=0.29 pd=2.16 ps=2.16
* discharge of VG and VCAS, sources on S: about 20 uA each while the core is off;
* short, so N2 carries little gate and falls fast at release
XMN6 VG    N2   S    VSSA sky130_fd_pr__nfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=56 ps=56
XMN7 VCAS  N2   S    VSSA sky130_fd_pr__nfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=56 ps=56
* native diode at S, fed by the mirror: S stays under 0.55 V with the discharge current in it
XMN10 S    S    S10  VSSA sky130_fd_pr__nfet_05v0_nvt   w=20 l=1 ad=11.6 as=11.6 pd=43 ps=43
XMN10S S10 PDB  VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=11.6 as=11.6 pd=43 ps=43
* PD parks S at VSSA
XMN9 S     PD   VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.58 as=0.58 pd=3.16 ps=3.16
.ends startup
