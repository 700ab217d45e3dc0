Design failures
===============

Each note gives what failed, its cause and the fix. Figures are from the schematic, in runs of `signoff sim` on the bench named, unless a note says otherwise.

Native pair at L = 25 um
------------------------
The first OTA pair (nfet_05v0_nvt, 64/25) stopped ngspice at the first operating point with "pdits is negative". The kit's native model has no valid parameter set at that length. The pair is now 80/20, the same 1,600 um2.

Native at VGS = 0 as the replica's current source
-------------------------------------------------
A native NMOS with its gate on its source was the first choice for the replica's flat current. At 1 V across it, a 10/2 device gives 0.3 nA at ss, -40 C and 390 nA at ff, 105 C (single-device runs at each corner). The charger current, and with it the release point, would spread by more than 1,000 times. The replica is now a VGS/R cell: MN12's gate-source voltage less a native diode's across R_rep, about 0.2 uA at any VDDA.

Replica stacked on the charger's diode
--------------------------------------
The first VGS/R replica put the PMOS diode MP11, a native follower and MN12's VGS in one branch. Worked from the single-device runs, that stack needs about 2.1 V at sf, -40 C, above the 2.0 V supply. The fix moves MP11 into its own branch, fed through the native mirror MN14 and MN15 from the bottom of R_rep, so no branch holds more than one gate-source voltage and a saturation voltage.

First resistor set
------------------
R1a = 62, R2 = 6, R3 = 19 units of 7.9 kohm gave VREF = 0.785 V at tt and a box tempco of 42 ppm/C with its peak near 0 C (tempco bench, tt). One R3 unit was 5% of VREF, too coarse to centre it. The unit is now 3.66 kohm, with R1a = 138, R1b = 134, R2 = 13 and R3 = 40 units: 0.749 V and 25.5 ppm/C at tt.

Discharge sized on VDDA
-----------------------
With N2 charged to VDDA and plain discharge devices, the discharge pulled VG down to S within 0.4 us at tt. The core current reached 40 times its working value before the pull-down released N2, and S rose to 0.60 to 0.65 V at tt, ff_hot and fs_hot, above the 0.55 V that the review set (wake_pd, all corners). The fix is a diode MN17 from N2 to S: N2 settles one VGS above S, and the discharge devices mirror the charger at 100 to 1, about 20 uA at any VDDA. S now peaks at 0.20 to 0.31 V.

Slow N2 and ringing replica
---------------------------
With 50/2 discharge devices N2 carried 0.6 pF and took 2 us to reach its level from the 0.2 uA charger, and the charger current rang by about 20% (wake_pd, ss_cold). The discharge devices are now 50/1, and a capacitor on B sets the replica's dominant pole.

Replica undershoot after PD
---------------------------
With 0.8 pF on B and B parked at VDDA, A also rose to VDDA in PD. On wake MN12 pulled B to 0.25 V, and the 0.05 uA pull-up then took 25 us to bring it back, so the charger fell to 10 nA and the start-up released at 35 us (wake_pd, ss_cold, t_wake 30.6 us). PD now also parks A at VSSA and cuts MN11 at VDDA, and B carries 0.2 pF. t_wake at ss_cold is 10.6 us.

Weaker discharge
----------------
A trial with 25/1 discharge devices (10 uA) and a pull-down releasing at 30% reduced the overshoot (release_pct 60 to 200%) but raised t_wake at sf_cold from 11.9 to 17.1 us, too close to the 20 us limit (wake_pd, five corners). It was reverted.

Replica dead after a fast ramp
------------------------------
With PD held low, B starts at 0 V after a supply ramp and has no pull-up until the replica conducts; the natives alone took about 10 us to start it, and ramp_1us gave t_wake = 22.9 us at tt. The capacitor on B is now split, half to VSSA and half to VDDA, so a ramp lifts B to about half of VDDA. ramp_1us is now 7.1 to 13.6 us over the corners.

Weak release at ff_hot
----------------------
At ff_hot the charger carries 0.40 uA and the first pull-down (2.2/4) only 0.5 uA, so XMN5 sat at the edge of saturation, N2 at 0.14 V, and the discharge devices leaked 4.4 nA each into VG (loop bench, ff_hot, where the OTA's gain fell to 37 dB). XMN5 is now 4/4, twice the charger at ff_hot.

Release after the overshoot (open)
----------------------------------
The pull-down on NB follows the core current with a delay, while the discharge moves VG at about 0.5 V/us. The start-up releases N2 after the core current has overshot its working value: release_pct is 114 to 400% over the five corners (wake_pd). The wake rows are met with 40% margin, but a release between 30% and 90% of the working current is not, and stands in signoff/pending.

Bench load coupled to VDDA
--------------------------
The first benches modelled the ADC buffer's 1 pF gate pair as PMOS gates with source, drain and well on VDDA. That couples VDDA straight into VREF and set the PSRR at about 41 dB (psrr, tt). The load is now two nfet_g5v0d10v5 gates (18/10, 1.0 pF at 0.75 V by an AC run) to VSSA.
