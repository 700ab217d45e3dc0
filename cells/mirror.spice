* amroc wide-swing cascode PMOS mirror
.subckt mirror VDDA VSSA PDB VG VCAS VA VB VREF NB S VTS
* unit 800/8 (6,400 um2): near weak inversion at 2.5 uA, VSG 1.20 V at sf -40 C,
* sigma(dI/I) about 0.28% from A_VT 12 mV um at gm/I 19/V
* junctions for 16 fingers of 50 um, drains shared in pairs
XMA  dA   VG VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=800 l=8 ad=232 as=261 pd=832 ps=884
* leg B at the unit's W/L on 2.25 times its area (48 fingers of 25/12 in two halves): VREF moves
* 21 mV per mV of its VT, against about 7 for each other unit, and its slope -56 uV/C per mV,
* against +21 (A) and +19 (OUT); at one unit it carried 43% of VREF's mismatch variance. Its
* longer channel moves against A and OUT at the skewed corners (box tempco 35 ppm/C at sf_cold,
* 38.5 at fs_hot, against 23 at tt, extracted)
XMBa dB   VG VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=600 l=12 ad=174 as=196 pd=624 ps=663
XMBb dB   VG VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=600 l=12 ad=174 as=196 pd=624 ps=663
XMO1 dO1  VG VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=800 l=8 ad=232 as=261 pd=832 ps=884
XMO2 dO2  VG VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=800 l=8 ad=232 as=261 pd=832 ps=884
* OTA tail reference, 1.5 uA at tt into the NMOS diode NB (1.6 uA with the start-up keep-alive).
* NB also releases the start-up, so this leg is small: its drain node refills fast on wake,
* and its cascode keeps NB from seeing current before the core legs can conduct
XMT  dT   VG VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=80 l=2 ad=23 as=26 pd=86 ps=90
* start-up feed, 0.2 unit: 0.5 uA into the native diode at S
XMS  dS   VG VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=160 l=8 ad=46 as=52 pd=166 ps=177
* temperature sensor, 0.2 unit: 0.5 uA into QTS, so VTS's source resistance VT/I is about 50 k
XMV  dV   VG VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=160 l=8 ad=46 as=52 pd=166 ps=177

* cascodes 200/4 a unit, weak inversion. They hold up to 2.9 V at 3.6 V, and at L = 2 their
* impact-ionisation current, larger in legs A and B (lower drains) than in OUT, moved VREF by
* -4 mV/V at ss, 105 C
XCA  VA   VCAS dA  VDDA sky130_fd_pr__pfet_g5v0d10v5 w=200 l=4 ad=58 as=58 pd=216 ps=216
XCB  VB   VCAS dB  VDDA sky130_fd_pr__pfet_g5v0d10v5 w=200 l=4 ad=58 as=58 pd=216 ps=216
XCO1 VREF VCAS dO1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=200 l=4 ad=58 as=58 pd=216 ps=216
XCO2 VREF VCAS dO2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=200 l=4 ad=58 as=58 pd=216 ps=216
XCT  NB   VCAS dT  VDDA sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4 ad=23 as=23 pd=86 ps=86
XCS  S    VCAS dS  VDDA sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 ad=12 as=12 pd=46 ps=46
* VTS's cascode keeps the sampling capacitor's kick off dV and so off VG. Its gate is on VSSA, not
* VCAS: dV then sits one VSG (about 1.1 V) up, which leaves MV 0.8 V at 2.0 V, and the kick of a
* discharged 5 pF couples into ground and not into the other cascodes (VREF moved 0.15 mV with the
* gate on VCAS, extracted); small, so its own capacitance to VTS is small
XCV  VTS  VSSA dV  VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.2 as=1.2 pd=5.2 ps=5.2

* cascode bias: an 8/16 diode at the NB current, 1.6 uA at tt. VCAS must follow VDDA within tens
* of millivolts through a 1 us supply edge, and the cascodes' gate-drain and wiring capacitance to
* VA, VB and VREF needs about 0.3 uA at 1.6 V/us: at 0.4 uA VCAS lagged 140 mV on a fall, the
* mirror left saturation and VREF sagged to 0.59 V (supply_step, ss_cold, extracted). The diode's
* lower VCAS also leaves the mirror devices about 0.27 V of VDS at tt (0.2 V before), so the lag
* that remains costs no current
XMCB VCAS VCAS VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=16 ad=4.6 as=4.6 pd=17 ps=17
* its sink: the NB diode's size (5/2), drawn as four 1.25/2 fingers under the N-well
XNCB VCAS NB VSSA VSSA sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=2.2 as=2.9 pd=9 ps=12

* PD parks VG and VCAS at VDDA
XMPG VG   PDB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1.16 as=1.16 pd=5.16 ps=5.16
XMPC VCAS PDB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=1.16 as=1.16 pd=5.16 ps=5.16
.ends mirror
