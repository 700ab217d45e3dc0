* amroc start-up hold-off
.subckt holdoff VDDA VSSA PD X N2

* P: an NMOS VGS off half of MP11's current; PD parks it at VSSA
XMHE P     P    VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMHI P     X    VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMHQ P     PD   VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.58 as=0.58 pd=3.16 ps=3.16

* two native followers of P at one current density: F1 and F2 sit at VGS(MHE) less a native VGS,
* 0.58 to 0.61 V over the five corners, which is why the threshold holds within 60 mV. Below the
* threshold RH starves F1's follower and F1 falls with VDDA; F2's runs from VDDA direct
XMHF1 H    P    F1   VSSA sky130_fd_pr__nfet_05v0_nvt w=4 l=4 ad=2.3 as=2.3 pd=9.2 ps=9.2
XMHF2 DF2  P    F2   VSSA sky130_fd_pr__nfet_05v0_nvt w=2.4 l=4 ad=1.4 as=1.4 pd=6 ps=6
* PD cuts both drains, since natives conduct at VGS = 0
XMHC1 DF2  PD   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2.3 as=2.3 pd=9.2 ps=9.2
XMHC2 RHT  PD   VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=2.3 as=2.3 pd=9.2 ps=9.2

* RH, 20 units of the replica's resistor: sets the threshold near 1.65 V
XRH01 RHT   h1    VSSA sky130_fd_pr__res_high_po w=0.35 l=200
XRH02 h1    h2    VSSA sky130_fd_pr__res_high_po w=0.35 l=200
XRH03 h2    h3    VSSA sky130_fd_pr__res_high_po w=0.35 l=200
XRH04 h3    h4    VSSA sky130_fd_pr__res_high_po w=0.35 l=200
XRH05 h4    h5    VSSA sky130_fd_pr__res_high_po w=0.35 l=200
XRH06 h5    h6    VSSA sky130_fd_pr__res_high_po w=0.35 l=200
XRH07 h6    h7    VSSA sky130_fd_pr__res_high_po w=0.35 l=200
XRH08 h7    h8    VSSA sky130_fd_pr__res_high_po w=0.35 l=200
XRH09 h8    h9    VSSA sky130_fd_pr__res_high_po w=0.35 l=200
XRH10 h9    h10   VSSA sky130_fd_pr__res_high_po w=0.35 l=200
XRH11 h10   h11   VSSA sky130_fd_pr__res_high_po w=0.35 l=200
XRH12 h11   h12   VSSA sky130_fd_pr__res_high_po w=0.35 l=200
XRH13 h12   h13   VSSA sky130_fd_pr__res_high_po w=0.35 l=200
XRH14 h13   h14   VSSA sky130_fd_pr__res_high_po w=0.35 l=200
XRH15 h14   h15   VSSA sky130_fd_pr__res_high_po w=0.35 l=200
XRH16 h15   h16   VSSA sky130_fd_pr__res_high_po w=0.35 l=200
XRH17 h16   h17   VSSA sky130_fd_pr__res_high_po w=0.35 l=200
XRH18 h17   h18   VSSA sky130_fd_pr__res_high_po w=0.35 l=200
XRH19 h18   h19   VSSA sky130_fd_pr__res_high_po w=0.35 l=200
XRH20 h19   H     VSSA sky130_fd_pr__res_high_po w=0.35 l=200
* RF1, 9 units tapped 3 up, and RF2, 13 units tapped 3 up: at the threshold F1T leads F2T once F1
* is 0.72 of F2
XRA01 F1    ra1   VSSA sky130_fd_pr__res_high_po w=0.35 l=200
XRA02 ra1   ra2   VSSA sky130_fd_pr__res_high_po w=0.35 l=200
XRA03 ra2   ra3   VSSA sky130_fd_pr__res_high_po w=0.35 l=200
XRA04 ra3   ra4   VSSA sky130_fd_pr__res_high_po w=0.35 l=200
XRA05 ra4   ra5   VSSA sky130_fd_pr__res_high_po w=0.35 l=200
XRA06 ra5   F1T   VSSA sky130_fd_pr__res_high_po w=0.35 l=200
XRA07 F1T   ra7   VSSA sky130_fd_pr__res_high_po w=0.35 l=200
XRA08 ra7   ra8   VSSA sky130_fd_pr__res_high_po w=0.35 l=200
XRA09 ra8   VSSA  VSSA sky130_fd_pr__res_high_po w=0.35 l=200
XRB01 F2    b1    VSSA sky130_fd_pr__res_high_po w=0.35 l=200
XRB02 b1    b2    VSSA sky130_fd_pr__res_high_po w=0.35 l=200
XRB03 b2    b3    VSSA sky130_fd_pr__res_high_po w=0.35 l=200
XRB04 b3    b4    VSSA sky130_fd_pr__res_high_po w=0.35 l=200
XRB05 b4    b5    VSSA sky130_fd_pr__res_high_po w=0.35 l=200
XRB06 b5    b6    VSSA sky130_fd_pr__res_high_po w=0.35 l=200
XRB07 b6    b7    VSSA sky130_fd_pr__res_high_po w=0.35 l=200
XRB08 b7    b8    VSSA sky130_fd_pr__res_high_po w=0.35 l=200
XRB09 b8    b9    VSSA sky130_fd_pr__res_high_po w=0.35 l=200
XRB10 b9    F2T   VSSA sky130_fd_pr__res_high_po w=0.35 l=200
XRB11 F2T   b11   VSSA sky130_fd_pr__res_high_po w=0.35 l=200
XRB12 b11   b12   VSSA sky130_fd_pr__res_high_po w=0.35 l=200
XRB13 b12   VSSA  VSSA sky130_fd_pr__res_high_po w=0.35 l=200

* comparator: PMOS pair, tail half of MP11, output on F1T's side. HOLD falls once F1T leads F2T
* by about 10 mV: the mirror copies F2T's side 0.8 times, so a balanced or idle pair holds
XMHT SH    X    VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
XMHA HOLD  F1T  SH   VDDA sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=9.3 as=9.3 pd=34 ps=34
XMHB HB    F2T  SH   VDDA sky130_fd_pr__pfet_g5v0d10v5 w=16 l=2 ad=9.3 as=9.3 pd=34 ps=34
XMHN1 HB   HB   VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=4 ad=1.45 as=1.45 pd=6.2 ps=6.2
XMHN2 HOLD HB   VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=1.2 as=1.2 pd=5.2 ps=5.2
* a supply ramp lifts HOLD through XMHA's drain and well, so the hold-off holds from the start
* until the pair has decided; a trickle off X keeps it there while the pair lacks headroom
XMHU HOLD  X    VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=8 ad=0.29 as=0.29 pd=2.16 ps=2.16
* PD parks HOLD low, so a wake from PD meets no hold-off
XMHP HOLD  PD   VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.58 as=0.58 pd=3.16 ps=3.16

* the hold: N2 to VSSA, a few times the charger with HOLD up. 1/1, not 2/1: a slow ramp crosses
* the threshold over tens of microseconds, and a strong hold half off then pulled N2 down early,
* so that RDY rose with VREF 0.62% low in the 1 ms ramp at fs, 105 C (schematic). 1/4 could not
* hold N2 at 105 C, where HOLD reaches only about 1.0 V
XMN21 N2   HOLD VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.58 as=0.58 pd=3.16 ps=3.16
.ends holdoff
