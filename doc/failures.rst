Design failures
===============

Each note gives what failed, its cause and the fix, in the order met. Figures are from the schematic, in `signoff sim` or `signoff run` on the bench named, unless a note says otherwise.

Native pair at L = 25 um
------------------------
The first OTA pair (nfet_05v0_nvt, 64/25) stopped ngspice at the first operating point with "pdits is negative". The kit's native model has no valid parameter set at that length. The pair became 80/20, and is now 40/20 (see "Slow dead zone").

Native at VGS = 0 as the replica's current source
-------------------------------------------------
A native NMOS with its gate on its source was the first choice for the replica's flat current. At 1 V across it, a 10/2 device gives 0.3 nA at ss, -40 C and 390 nA at ff, 105 C (single-device runs at each corner). The charger current, and with it the release point, would spread by more than 1,000 times. The replica is now a VGS/R cell: MN12's gate-source voltage less a native diode's across R_rep, about 0.2 uA at any VDDA.

Replica stacked on the charger's diode
--------------------------------------
The first VGS/R replica put the PMOS diode MP11, a native follower and MN12's VGS in one branch. Worked from the single-device runs, that stack needs about 2.1 V at sf, -40 C, above the 2.0 V supply. MP11 now has its own branch, fed through the native mirror MN14 and MN15 from the bottom of R_rep, so no branch holds more than one gate-source voltage and a saturation voltage.

First resistor set
------------------
R1a = 62, R2 = 6, R3 = 19 units of 7.9 kohm gave VREF = 0.785 V at tt and a box tempco of 42 ppm/C with its peak near 0 C (tempco bench, tt). One R3 unit was 5% of VREF, too coarse to centre it. The unit is now 3.66 kohm, with R1a = 138, R1b = 134, R2 = 13 and R3 = 40 units.

Discharge sized on VDDA
-----------------------
With N2 charged to VDDA and plain discharge devices, the discharge pulled VG down to S within 0.4 us at tt. The core current reached 40 times its working value before the pull-down released N2, and S rose to 0.60 to 0.65 V at tt, ff_hot and fs_hot, above the 0.55 V that the review set (wake_pd, five corners). The fix is the diode MN17 from N2 to S: N2 settles one VGS above S, and the discharge devices mirror the charger, so the discharge current is the same at any VDDA. S now peaks at 0.16 to 0.29 V (wake_pd and ramp_1us, five corners).

Slow N2 and ringing replica
---------------------------
With 50/2 discharge devices N2 carried 0.6 pF and took 2 us to reach its level from the 0.2 uA charger, and the charger current rang by about 20% (wake_pd, ss_cold). The discharge devices were shortened, and a capacitor on B sets the replica's dominant pole.

Replica undershoot after PD
---------------------------
With 0.8 pF on B and B parked at VDDA, A also rose to VDDA in PD. On wake MN12 pulled B to 0.25 V, and the 0.05 uA pull-up then took 25 us to bring it back, so the charger fell to 10 nA and the start-up released at 35 us (wake_pd, ss_cold, t_wake 30.6 us). PD now also parks A at VSSA and cuts MN11 at VDDA, and B carries 0.2 pF.

Weaker discharge
----------------
A trial with 25/1 discharge devices (10 uA) and an earlier pull-down reduced the overshoot but raised t_wake at sf_cold from 11.9 to 17.1 us (wake_pd, five corners). It was reverted.

Replica dead after a fast ramp
------------------------------
With PD held low, B starts at 0 V after a supply ramp and has no pull-up until the replica conducts; the natives alone took about 10 us to start it, and ramp_1us gave t_wake = 22.9 us at tt. The capacitor on B is now split, half to VSSA and half to VDDA, so a ramp lifts B to about half of VDDA.

Weak release at ff_hot
----------------------
At ff_hot the charger carries 0.40 uA and the first pull-down only 0.5 uA, so XMN5 sat at the edge of saturation with N2 at 0.14 V, and the discharge devices leaked 4.4 nA each into VG (loop bench, ff_hot, where the OTA's gain fell to 37 dB). XMN5 was enlarged; the hold device XMN19 (see "Discharge leaking at 105 C") now takes N2 to VSSA once VREF is up.

Release lagging the core current
--------------------------------
The pull-down on NB followed the core current with a delay of several hundred nanoseconds while VG moved at 0.5 V/us, so the start-up released N2 only after the core current had overshot to 1.1 to 4 times its working value (wake_pd, five corners). Three causes were found by probing: the VCAS discharge pulled VCAS 1 V below its working level, and the cascodes then emptied the mirror drains, which the core had to refill before any current reached the legs; VG's fall coupled NB 0.2 to 0.5 V below VSSA through the tail reference's gate-drain capacitance; and NB carried 0.5 pF. The fixes are a VCAS discharge of a few microamperes, which the cascode-bias diode balances near VCAS's working level; a keep-alive current from the replica into NB, which holds NB near its threshold before the core conducts; and a small tail reference (80/2) with a small NB diode (5/2). The release then came at 82 to 149% of the working current (see "Release point").

Tail reference without a cascode
--------------------------------
With the tail reference uncascoded, NB saw current as soon as VG fell, while the cascoded legs were still off behind a high VCAS. After a 0.2 us PD pulse, which parks VCAS but leaves VG partly parked, the start-up released, VCAS then drifted down through the cascode-bias sink alone, and t_wake was 21.9 us at ss_cold and 23.9 us at sf, -40 C with high resistors (wake_pulse, tpulse = 0.2 us). The tail reference has its cascode again (80/4), so NB sees current only when the legs can conduct.

Discharge leaking at 105 C
--------------------------
At sf, 2.0 V, VREF rose 1.6 mV between 92 and 105 C (tempco, sf_cold, 49 ppm/C). The native diode leaves S near 0 V there, and N2, held by XMN5 alone at 0.16 V, let the discharge devices leak about 10 nA into VG. The hold device XMN19, gated by VREF, now takes N2 to VSSA once the core runs and lets it go when VREF is low.

Cascode impact ionisation
-------------------------
At ss, 3.6 V the box tempco was 120 ppm/C, and at ss, 105 C VREF fell by 4.4 mV/V with VDDA (crossing run, corner ss at 3.6 V and -40 C). Current probes on the legs showed 0.2 uA more leaving the cascodes' drains than their channels carried: impact-ionisation current in the 200/2 cascodes, which hold up to 2.9 V. Legs A and B, whose drains sit lower than VREF, carry more of it, so the loop lowers the mirror current and VREF with it. The cascodes are now 200/4: the worst box tempco over the five corners fell from 41 to 29 ppm/C and the worst line sensitivity from 1.5 to 0.04 mV/V. The case is kept as the row tempco_3v6.

Cascodes at 400/4
-----------------
The first L = 4 cascodes were 400/4. Their gate area slowed the VCAS discharge so much that the start-up released while the cascodes were still off, and t_wake reached 32 to 47 us at several corners (crossing run). They are now 200/4, with the VCAS discharge scaled to them.

Mirror margin after the longer cascodes
---------------------------------------
The 200/4 cascodes need more VSG, and the mirror devices were left 42 mV above VDSAT at ss_cold, under the 50 mV that the review asks for (loop bench, margins). The cascode-bias diode is now 2/8, which leaves 95 to 200 mV over the five corners.

VG wire load to VSSA
--------------------
PSRR at 10 kHz was 37 to 42 dB, under the 45 dB stretch row (psrr, five corners). Above the loop's dominant pole VG follows VDDA only through its capacitive divider, and the 0.3 pF wire estimate to VSSA against about 34 pF of gate to VDDA leaves 1% of the ripple across the mirror's VSG, which gm/I of about 20/V turns into 15% of current ripple. A 1.8 pF MIM from VG to VDDA did not help; taking the wire estimate to VDDA gave 49 to 54 dB. VG is therefore to be routed over an N-well shield tied to VDDA, and the estimate now points there. The layout must keep that shield.

Bench load coupled to VDDA
--------------------------
The first benches modelled the ADC buffer's 1 pF gate pair as PMOS gates with source, drain and well on VDDA. That couples VDDA straight into VREF and set the PSRR near 41 dB (psrr, tt). The load is now two nfet_g5v0d10v5 gates (18/10, 1.0 pF at 0.75 V by an AC run) to VSSA.

Slow dead zone
--------------
After release the OTA has to finish the wake from below the working current, where VA and VB settle through R1 against the pair's gate capacitance (about 2 us). The pair went from 80/20 to 40/20, which halved that capacitance; the phase margin at ss_cold rose from 51.5 to 57 degrees and VREF sigma grew from 3.6 to 4.5 mV (vref_sigma, 30 seeds).

Release point (open)
--------------------
The start-up is meant to release between 30% and 90% of the working current over corners and mismatch. Two figures describe it. With VG forced from a source (review run R2), N2 falls at 27 to 41% of the working current over the five corners. In a wake the release lags the core current and comes later.

Attempt 1: with the pull-down sized to release near 50% with VG forced, the wake slowed to 16 to 18 us at the cold corners, because the OTA then finishes from the dead zone; the pull-down was set back.
Attempt 2: a charger of 0.2 uA and 80:1 discharge devices released at 82 to 149% in a wake (wake_pd and ramp_1us, five corners).
Attempt 3: the charger doubled (16/8) and the discharge ratios halved (40:1 on VG, 8:1 on VCAS), so N2 carries half the gate and is charged twice as fast. The release now comes at 43 to 90% over the five corners, 41 to 77% over the four crossing corners, and 46 to 73%, 32 to 88% and 57 to 94% over 30 seeds at tt, sf_cold and fs_hot. The wake rows did not move (14.97 us worst over the five corners). The 90% bound is still exceeded by ss_cold after a 1 us ramp (90.1%) and by 3 of the 30 seeds at fs_hot (up to 94.3%), so the case stays in signoff/pending.

Wake overshoot: the OTA's load gate parked at VDDA
--------------------------------------------------
VREF peaked at 1.02 to 1.21 V after PD fell, 1.31 and 1.41 V after a 1 us ramp (tt, sf_cold) and 1.76 V after a 0.2 us PD pulse (tt), with the core current at 1.8 to 2 times its final value (wake_pd, ramp_1us, wake_pulse on the schematic at 2089e28). The waveforms at tt, sf_cold and fs_hot show that the discharge had already stopped at 43 to 82% of the working current; the overshoot came after it. The OTA's diode node D1 (the gates of its 320/8 loads, about 6 pF) sits at VDDA while the pair carries no current, and the pair's side of the tail can take it down only at a few tenths of a microamp. For 2 to 3 us after the release the load M4 stayed off, so the OTA could only sink from VG: VG went on falling by 40 to 60 mV while VB was already 90 mV above VA, and in weak inversion that is two to three times the current.

Attempt 1: D1 became a port of the OTA, LG in amroc_core, and an 8/2 discharge device MN20 on N2 takes it down with VG onto S. LG then leaves the discharge below its level and returns by itself through its diode M3. The peak fell to 0.750 to 0.760 V at the five corners (wake_pd), but with the pull-down MN5 at 4.4/2 the release came at about 30% of the working current and the OTA, now balanced, needed 15 us to bring the rest: t_wake 20.1 us at tt.

Attempt 2: MN5 at 3/2 with MN20 at 4/2 releases later, and the wake came down to 8 to 9 us at tt and sf_cold, but at fs_hot (slow NMOS) the 4/2 device left LG 0.2 V above VG at the release, and VREF peaked at 0.86 to 0.90 V. With 2/2 on LG the peak reached 1.08 V at fs_hot.

Attempt 3: MN20 at 8/2 and MN5 at 2.4/2 (0.48 of the NB diode): peaks of 0.744 to 0.749 V and wakes of 7.5 to 10.6 us after PD at the five corners. This is the design now.

Short PD pulse: VCAS parked ahead of VG
---------------------------------------
With attempt 3 in place, a 0.2 us PD pulse on a running core still lifted VREF to 1.02 V (tt), 1.08 V (ff_hot), 1.12 V (fs_hot) and 1.97 V (ss_cold and sf_cold) (wake_pulse, tpulse = 0.2u). The pulse parks VCAS at VDDA within 0.2 us, since its park switch drives a few picofarads, but takes VG only 0.26 V up from its level. When the start-up re-armed, the 8/2 VCAS discharge needed about 1.2 us to bring the cascodes back on, and for that time the legs' current did not reach VA, VB or NB: the release saw nothing while the discharge took VG 0.2 V below its level. MN7 is now 24/2 (10 to 12 uA), so VCAS comes down ahead of VG. Below its level VCAS only narrows the mirror's VDS, and the cascode-bias diode restores it after the release. The peak is now 0.751 V at worst (wake_pulse, every corner and pulse length), and the wakes stay at 6.6 to 11.5 us.

Release window after the overshoot repair
-----------------------------------------
The repair above changed what N2's fall means. The clamp MN17 makes the discharge current 40 times the charger current less the pull-down's, so the discharge now fades as the core current rises and has nearly stopped by the time N2 falls through half its height. N2's fall comes at 77 to 123% of the working current in a wake over the five corners (wake_pd and ramp_1us), so the 30 to 90% window no longer describes when the discharge ends. The case that the window guarded, a wake that overshoots or crawls, is now judged by the vref_peak and wake rows directly, and the release_window entry has left signoff/pending.

Mirror implant spacing
----------------------
The first mirror layout failed one rule: PSDM spacing between the islands of CT, CS and MCB in the bias band (`signoff run` on the mirror alone, drc). One PSDM shape now covers the three islands.

OTA load fingers too far from a tap
-----------------------------------
The OTA loads drawn as one row of 40 um fingers failed Magic's LU.3 rule (p-diffusion within 15 um of an n-tap) at 15 places: the middle of each finger was about 21 um from the nearest tap. The loads are now two rows of 20 um fingers with an n-tap strip between them; the mirror uses 25 um fingers between n-tap strips for the same reason.

OTA pair dummies on the signal strips
-------------------------------------
The pair's first dummies shared the A-side drain strips, so each had its drain on D1 and its gate on VSSA; LVS counted them as a third native device, since only a device with drain, gate and source on one net is dropped as a dummy. Each dummy now stands on its own island with every terminal on VSSA.

Start-up wire estimate in the drawn schematic
---------------------------------------------
LVS of the start-up refused the schematic: "the schematic holds ideal elements, which can't be drawn: CWN2". The estimated wire loads (CWN2 in the start-up, CW* in amroc_core) left the schematic once the blocks were drawn; the rows now run on the extraction, where N2's wiring comes to 42 fF, twice the 20 fF estimate.

Core: N-well shield without enough taps
---------------------------------------
The N-well under VG's route (about 700 um long, 2 um wide) had one tap at its end, by the mirror's VDDA rail. Magic's nwell.4 check ("All nwells must contain metal-connected N+ taps") flagged the parts more than about 100 um from it, and the KLayout deck's hvi.2a flagged 0.6 um between the shield's thick-oxide layer and the mirror's (`signoff run signoff/amroc_core.toml --only drc,lvs`). The shield now has a contacted n-tap every 40 um, and its thick-oxide edge keeps 1.3 um from the mirror's.

Core: via on the pnp's emitter pin
----------------------------------
A via2 placed on the pnp array's E1 pin landed on the array's own via2 there (via2.2, and Magic's via2 width rule). The core's wire now meets E1 on met3, which the array brings to that pin.

Coarse time step in the pulse and ramp benches
----------------------------------------------
On the extracted core, peak_short_pd read 0.906 V at ss_cold after a 0.2 us PD pulse, against 0.751 V on the schematic (`signoff run signoff/amroc.toml`). The wake_pulse and ramp_1us decks allowed ngspice a 1 us largest step, against wake features of about 0.1 us. The same extracted run at ss_cold with the largest step at 1 us, 200 ns, 50 ns and 20 ns peaked at 0.906, 0.787, 0.777 and 0.777 V: the 1 us figure was the integration's, not the circuit's. Both decks now take 50 ns, as wake_pd already did (20 ns); ramp_1ms keeps 1 us over its 1 ms ramp, since its figures come after the ramp, once the core has settled.

Replica left in its zero-current state (extracted core, sf, -40 C, 3.6 V)
-------------------------------------------------------------------------
On the first full run on the extracted core every row held, but the supply-current bench at sf_cold, which wakes the core at 3.6 V, drew 2 nA with VREF at 7 uV: its ratio (0.68) passed the 1.15 row with the core dead (`signoff run signoff/amroc.toml`, idd). PD parks B at VDDA and A at VSSA; at wake the native follower MN11 lifts A to 2.7 V within 10 ns, and MN12 empties B (two 0.2 pF MIMs and their wiring) in 20 ns, but A, with about 40 fF of extracted wiring besides MN12's gate, can fall only through R_rep (3.2 Mohm), so MN12 stayed on until B was at 0 V. With B at 0 no current flows in R_rep, X stays at VDDA, MP12 stays off, and nothing lifts B again. The schematic, with less capacitance on A, had woken at the same corner. A 0.2 pF MIM (XCA) from A to B makes A follow B at wake; with 0.1 or 0.3 pF added to the extracted netlist B settled at 1.19 V, and the drawn 0.2 pF gives VREF 0.7439 V in that run. The bench's VREF at both supplies, and the PD bench's VREF before PD rises, are now rows (idd_vref_3v6, idd_vref_2v0, pd_vref_awake), and review/crossings.toml has the corner sf at -40 C and 3.6 V.

Short PD pulse at the crossing ff, 105 C, 2.0 V
-----------------------------------------------
`make crossings` on the extracted core found VREF at 0.8003 V after a 0.2 us PD pulse at ff, 105 C, 2.0 V (peak_short_pd), the only row missed there. The pulse left VG 0.23 V above its level, and the 40:1 discharge took it 40 mV past its level before the release. MN6 is now 32 times the clamp (8 fingers of 4/2): on the extraction the peak there is 0.747 V, the worst over the five locked corners and three pulse lengths went from 0.779 V (ss_cold) to 0.752 V, and the wakes stay within 14.6 us.

Model: no operating point with the supply on
--------------------------------------------
The first model counted its dead time with ddt alone, so its state had no DC solution while powered and awake: an operating point at 3.3 V would have had nothing to balance the counting current. This was seen in the equation before any such operating point was run. The count now leaks towards 10 ms, its DC value awake, so an operating point finds the macro settled (0.750 V in the model's own test), while a transient from zero counts the first microseconds to within 0.1%.

Model: dead time counted late in a slow ramp
--------------------------------------------
In the 1 ms ramp at tt the model's VREF rose 22 us after VDDA passed v_start, where it should have taken its dead time of about 5 us (model bench, tt). The count was cleared in proportion to (1 - awake), and with a 20 mV wide supply threshold that term kept clearing it until VDDA was about 0.1 V above v_start. The clear now switches sharply once awake is below a quarter, and the threshold is 5 mV wide.

Model: VREF valid early after a 1 us ramp
-----------------------------------------
With t_dead and tau fitted to the wake from PD alone, the model woke 2.3 us before the transistors after a 1 us ramp at ss_cold (12.3 against 14.6 us) and 0.3 us before them at sf_cold (model bench, extracted, five corners): after a ramp the replica and the start-up begin from zero charge, and the dead time counted from v_start is longer than from PD. The bench now takes the longer dead time of the two modes, each timed from where the model starts counting, and sets tau from the slower wake, so the model's wake is never shorter than the transistors' (README, Model).

Trim switches: leakage at 105 C on the fast NMOS
------------------------------------------------
The first trim switches were W = 100 um for the 8-step segment and 200 um for the others (L = 0.5 um), sized for the on-resistance's drift from the trim point. The trim bench on the schematic (`signoff sim signoff/amroc.toml trim --schematic`, five corners) found an off switch leaking 1.79 nA at 105 C on the sf process (W = 200 with 9.3 mV across), against the 1 nA budget; the NMOS of sf leaks 2.6 times as much as that of ff there. Longer channels did not help: from L = 0.5 to 1.0 um the leakage fell by half and the on-resistance doubled. The widths now follow each segment's voltage (50, 90, 170 and 330 um for 8, 4, 2 and 1 steps), so each switch leaks about 0.82 nA there, and the on-resistance's drift at code 1111 moved from 0.26 to 0.41 mV against 0.5 mV.

Trim switches: on-resistance drift at fs with low resistors
-----------------------------------------------------------
With the switches at 50, 90, 170 and 330 um, `make crossings` (extracted, ten corners) found the on-resistance's drift at code 1111 at 0.504 mV at fs, 105 C, 3.6 V with low resistors, against the 0.5 mV budget (trim_switch_drift, the only row missed there): the slow NMOS raises the on-resistance and the low resistors make it a larger share of R3. Each switch is now 12% wider (56, 100, 187.5 and 375 um), which trades the leakage margin for the drift margin: on the extraction the drift there is 0.452 mV and the leakage at 105 C on sf 0.917 nA (`signoff sim review/crossings.toml trim --corner fs_hot_reslow`, `signoff sim signoff/amroc.toml trim --corner sf_cold`). The fingers are now up to 12.5 um wide so that the switches still fit in the trim row; with 13 um fingers the widths of 370 and 190 um gave off-grid finger widths, which the kit's DRC deck flagged and LVS could not join.

VREF through a 1 us supply step
-------------------------------
With the core settled, VDDA from 2.0 to 3.6 V in 1 us lifted VREF to 0.808 to 0.828 V and the fall back took it to 0.591 to 0.658 V (supply_step, extracted, five corners), against the 0.80 V rule and the 0.735 V sag row. Three mechanisms were separated on the extracted netlist at tt by holding nodes with ideal sources in copies of the bench (diagnostic runs only). Charge coupled from VDDA, VCAS and the cascodes' N-well into the OUT leg (the cascodes' drain junctions and gate-drain capacitance, and 45 fF of wiring from VREF to VCAS and VDDA) gave +32 and -32 mV with VG and VCAS ideal. VCAS, a diode at 0.4 uA whose sink is fixed, lagged VDDA by 140 mV on the fall, so the mirror devices left saturation, and gave about +17 and -31 mV. VG's lag behind VDDA, a few millivolts that weak inversion turns into 5 to 17% of the core current, and the loop's answer to the same coupling into legs A and B gave the rest, with an undershoot of up to 35 mV after the rise, since the OTA lowers the mirror current during the edge and takes 3 us to restore it. The peak follows dV/dt (0.78 V at a 3 us edge), as charge injection does.

The cascode bias is now an 8/16 diode with a sink of the NB diode's size (1.6 uA at tt, from 0.4 uA), which holds VCAS within tens of millivolts and leaves the mirror devices 0.27 V of VDS. On the extracted netlist with the new devices the step peaks at 0.796 to 0.817 V and sags to 0.666 to 0.675 V, and the wakes from PD are 1 to 4 us shorter (fs_hot 15.0 to 11.1 us). The peak and sag rows of supply_step and supply_dip stay in signoff/pending. The attempts that follow were run on copies of the extracted netlist at tt and the five corners, and none meets the sag row, whose margin is 9 mV at sf_cold (VREF 0.744 V) and 14 mV at tt.

- Attempt 1, narrower cascodes: the four cascodes at 50/4 in place of 200/4 cut their junction and gate-drain coupling by four, with the new cascode bias. Peak 0.787 to 0.806 V, sag 0.674 to 0.684 V. Alone, the narrower cascodes took 25 mV of the mirror's VDS and the fall sagged to 0.557 V at tt. Not drawn: it gains 10 mV of peak and 8 mV of sag, against a redrawn cascode band.
- Attempt 2, feed-forward into VG: a capacitor from the OTA's load gate LG to VSSA makes the OTA push C dV/dt into VG, against VG's lag. With the narrower cascodes of attempt 1, at 0.08 and 0.15 pF (tt, ss_cold, fs_hot) the peak fell to 0.784 to 0.801 V, but VG's lead outlasts the edge, the loop overshoots after the fall (0.781 to 0.805 V) and undershoots after the rise (0.67 V), and the sag stays at 0.68 V.
- Attempt 3, cancelling the OUT leg's injection: an NMOS mirror sinking C dV/dt from VREF, its diode fed 0.8 uA with 0.2 to 0.45 pF from VDDA (the bias ideal in this trial), cut the peak at tt to +2 mV and the sag during the fall to -14 mV, but the loop's answer to legs A and B then gave -47 mV after the rise and +32 mV after the fall; sinks on VA and VB as well left +13 and -28 mV during the edges and -21 and +16 mV after them. Drawn with real bias, the sink's own mismatch would need about 400 um2 a device to keep VREF's sigma within 1 mV of today's. A balance capacitor from VDDA to VA, which keeps the loop from answering, made the fall worse (0.645 V at 0.4 pF), since VA then falls with VDDA.

Ready flag: a timer alone rises early on a slow ramp
----------------------------------------------------
The first ready flag was the delay alone: a capacitor charged from N2's fall by a copy of the core current. In the 1 ms ramp the start-up releases while VDDA is still too low for the OTA's output device to stay saturated, and the core current then follows VDDA for another 45 to 80 us before VREF enters its band. RDY rose at VDDA = 1.04 to 1.63 V with VREF up to 96% below its final value (ramp_1ms, ss_cold, sf_cold and tt, schematic). A second comparator now holds RDY low while VG is below VREF less about 20 mV or VA less about 0.1 V. VREF alone failed at sf_cold, where VG follows a low VREF early in the ramp (RDY at 1.62 V, VREF 42% low); VA alone fails at 105 C, where VA sits 0.2 V below VREF. With both, RDY rises 58 to 88 us after VREF enters its band in the 1 ms ramp (extracted, five corners).

Ready flag: the comparators read as done without current
--------------------------------------------------------
In the same ramp, at ss_cold, RDY rose at VDDA = 1.22 V while N2 was still high: the timer's PMOS pair had no headroom, its output sat low, and the second stage, pulled up from NB, took that as the end of the delay. After PD fell, RDY rose for 0.5 us before N2 did (wake_pd, ff_hot and fs_hot, schematic): WAIT had floated low through PD, and at the release the pair's NMOS mirror had not yet charged its gates, so the reference side lifted A2 for a few microseconds. The pair's output is now taken on its reference side, so it rises only with current in the pair; A2 is held low in PD and while N2 is high, so that the mirror settles during the discharge; and WAIT is held high in PD, forced high while N2 is high, and follows VDDA up from zero through a small MIM.

Ready flag: a load off VG kicked VREF
-------------------------------------
With the second stage's pull-up a PMOS copy off VG, VREF fell 1.6 mV for 3 us as RDY rose (wake_pd, tt, schematic, rdy_early 0.21%): the copy left saturation when its drain rose to VDDA, and its gate charge moved VG, where 0.1 mV is 1.4 mV at VREF. The pull-up now comes from NB through a local mirror, and a diode clamps CT, so no device on VG changes its operating point when the timer ends (rdy_early 0.01 to 0.04%).

Ready flag: delay on the extraction
-----------------------------------
The drawn ready flag delayed 27% longer than its schematic (10.5 against 8.2 us after N2's fall at tt, wake_pd), which put RDY at 20.5 us after a 1 us ramp at ss_cold and 20.7 us after PD at fs_hot. The timing capacitor went from 19.5 to 16.5 um a side, after which the delays are 5.6 to 12.7 us over the corners (ramp_1us and wake_pd, extracted).

Ready flag: model bin and first layout
--------------------------------------
N2B's pull-up was first 1/40: the kit's 5 V PMOS has no model bin above L = 20 um ("could not find a valid modelname"), so it is 0.5/20. The first drawing of rdy failed DRC twice (`signoff run` of a configuration with rdy alone): a met3 strap's via2 placed 0.3 um from a via1 of its own net on the same track left a 0.01 um notch between the two pads (met2.2), and the MIMs' bottom plates reached their tracks through via2 under capm (capm.8). The straps now keep 0.6 um from their nets' via1, and each bottom plate reaches its track by a tab beside the capacitor.

RDY early after a supply dip
----------------------------
RDY fell in a dip of VDDA to 1.2 V at every corner, but at tt, ff_hot and fs_hot it rose again 0 to 1.1 us after VDDA's return ended, while VREF was still 8 to 45% from its final value (supply_dip at vlow = 1.2 V, extracted, at 7f8a655). At ss_cold and sf_cold it rose 7 to 11 us later, with VREF within 0.03%. Cause: the timer was reset only while N2 was high. At 105 C the core runs on at 1.2 V and N2 never fires, and at tt it fires only after the return, so RDY fell through the headroom comparator (SHORT) alone and rose with it, on a timer that had long run out. Fix, in three parts: SHORT now resets the timing capacitor CT and holds A2 low (XRS, XKS), and a low B1 holds WAIT high (XPWB), so that a dip that takes the core's headroom starts the whole delay again; B1 starts low on a supply ramp (XCB) and PD parks SHORT low (XKSP), so that the new resets do not hold the wake. That was not enough at ff_hot on the schematic: the 1 us return itself put 0.12 V on CT, past the comparator's threshold, through the charge copy's current (VG lags the rising VDDA) and the comparator's gate capacitance, and RDY rose 2.8 us after the return with VREF 2.1% low. A reset from the rising edge now holds CT: a capacitor from VDDA into a diode (XCD, XND) drives XRD, 32 times the diode's W/L, for the length of the edge, and XNK empties the diode's node after it. With that capacitor at 5 x 5 um (50 fF) the five corners passed, but `make crossings` found RDY back 0.7 us after the return from 1.8 V at sf, -40 C, 3.6 V with VREF 4.7% low (supply_dip_rdy_rerise, extracted): NB rises on the edge, XNK's sink with it, the diode's node reached only 0.56 V and CT 0.22 V. At 8 x 8 um (128 fF) it reaches 0.9 V and CT stays at 0.05 V, half the threshold. That stronger reset then emptied CT on the return from 1.8 V at ff_hot, where RDY had stayed high, and RDY fell for 1.25 us some 8 us after the return with VREF settled: no row catches such a late glitch, but RDY must stay high once it has risen on a running core. RDY itself now holds the diode's node at VSSA (XKR), so the edge reset acts only while the timer runs. Now (supply_dip, extracted, the five corners and the seven of `make crossings`, both levels, `signoff sim review/crossings.toml`): where RDY falls it rises again 6.3 to 14.8 us after the return ends, with VREF within 0.05% of its final value; at 1.8 V it stays high at tt and at 105 C, where the core keeps its headroom. The rows supply_dip_rdy_rerise, supply_dip_t_rdy and supply_step_rdy_rerise gate it. The wake rows held, with little room on t_rdy at ss, 105 C, 2.0 V: 19.5 us after a 4 us PD pulse and 19.3 us after a 1 us ramp (the same within 0.1 us before these changes), and over the 30 seeds at fs_hot RDY came 19.85 us after a 1 us ramp (`make crossings`), with VREF within 0.04%. The timing capacitor went from 16 to 15 um a side: the delay after N2's fall is now 8.2 us at tt, 12.1 us at fs_hot (at least 11 us, review S2) and 8.4 us at ss_cold, and RDY comes at most 18.6 us after any wake at the twelve corners (extracted).

Tempco over mismatch past 60 ppm/C
----------------------------------
The row tempco_mismatch (box tempco of each of the 30 seeds at tt, at most 60 ppm/C) held in the clean-clone runs of 7f8a655, 1c26eba and 91ebb6a (at most 48.9, 46.8 and 53.2 ppm/C) and failed in that of a822e2e: sample 20 reaches 67.2 ppm/C (extracted), a smooth curve from 0.7349 V at -40 C to 0.7421 V near 85 C, its peak moved 50 C above the typical part's. The core did not change between these runs: ngspice draws each device's mismatch in netlist order, so the devices added to RDY and the extraction's new order redrew the samples of the pnp and resistor arrays.

Cause, from a sensitivity run on the schematic at tt (tempco bench; a 1 mV source in series with one gate at a time): VREF's slope moves by -55.7 uV/C per mV of leg B's VT, +20.9 for leg A, +18.8 for each OUT unit, and under 2 uV/C for any OTA device; over the 30 seeds the slope's sigma is 10.9 uV/C, about three quarters of its variance from leg B. The legs run near weak inversion, where a VT error is a current error that falls with temperature, and leg B's error also changes the pnp current ratio that makes the PTAT voltage. On top of the spread the nominal slope sat off the box optimum: +8.3 uV/C at tt (26.3 ppm/C, 20.5 at the optimum), so the seeds on the PTAT side went further out. Sample 20 of a822e2e has a slope of +47.8 uV/C (the box figure grows 1.3 ppm/C per uV/C out there).

Attempt 1 (met): R1 re-centred from 138 and 134 units (R1a, R1b) to 137 and 133. One unit of R1 moves the slope by about 8.4 uV/C; the nominal slope at tt is now -0.2 uV/C and the box tempco 20.5 ppm/C at tt, 20.4 to 23.3 over the five corners, VREF 3.2 mV higher at code 1000 (`signoff sim signoff/amroc.toml tempco`, extracted). The two freed places in the resistor array are dummies beside its centre. Over the 30 seeds at tt the same run gives 20.0 to 57.8 ppm/C, 8 of 30 above 30 ppm/C: sample 20 is the same draw as before (slope +39.6 uV/C) and now passes with 2.2 ppm/C to spare. The row is met, with a thin margin: the spread itself is unchanged (slope sigma 13.4 uV/C over these extracted draws, 10.9 on the schematic's), and a redraw of the samples can put one past 60 ppm/C again. Leg B's share (its unit area, or source degeneration of the legs) is the remedy for the spread; degeneration costs about I x RS of headroom at sf, -40 C, 2.0 V and needs RDY's and the start-up's VG devices degenerated alike, so it comes with the curvature work (architecture, section 11.4).

The slope's spread: the pnps' share
-----------------------------------
The sensitivity runs above pointed at leg B, but a run that switched off one device class's mismatch at a time (the kit's model files with MC_MM_SWITCH set to 0 for that class, the same 30 draws, tempco bench at tt, schematic) split the slope's sigma of 9.9 uV/C as: the pnps alone 7.0 uV/C, the MOS devices alone 9.1 uV/C, the resistors alone 1.7 uV/C. The pnps change VREF's value little (0.47 mV sigma) but its slope much, because the kit ties each unit's XTI to its IS draw (xti = 5 (1 + mm_is)), and a single Q1 unit's XTI error, 0.011 at one sigma, bends VEB by about VT ln(T/T0) x 0.011 and the PTAT term by six times that. Fix: Q1 is two units and Q2 sixteen (1:8 kept) in a 5 x 8 array, which halves Q1's share of the variance (pnps alone 5.7 uV/C over the new draws); leg B is two 600/12 devices, the unit's W/L on 2.25 times its area (MOS alone 5.4 uV/C with B at four times its area; VREF's sigma 5.0 to 3.5 mV). With both, the slope's sigma is 7.9 uV/C and the box tempco over the 30 seeds 20.5 to 33.2 ppm/C (schematic; 20.5 to 43.2 before, other draws). R1 went from 137 and 133 to 141 and 137 units (Q1's VEB is 18 mV lower at half its current density) and R3 from 40 to 41 units.

Cost, on the extraction (`make signoff`): leg B's longer channel does not follow legs A and OUT (L = 8) across the process corners, so the box tempco at the skewed corners rose: 23.2 (tt), 24.2 (ss_cold), 28.2 (ff_hot), 35.0 (sf_cold) and 38.5 ppm/C (fs_hot), against 20.4 to 23.3 before; with B at one unit and the rest unchanged the schematic gives 25.7 at fs_hot (37.1 with B at 2.25 units, 34.0 with A made like B as well). B's gate adds about 7,000 um2 on VG: PSRR at 10 kHz fell from 52.8 to 47.9 dB (fs_hot), the loop's unity-gain frequency at ss_cold is 148 kHz (phase margin 58.9 deg, 54.6 before), and RDY came later (next note). Over the 30 seeds at tt the box tempco is 20.2 to 33.8 ppm/C (57.8 before) and sigma(VREF) 4.4 mV (4.1 before; the samples are redrawn by any change of the device count, so this pair compares two draws, not two designs).

Curvature correction across VA and VB
-------------------------------------
The planned correction (architecture, section 11.4) returns resistors R4a and R4b from VA and VB to a pnp Q3 on a flat mirror current. Its cost and its effect, on the schematic at tt over the 30 seeds (tempco bench; c2 is VREF's coefficient of VT ln(T/T0) in a fit c0 + c1 dT + c2 VT ln(T/T0), -2.83 without the correction; the OTA's offset gain is VREF's move per mV at its input, 7.4 without):

Attempt 1, before the changes of the note above: Q3 one unit on 0.5 uA with R4 = 55 units (201 k): c2 -2.50, sigma(VREF) 6.0 mV (5.3 without, same draws), offset gain 9.7; Q3 two units on 1 uA, R4 = 55 units: c2 -2.25, 6.1 mV, 9.8; Q3 one unit on 1 uA, R4 = 27 units (99 k): c2 -1.97, 6.7 mV, 12.2. Sigma passes the locked 6 mV before a fifth of the bow is gone.

Attempt 2, with Q1 at two units and leg B at 2.25 units: Q3 one unit on 0.5 uA, R4 = 55 units: c2 -2.48, sigma 4.3 mV (3.5 without); R4 = 27 units: c2 -2.48, sigma 5.1 mV, offset gain 11.8. Halving R4 buys no more correction. Cause, probed at R4 = 27 units: VA - VE3 carries 0.18 of VT ln(T/T0), not the 1 that the plan assumed. Q1's current is not PTAT here (1.40 times from -40 to 105 C, against 1.62 for T), and Q3's current is the mirror's 1/R(T) plus the R4 currents, which rise with temperature: the two VEBs bend nearly alike (c2 of VA -5.12, of VE3 -5.29).

Not built. What it would take, and the choice, are in the design review (S1). The stretch row tempco_mismatch_stretch and the targets of section 11.4 (5 ppm/C at tt, 30 for every seed) stay unmet with the bow in place.

VTS's sample kicked VREF
------------------------
Switching a discharged 5 pF onto VTS moved VREF by 0.22 to 0.27 mV (vts_load, tt and ss_cold, schematic) with VTS's cascode 40/2 and its gate on VCAS: the cascode's gate capacitance carried the 0.66 V step into VCAS and so into every leg. At 4/2 the move was 0.02 to 0.04 mV on the schematic, but 0.15 to 0.21 mV on the extraction, where VTS's route took 2.2 fF to VA, 0.7 fF to VB, 2.4 fF to VCAS and 0.9 fF to VG: a VTS riser beside VA's in the channel between the mirror and the OTA, and the mirror's own wiring at the cascode. Removing those four capacitances from the extracted netlist alone gave 0.04 mV. Fixes, each run on the extraction: the pnp's sensor unit moved to the far end of its row, so VTS leaves the array towards the right-hand channel; VTS runs on met4 over a met2 shield on VSSA along the bottom channel and up that channel; the cascode's gate on VSSA (dV then sits one VSG, about 1.1 V, up, which leaves MV 0.8 V at 2.0 V); then 0.09 to 0.12 mV, VB's coupling now through the OTA pair's gate bar along the OTA's bottom edge, within 3 um of the met4. A met3 plate on VSSA under VTS and over the OTA's bottom 6 um took the move to 0.044 to 0.061 mV at tt, ss_cold and sf_cold, against the row's 0.1 mV.

RDY later with leg B's area
---------------------------
Leg B's larger gate adds about 6,000 um2 to VG; the discharge then takes longer to pull VG down, and the release came 1 to 2 us later (10.9 us after a 1 us ramp at ss_cold). With the 15 um timing capacitor RDY rose 19.75 us after that ramp, against the row's 20 us (ramp_1us, ss_cold, extracted). The capacitor is now 13.5 um a side: 18.9 us there, and 16.9 us after PD at fs_hot, with VREF within 0.03% of its final value when RDY rises.

Start-up cycling below the supply range
---------------------------------------
In a slow supply ramp the start-up fired more than once. Probed on the extraction at f959086 with VDDA rising from 1.0 to 1.8 V in 800 us (ss_cold): N2 fell at VDDA = 1.365, 1.376 and 1.388 V, 11.5 us apart, and then once more at 1.576 V; at sf_cold it fell at 1.216 and 1.643 V, at tt at 1.035 and 1.331 V. Between the falls VG sat at the OTA's floor, 0.21 to 0.28 V, one native VGS under VA: the pair's output device cannot take VG lower, so below about 1.55 V (ss_cold) to 1.64 V (sf_cold) the mirror's VSG is too small for the core to hold its working current. The core then settles at 45 to 60% of it, below the start-up's release point (77%), and the charger refills N2. The discharge takes VG the last 30 mV that the OTA cannot, in weak inversion 1.8 times the current, the current passes the release point, N2 falls, the discharge stops, VG returns to the OTA's floor and the current collapses again: a relaxation of about 12 us, and VREF swings between 0.3 and 0.75 V meanwhile (`signoff sim` of a slow-ramp copy of ramp_1ms probing N2, S, VG, VCAS, NB, LG, the OTA's tail and RDY's nodes). Where the swing dies out N2 stays part way up (0.6 V at tt with VDDA at 1.3 V) and falls again once VDDA passes the core's need. The stall bench (benches/stall.sp), which holds VDDA at 1.2 to 1.5 V for 100 us and then raises it to the corner's supply in 1 us, found N2 falling twice at tt (1.2 and 1.3 V), ss_cold (1.4 V) and sf_cold (1.2 V); at fs_hot with 1.5 V the core ran during the stall, RDY rose, and the 1 us rise to 3.6 V took VREF 13.3% from final with RDY high (extracted, f959086).

The cure tried is a hold-off of the charger that keeps N2 at VSSA until VDDA passes about 1.6 V. Four forms were built; none is in the macro, and the rows stall_n2_falls and stall_rdy_err stay in signoff/pending.

- Attempt 1: RH (17 units of R_rep's resistor) from VDDA to a node H sunk by copies of the replica's native diode MN14, so that H = VDDA - c (VGS(MN12) - VGS(MN14)); that difference is 0.68 to 0.76 V over the five corners at -40, 27 and 105 C (one-device runs at 0.2 uA). A PMOS pair of 8:1, H against VSSA, drove a hold device on N2. In the 800 us ramp the hold released at 1.54 V (tt), 1.56 and 1.57 V at the cold corners and 1.63 V at fs_hot, but at 2.16 V at ff_hot: MN14 runs at VDS = VGS = 37 mV there, under 4 VT, and its copies at H carried 1.32 times its current. In the ramp's first 10 us the start-up also fired at VDDA of 1.0 to 1.13 V, before the replica had settled and the copies could pull H down.
- Attempt 2: the pair compared H with MN14's own gate Y, so that the copies match at the threshold, and a second input on X held while the replica lacked headroom. The cold corners and tt released once, at 1.54 to 1.67 V (fs_hot at 1.54 V after a first fire at 1.0 V), but at ff_hot H stayed pinned within 25 mV of Y from 1.1 to 2.1 V: near VDS = Y the copies are no current source, so H hardly moves with VDDA and the comparator never decides.
- Attempt 3: the sink from MP11's current through an NMOS mirror, an NMOS comparator on H, a native in series gated by X, and MIMs that start H low and the hold high on a ramp. It released at 1.32 (fs_hot) to 1.67 V (ss_cold), and every corner but ss_cold still fired at 0.9 to 1.1 V in the first microseconds of the ramp, where the starved sink leaves H near VDDA while the charger already fills N2.
- Attempt 4, drawn and extracted: no current copies. An NMOS diode P on half of MP11's current, two native followers of P at one current density (their sources F1 and F2 at 0.58 to 0.61 V over the five corners), RH (20 units) in F1's follower drain, and a PMOS pair comparing a third of F1 with 3/13 of F2, its output mirror copying the F2 side 0.8 times, so that an idle, starved or balanced pair holds; a trickle off X held while the pair lacked headroom, and a 1/1 NMOS took N2 to VSSA. On the schematic the start-up fired once in the 800 us ramp, at 1.61 to 1.66 V over the five corners, and at 1.47 to 1.73 V (sf_cold) and 1.48 to 1.75 V (ss_cold) over the 30 seeds; one ss_cold seed, at 1.48 V, let it fire below the core's need and N2 fell twice. Every stall row held at every corner, on the schematic and on the extraction (one fall of N2, RDY within 0.032% of final when high, wake at most 9.6 us after the last edge; `signoff sim signoff/amroc.toml stall`, extracted). Drawn under the start-up (254.7 x 37.6 um; amroc_core 404 x 406 um, from 404 x 377), DRC and LVS clean, it put 51 fF on X and 83 fF on N2 (37 and 69 fF before). On the extraction two met rows failed: RDY came 20.09 us after a 1 us ramp at ss_cold (t_rdy_ramp_1us, 18.89 us before), the hold waiting for X to settle before it lets the charger go; and in the 1 ms ramp at fs_hot the charger, which starts below 1 V at fast PMOS and 105 C, filled N2 to 0.75 V at VDDA = 0.55 to 0.97 V, where neither the pair nor the trickle can drive the hold, the hold-off then took N2 down with the core barely on, RDY's timer ran out, and RDY rose at 1.37 V with VREF at 0.05 V (rdy_early_ramp_1ms 93%). Two repairs were tried on the schematic. A buffered copy of the hold into RDY's timer and A2 holds kept RDY low through that case, but the pre-charge left VCAS discharged, and RDY rose with VREF 0.54% from final. A ramp hold (a MIM from VDDA into an NMOS diode, its 32 times copy on N2) made the 1 ms ramp fire at 1.61 to 1.66 V at every corner with rdy_early at most 0.15%, but it held N2 for microseconds after a 1 us ramp: RDY came up to 3.3 us later with 0.8 pF (23.6 us at fs_hot) and 1.7 us later at ss_cold with 0.2 pF. A hold-off that works needs a hold that acts from the charger's lowest supply, below 1 V at fs, 105 C, and a release that does not wait for the replica to settle after a fast ramp.

Met on the way to attempt 4, on the schematic:

- The hold-off's PMOS copies on X (first 4/8 and 4/4 devices) slowed X's fall after a 1 us ramp and with it the charger: RDY came 1.1 to 1.8 us later at every corner. Copies of 2/4 and a trickle of 0.5/8 cost 0.2 to 0.8 us (ss_cold after a 1 us ramp the most).
- A PMOS switch for PD in series between RH and F1's follower sat at one VSG under VDDA and was nearly off; the switches went to VDDA's end of RH and of F2's drain.
- HOLD started low on a ramp (a MIM to VSSA) to spare the ramp's wake, and the start-up fired at 0.9 to 1.1 V at every corner but ss_cold before the pair could decide; HOLD was then left to rise with the ramp through its PMOS drain's well, and the hold let go within 0.2 to 0.8 us of the replica settling.
- A MIM from X to PD, which kicks X down at a wake, took 3 us off RDY after a 1 us ramp, but on a running core X then lagged a supply rise and the charger refired: VREF peaked at 1.117 V in supply_step at ss_cold. Not kept.
- Hysteresis (a PMOS from the pair's tail into F1's tap, gated by HOLD) made the release snap in slow ramps but gave the core a second DC solution: the tempco bench's sweep alternated between 0.732 and 0.760 V at ss_cold (261 ppm/C) after gmin and source stepping failed. Not kept.
- With a 2/1 hold device, a 1 ms ramp at fs, 105 C crossed the threshold over tens of microseconds with the hold half on, N2 fell early and RDY rose with VREF 0.62% from final (rdy_early_ramp_1ms). The hold device went to 1/1; 1/4 could not hold N2 at 105 C, where HOLD reaches only about 1.0 V.

Mirror legs as series strings of one unit
-----------------------------------------
Leg B (two 600/12 devices) and legs A and OUT (800/8) move apart at the skewed corners (box tempco 35.0 ppm/C at sf_cold and 38.5 at fs_hot against 23.2 at tt, extracted). Both sizes sit in one model bin of the kit's 5 V PMOS (L 8 to 20.2 um; a 400/4 or 25/4 finger falls in the next, L 4 to 8 um), so the drift comes from the model's change with L inside the bin, not from a change of bin. Every leg was rebuilt on the schematic from one 400/4 unit in series-parallel, A and each OUT unit 2 x 2 and B 3 x 3, today's gate area on VG. VREF came out at 0.700 V and the box tempco at 144 to 153 ppm/C over the five corners (tempco, schematic; 115 to 167 ppm/C over the 30 seeds at tt). In the circuit at tt leg B carried 4.3% more than leg A. The kit's model lowers the current of a device whose source sits below its bulk by exp(-0.68 dV/UT) at 27 C (0.74 at -40 C, 0.60 at 105 C) and not by exp(-dV/UT), so the upper devices of a string are too strong: three in series carry 1.045 (-40 C), 1.043 (27 C) and 1.003 (105 C) times two-thirds of two in series, one device's runs at each temperature; L = 2 and L = 8 strings show the same. Not drawn. With one unit at equal W/L, a leg's area grows with the square of its string's height, so one L for every leg, B at 2.25 times A's area and today's gate area on VG cannot all hold. Identical legs, the other way to one unit (schematic, tempco at the five corners and 30 seeds at tt, ramp_1us and loop at ss_cold):

- every leg one 800/8 (25,600 um2 on VG): 20.5 to 25.7 ppm/C over the corners, 21.1 to 45.8 over the seeds, sigma(VREF) 5.8 mV, RDY 14.4 us after a 1 us ramp at ss_cold, phase margin 59.0 deg;
- every leg two 500/10 in parallel (40,000 um2): the same corners, 21.0 to 41.6 over the seeds, sigma 4.75 mV;
- every leg two 600/12 in parallel (57,600 um2): the same corners, 20.6 to 40.2 over the seeds, sigma 4.4 mV, RDY 18.9 us on the schematic (3.5 us less than the extraction gave for today's design), phase margin 72.7 deg.

Each trades the skewed corners against the spread over the seeds, sigma(VREF) or RDY's room after a 1 us ramp, so the legs stay as they are (B two 600/12, A and OUT 800/8).

PD current after a power-up in PD
---------------------------------
With PD high through a power-up, the macro drew 13 to 24 uA at 3.6 V and 105 C 100 us after a 1 us ramp (fs_hot 24.0 uA, tt 17.9, ff_hot 14.7, sf_cold 12.8), up to 11.5 uA after a 1 ms ramp, and still 5.2 uA 2 ms after the 1 us ramp at fs_hot, against the PD current row's 0.5 uA (pd_ramp, the five corners at 105 C, extracted at ec30def). The pd bench had missed it: it wakes the core and asserts PD on a running core, so the headroom comparator's output B1 is already high when PD rises. Cause: on a ramp XCB starts B1 at VSSA, and with PD high the comparator's tail is off, so only XPB2's leakage lifts B1, over milliseconds. Meanwhile XPS, gated by B1, is on against XKSP, which parks SHORT low: a path from VDDA to VSSA with SHORT at 0.2 to 0.3 V. Fix: XPBP, a 2/1 PMOS gated by PDB, parks B1 at VDDA while PD is high. On the extraction the current is then 0.017 to 0.062 uA at both readings and both ramps, the DC figure of the pd bench, and under 0.5 uA from 0.1 us after a 1 us ramp's end; the rows of the wake, pd, supply and stall benches give the figures that the README quotes from the sign-off run before the fix, to the digits quoted (`signoff sim signoff/amroc.toml` of those benches, five corners, extracted).
