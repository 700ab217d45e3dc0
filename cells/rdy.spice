* amroc ready flag
.subckt rdy VDDA VSSA PD PDB VG VCAS NB N2 VREF VA RDY

* timer charge, 1/200 of a leg off VG with a VCAS cascode (the start-up feed's form), so the delay
* scales with the core current as the wake does
XMC  DC   VG   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=16 ad=4.64 as=4.64 pd=17.16 ps=17.16
XCC  CT   VCAS DC   VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4.64 as=4.64 pd=17.16 ps=17.16
* timing capacitor: the one value that sets the delay after the start-up's release, 7.4 us at tt
* on the extraction (10.9 us at fs, 105 C, 5.2 us at sf, -40 C); the delay changes by about 0.6
* times any change of its area. 13.5 um, not 15: leg B's larger gate on VG delays the release, and
* RDY came 19.75 us after a 1 us ramp at ss_cold (row 20 us). layout/rdy.py reads w and l from this line
XCT  CT   VSSA sky130_fd_pr__cap_mim_m3_1 w=13.5 l=13.5
* clamp: CT stops one VGS up, so the charge leg stays saturated and does not pull on VG when done
XDC  CT   CT   VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.16 as=1.16 pd=5.16 ps=5.16
* reset while the discharge runs, in PD, and while the core lacks headroom (SHORT): after a dip
* that left the core running, the loop's recovery takes the whole delay again
XRN  CT   N2   VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.2 as=1.2 pd=5.2 ps=5.2
XRP  CT   PD   VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.16 as=1.16 pd=5.16 ps=5.16
XRS  CT   SHORT VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=1.16 as=1.16 pd=5.16 ps=5.16
* and while VDDA rises fast: VG lags a rising VDDA, the charge copy then carries some twenty
* times its current, and the comparator's gates couple the edge onto CT. XCD's current into the
* diode XND is C dV/dt, about 0.26 uA at 2 V/us; XRD, 32 times XND's W/L, sinks 32 times that.
* With a reset of a quarter of this strength, the 1 us return from a dip to 1.2 V left 0.12 V on
* CT, past the threshold, and RDY rose with VREF 2% low (schematic, ff_hot). With XCD at 5 x 5 um,
* K reached only 0.56 V on the return from 1.8 V at sf, -40 C, 3.6 V, where NB's own rise on the
* edge lifts XNK's sink, and CT reached 0.22 V (extracted); at 8 x 8 um K reaches 0.9 V and CT
* 0.05 V. XNK, off NB, empties K within about 3 us after the edge; left to the diode's own tail,
* K held CT back longer, and XNK keeps slow ramps (3.6 mV/us) off K
XCD  K    VDDA sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XND  K    K    VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 ad=0.29 as=0.29 pd=2.16 ps=2.16
XNK  K    NB   VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=8 ad=0.29 as=0.29 pd=2.16 ps=2.16
XRD  CT   K    VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.32 as=2.32 pd=9.16 ps=9.16
* RDY high holds K at VSSA: once the delay is done, an edge on a running core leaves the timer
* alone. Without it, the return from a dip to 1.8 V at ff, 105 C emptied CT while RDY stayed
* high, and RDY fell for 1.2 us some 8 us later, with VREF settled (extracted)
XKR  K    RDY  VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.29 as=0.29 pd=2.16 ps=2.16

* timer comparator: a PMOS pair 8:1 in weak inversion balances at CT = n VT ln 8, about 0.1 V,
* a threshold that rises with temperature as the core's settle after the release lengthens
XMA1 A1   CT   SA   VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4.64 as=4.64 pd=17.16 ps=17.16
XMA2 A1   CT   SA   VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4.64 as=4.64 pd=17.16 ps=17.16
XMA3 A1   CT   SA   VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4.64 as=4.64 pd=17.16 ps=17.16
XMA4 A1   CT   SA   VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4.64 as=4.64 pd=17.16 ps=17.16
XMA5 A1   CT   SA   VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4.64 as=4.64 pd=17.16 ps=17.16
XMA6 A1   CT   SA   VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4.64 as=4.64 pd=17.16 ps=17.16
XMA7 A1   CT   SA   VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4.64 as=4.64 pd=17.16 ps=17.16
XMA8 A1   CT   SA   VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4.64 as=4.64 pd=17.16 ps=17.16
XMA0 A2   VSSA SA   VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4.64 as=4.64 pd=17.16 ps=17.16
* tail, 1/50 of a leg
XMTA DTA  VG   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4.64 as=4.64 pd=17.16 ps=17.16
XCTA SA   VCAS DTA  VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=4.64 as=4.64 pd=17.16 ps=17.16
* NMOS mirror: A2 rises only when the reference side takes the tail, so a comparator without
* current or headroom reads as still timing
XNA1 A1   A1   VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.58 as=0.58 pd=3.16 ps=3.16
XNA2 A2   A1   VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.58 as=0.58 pd=3.16 ps=3.16
* A2 held low in PD, while the discharge runs and with CT's reset by SHORT: the mirror settles on
* the core current during the discharge, so the pair's first current after the release cannot
* lift A2
XKP  A2   PD   VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.58 as=0.58 pd=3.16 ps=3.16
XKN  A2   N2   VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.58 as=0.58 pd=3.16 ps=3.16
XKS  A2   SHORT VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.58 as=0.58 pd=3.16 ps=3.16

* second stage: WAIT falls once A2 is up. Its pull-up comes from NB through a local mirror: a load
* off VG would leave saturation as WAIT moves and kick VG (VREF fell 1.6 mV as RDY rose). The
* pull-down is weak, so that A2's rise through coupling on a supply ramp, before the core biases
* the pair, cannot empty WAIT
XNS  WAIT A2   VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.58 as=0.58 pd=3.16 ps=3.16
XNL  DL   NB   VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=8 ad=0.29 as=0.29 pd=2.16 ps=2.16
XPL1 DL   DL   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
XPL2 WAIT DL   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
* WAIT follows VDDA up from zero, before the core biases anything, and PD holds it high
XCW  WAIT VDDA sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XPP  WAIT PDB  VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1.16 as=1.16 pd=5.16 ps=5.16
* the discharge forces WAIT high with or without core current, through an inverter skewed to
* switch near an NMOS threshold: N2 is one VGS above S when high and tens of mV when low
XNN  N2B  N2   VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=2.3 as=2.3 pd=9.2 ps=9.2
XPN  N2B  VSSA VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.29 as=0.29 pd=2.16 ps=2.16
XPW  WAIT N2B  VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1.16 as=1.16 pd=5.16 ps=5.16
* and so does a lack of headroom (B1 low), for a dip whose core current falls too low to lift WAIT
XPWB WAIT B1   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1.16 as=1.16 pd=5.16 ps=5.16

* headroom comparator: B1 high while VG is above both VREF less about 20 mV (VG side 2:1) and VA
* less about 0.1 V (VA side 1/32 of a unit). Below them the OTA's output device has left
* saturation and the core current falls short (a slow supply ramp, a dip). VREF alone misses
* the early part of a 1 ms ramp at -40 C, where VG follows a low VREF; VA alone misses it at 105 C
XNB1 DB   VG   TB   VSSA sky130_fd_pr__nfet_05v0_nvt w=5 l=2 ad=2.9 as=2.9 pd=11.16 ps=11.16
XNB3 DB   VG   TB   VSSA sky130_fd_pr__nfet_05v0_nvt w=5 l=2 ad=2.9 as=2.9 pd=11.16 ps=11.16
XNB2 B1   VREF TB   VSSA sky130_fd_pr__nfet_05v0_nvt w=5 l=2 ad=2.9 as=2.9 pd=11.16 ps=11.16
XNB4 B1   VA   TB   VSSA sky130_fd_pr__nfet_05v0_nvt w=0.5 l=6.4 ad=0.29 as=0.29 pd=2.16 ps=2.16
XPB1 DB   DB   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1.16 as=1.16 pd=5.16 ps=5.16
XPB2 B1   DB   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1.16 as=1.16 pd=5.16 ps=5.16
* B1 starts low on a supply ramp with PD low, before anything biases the comparators, so that
* SHORT, through a real device, holds RDY low, CT at zero and A2 low until the core runs: left to
* the gate capacitance of its PMOS loads B1 rose with VDDA, A2 followed SA up, and RDY rose 4 us
* into a 1 us ramp at ss_cold
XCB  B1   VSSA sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* PD parks B1 at VDDA: the tail is off in PD, and a low B1 (XCB starts it there on a ramp) would
* turn XPS on against XKSP. 2/1 as the other PD parks; it adds about 12 fF to B1 (extracted)
XPBP B1   PDB  VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1.16 as=1.16 pd=5.16 ps=5.16
* tail, low enough that the pair stays in weak inversion, enough to slew B1 at about 3 V/us
XTB  TB   NB   VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 ad=0.29 as=0.29 pd=2.16 ps=2.16
* second stage: SHORT high while B1 is low; PD parks it low, so that CT's reset by SHORT does not
* hold the timer after the wake while the sink empties SHORT
XPS  SHORT B1  VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1.16 as=1.16 pd=5.16 ps=5.16
XNSB SHORT NB  VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=2 ad=0.29 as=0.29 pd=2.16 ps=2.16
XKSP SHORT PD  VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.29 as=0.29 pd=2.16 ps=2.16

* RDY = not (WAIT or SHORT or PD)
XGP1 G1   WAIT  VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2.3 as=2.3 pd=9.2 ps=9.2
XGP2 G2   SHORT G1   VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2.3 as=2.3 pd=9.2 ps=9.2
XGP3 RDY  PD    G2   VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2.3 as=2.3 pd=9.2 ps=9.2
XGN1 RDY  WAIT  VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.58 as=0.58 pd=3.16 ps=3.16
XGN2 RDY  SHORT VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.58 as=0.58 pd=3.16 ps=3.16
XGN3 RDY  PD    VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.58 as=0.58 pd=3.16 ps=3.16
.ends rdy
