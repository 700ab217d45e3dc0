Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it, working cases by hand from the kit's model cards. Their findings R1 to R8 are below, each with the case that fails, its severity, the fix, and the test or run that covers it now. A second reading of the plan and the specification later raised cases C1 to C3, and the review after the first circuit raised C4 to C8. No requirement was eased for any of them. C5 to C7 concern the 4-bit trim and its register, and C8 the Verilog-A model. The plan's second release (supply transients, a ready flag, noise, curvature correction, a temperature-sensor output and the integrator's views) had the same review, whose findings are S1 to S5, and two repairs found in the measurements before it, T1 (the tempco's spread over mismatch) and T2 (the start-up's hold). The review after the second release's first landing raised U1 to U6; U1 to U3 are below. Those marked open are not built yet.

The design runs quoted here come from `make review-runs` (review/r1.toml, r2.toml, r5.toml and r6.toml, run by `signoff sim` with review/review_post.py; output in review/results.txt with the command of each run), `make margins` (review/margins.txt), `make crossings` (review/crossings.toml, output in review/crossings_table.md and review/crossings_mismatch.txt), `make cvg` (review/cvg.txt) and `make test` (`signoff run` on each configuration in signoff/). The review runs and the margins simulate the schematic, and so do the figures of R1 to R8 and C2, taken before the core was drawn; since then `make test`, `make crossings` and `make cvg` simulate amroc_core's extracted layout, and figures from them are marked extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 26 9 29 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Wake at ss_cold and sf_cold. With an enhancement diode at S, S sits 0.8 to 0.9 V up when cold, so the discharge cannot pull VG far enough to turn the 1.2 V PMOS mirror on, and the core hangs near 0.1 V.
     - blocker
     - MN10 is a native diode with a PD-gated enhancement device in series. The discharge current is mirrored from the charger (clamp MN17), so S stays at 0.16 to 0.30 V during the discharge at every corner.
     - wake_pd, ramp_1us, ramp_1ms and wake_pulse at every corner print s_v, and the vref rows hold there. R1 run (sf, -40 C, VDDA 1.6 to 2.4 V, schematic): N2 falls at every supply from 1.7 V up (not at 1.6 V, where the core stays at 0.40 V), and the core is within 1% of its 2.4 V value from 1.9 V up (VREF 0.7356 V at 1.8 V, 0.7438 V at 2.0 V), with S at most 0.227 V.
   * - R2
     - Release inside the dead zone. Below about 55% of the core current the pnps carry under 1 nA, both branches look like R1, and the sign of VA - VB is set by mismatch; a release there can leave the start-up half on.
     - blocker
     - R1b is R1a less 4 units (e = 2.9%), so VA > VB below the working point and the OTA raises the current there by construction. R2 and R3 re-centre VREF.
     - R2 run, VG forced at every corner (schematic): Q1 passes 1 nA at 23 to 52% of the working current, the discharge XMN6 is at half its core-off current at 23 to 40%, and N2 falls through half its core-off value at 56 to 71%. start_mismatch (30 seeds at tt) and the 30 seeds at sf_cold and fs_hot (crossings) all wake to 0.729 to 0.755 V. The release window is a separate open case (C2).
   * - R3
     - PD at 105 C, 3.6 V. With the replica cut at its VDDA side, X drifts down and the charger drives the parked N2: 0.3 uA at once and up to 12 uA later.
     - major
     - PD parks X and B at VDDA and A at VSSA, cuts the replica at its VSSA end and MN11 at VDDA, and parks N2, S, NB, VG and VCAS.
     - pd bench at every corner, 105 C, 2.0 and 3.6 V: 0.019 to 0.061 uA against 0.5 uA; X sits within 1 mV of VDDA.
   * - R4
     - A strong-inversion OTA load puts the diode-side native drain below its source at ss_cold, and gives a 1 mV systematic offset at 3.3 V.
     - blocker
     - The load runs at the mirror's current density (320/8 at 1 uA against 800/8 at 2.5 uA), so the diode-side drain sits at VG.
     - Every bench prints VDS - VDSAT of the OTA devices and the mirror. Loop bench: native pair 0.20 V (sf_cold) to 2.4 V, loads 0.67 V and up, tail 0.22 V and up, mirror 95 mV (ss_cold) to 204 mV; the 30 seeds at sf_cold keep the mirror above 115 mV. Since the cascode bias carries the NB current (S4), `make margins` gives the mirror 0.22 to 0.34 V and the cascodes 0.85 V and up (review/margins.txt).
   * - R5
     - Mirror mismatch under-counted about five times: leg A against leg B acts through VREF/2 + S, about 0.77 V per unit of current error.
     - blocker
     - Mirror units of 800/8 (6,400 um2), each its own instance; gate area on VG about 34 pF by an AC run.
     - vref_sigma: 4.8 mV over 30 seeds at tt on the extraction and on the schematic (limit 6). R5 run: leg B 1% wider moves VREF by -11.2 mV at tt, 1.4 times the plan's -8 mV, through a 1.5% drop of the core current.
   * - R6
     - The plan's VEB and resistor ratio gave 0.767 V and about 47 ppm/C at tt.
     - major
     - One 3.66 kohm unit throughout: R1a 138, R1b 134, R2 13, R3 40 units; later R1a 137 and R1b 133, which put the nominal slope at the box optimum (T1).
     - At 138 units: vref_tt 0.7487 V; tempco 24.9 to 29.5 ppm/C over the five corners (extracted, with the trim at 1000). At 137 units: 0.7519 V at tt, 20.4 to 23.3 ppm/C (`signoff sim signoff/amroc.toml tempco`, extracted). R6 run at tt (schematic): R1a and R1b at -2%, 0 and +2% of their resistance give 30.7, 25.8 and 44.8 ppm/C and 0.7570, 0.7486 and 0.7404 V.
   * - R7
     - The skewed corners were read backwards, so the worst headroom and release cases never ran.
     - major
     - Locked corners sf_cold (2.0 V, -40 C, res low) and fs_hot (3.6 V, 105 C, res high).
     - Every row runs at both. The worst wake from PD is at fs_hot (14.5 us) and the least native-pair margin at sf_cold (0.20 V).
   * - R8
     - Non-dominant poles near the unity-gain frequency: 43 to 51 degrees at ss_cold.
     - major
     - Unity-gain frequency below a third of the lowest non-dominant pole, through the large VG capacitance; the pair was halved to 40/20, which halves the capacitance on VA and VB.
     - pm row: 55.2 degrees at ss_cold to 61.4 on the extraction (signoff run signoff/amroc.toml); unity-gain frequency 85 to 223 kHz on the schematic.
   * - C1
     - The macro would ship with its OTA loop open: only amroc_core is drawn, and OTA_OUT and VG are joined only in cells/amroc.spice.
     - major
     - The top cell amroc is drawn (layout/amroc.py): amroc_core brings OTA_OUT and VG out side by side at its right edge, and the top runs both onto one met3 strap; only VDDA, VSSA, PD and VREF are labelled in it.
     - signoff/amroc_top.toml: DRC clean and LVS matched against cells/amroc.spice (where LOOP joins OTA_OUT and VG), and the row wake_pd_top simulates the extracted top through its drawn loop at tt, ss_cold, ff_hot and fs_hot.
   * - C2
     - A release at 10% of the core current leaves the OTA about 80 us to finish the wake, and a short PD pulse that leaves VG partly parked may not re-arm the start-up.
     - major
     - The pull-down sits on NB, which a keep-alive from the replica holds near its threshold, so the release follows the core current. A wake case with PD pulses of 0.2, 1 and 4 us is a row (wake_short_pd).
     - wake_short_pd: 6.6 to 11.5 us over the five corners, 12.6 us at worst at the crossing corners. With the overshoot repair (C4) the clamp fades the discharge as the core conducts, so N2's fall now comes at 77 to 123% of the working current in a wake (wake_pd, ramp_1us) and no longer marks the end of the discharge; the 30 to 90% window has left signoff/pending, and the vref_peak and wake rows judge the case directly.
   * - C3
     - A model whose target is V0 + b1 (VDDA - 3.3) gives a settled VREF with VDDA at zero, so a ramp shows no wake-up.
     - major
     - model/amroc.va gives zero target and zero supply current below v_start, the supply at which the transistors' VREF enters its 0.5% band in a 1 ms ramp (1.23 to 1.82 V over the five corners, extracted), and its wake counts only while VDDA is above v_start and PD is low.
     - tests/test_model.py: the compiled model's operating point at VDDA = 0 gives 0 V and 0 A, and at 3.3 V the settled VREF; after a 1 us ramp VREF reaches 10% one dead time after VDDA passes v_start. The model bench (`signoff sim signoff/amroc.toml model`, extracted) compares the model's wake after 1 us and 1 ms ramps from zero with the transistors' at every corner: 0 us after the 1 ms ramp for both, and 8.8 to 14.6 us (model) against 8.3 to 14.6 us after the 1 us ramp.
   * - C4
     - The wake overshoots: at 2089e28 VREF peaked at 1.02 to 1.21 V after PD fell, 1.31 V (tt) and 1.41 V (sf_cold) after a 1 us ramp, and 1.76 V after a 0.2 us PD pulse at tt, with the core current at 1.8 to 2 times its final value; no row looked at the peak.
     - major
     - The waveforms showed the discharge already stopped at 43 to 82% of the working current; the OTA's load gate, parked at VDDA, kept its source side off for 2 to 3 us after the release, so it only sank VG. The discharge now takes the load gate LG down with VG (MN20), the pull-down MN5 is 2.4/2 so the release leaves the OTA little to do, and the VCAS discharge MN7 is 24/2 so a short PD pulse cannot leave the cascodes off while VG falls (doc/failures.rst: the overshoot and the short pulse).
     - Rows peak_wake_pd (five corners and 30 seeds), peak_short_pd, peak_ramp_1us, peak_ramp_1ms. Schematic, after the repair: worst 0.751 V over the five corners, 0.757 V over the 30 seeds at tt. Extracted (`signoff run signoff/amroc.toml`, after the VG discharge went to 32:1 for the crossing ff, 105 C, 2.0 V): 0.752 V after PD, 0.764 V over the 30 seeds, 0.752 V after a PD pulse, 0.752 V after a 1 us ramp; `make crossings`: 0.752 V at the five crossing corners, 0.763 V over 30 seeds at sf_cold and fs_hot. With the trim (15d594d): 0.752 V after PD, 0.757 V over the 30 seeds at tt, and 0.758 V over the crossings' seeds. The planted fault tests/faults/discharge_source.patch (discharge sources on VSSA, in the schematic and the layout) fails peak_wake_pd: 1.18 V at ss_cold on the extraction (the faults check of `make crossings`; 1.41 V before the 32:1 change).
   * - C5
     - The trim pins could not reach the switches: the plan gave TRIM[3:0] to the top only, while the switches sit in the resistor array inside amroc_core, so their gates would float there and LVS would not object.
     - major
     - TRIM3..TRIM0 are ports of res_array, amroc_core and amroc, drawn as met2 pins at the core's right edge and labelled on the top. Every bench ties them to code 1000 through 1 kohm (TRIM3 to VDDA, so it follows a ramp) unless it sets the code itself.
     - LVS of amroc_core (10 ports, 456 devices) and of amroc (8 ports) in signoff/amroc_core.toml and signoff/amroc_top.toml. The trim bench drives every code through the pins on the extracted core at each corner: monotonic everywhere, steps 2.29 to 2.34 mV, and over the 30 seeds at tt (signoff run signoff/amroc.toml at 15d594d). A missing pin or a floating gate would leave a step at zero.
   * - C6
     - A register that resets to 0000 gives known outputs, so a reset test that fails only on unknown values passes it, and an unloaded part would sit 2.6% high.
     - major
     - The reset test (benches/logic/amroc_trim_reset_tb.sv, 104 checks) fails on an X or Z and on any value other than 1000 after reset with no load: at power-on, over 8 clock edges after the release, and after an asynchronous reset in mid-run with the clock stopped.
     - Row trim_reset_failures (0 of 104). The [[fault]] tests/faults/trim_reset.patch (reset to 0000) is caught by it in the faults check of signoff run signoff/amroc.toml: 21 of the 104 checks fail, and the d_cosim bench around the model fails too (VREF 8 steps high after reset).
   * - C7
     - After a ramp the register resets to 1000 and the loader writes the stored code later, from a flash read on the untrimmed VREF; a part two or more steps from 1000 then moves by more than the 0.5% band at a time that no bench bounds.
     - major
     - The wake rows are stated at a held code (1000). A whole-circuit bench on the extracted transistors with the register through d_cosim (benches/trim_load.py) ramps VDDA from zero in 1 us, holds the reset to 2 us and writes 1111 at 31 us. The datasheet gives the settle after the write and tells the integrator to write the code at least that long before VREF is needed trimmed.
     - Rows trim_load_before (0.7440 V at worst, sf_cold), trim_load_move (16.01 to 16.18 mV for 7 steps) and trim_load_settle (1.22 to 1.70 us, limit 20) at every corner (signoff run signoff/amroc.toml at 15d594d).
   * - C8
     - One first-order settle fitted to the transistors' 0.5% wake reaches half of VREF while the transistors are still near zero (replica, then discharge), so a chip-level run would see VREF valid about 3 us early.
     - major
     - A dead time, counted by a second ddt state while the macro is powered and awake, precedes the settle. The model bench takes t_dead as the longer of the transistors' times to 10% of final from PD and after a 1 us ramp (each timed from where the model starts counting), and tau so that the settle from t_dead enters the 0.5% band when the slower of the two does. With t_dead from the wake from PD alone, the model's wake after a 1 us ramp at ss_cold came 2.3 us before the transistors' (doc/failures.rst).
     - The model bench at every corner (`signoff sim signoff/amroc.toml model`, extracted; README, Model): the model's wake is never shorter than the transistors' from PD or after either ramp, and at most 2.6 us longer (fs_hot after a 1 us ramp; 2.4 us, ss_cold from PD, in `make model-table` with R1 at 137 units). Its VREF error one time constant after the dead time was up to 0.25 V at ss_cold from PD in the earlier run: the settle marks when VREF is valid, not its waveform. The overshoot is not in the model; the peak rows carry it as a transistor figure.
   * - S1
     - The curvature correction (R4a and R4b from VA and VB to a flat-biased Q3) shunts the OTA's input: at the R4 that cancels the bow (41 to 55 kohm) sigma(VREF) reaches 7.1 to 7.5 mV against the locked 6 mV, and the loop gain falls to 0.36 to 0.41 of today's.
     - blocker
     - Open: the correction is not built. The plain form was built on the schematic and measured (doc/failures.rst, "Curvature correction across VA and VB"): with Q3 one unit on 0.5 uA and R4 = 55 units (201 k) it removes an eighth of the bow (c2 -2.83 to -2.48) and raises sigma(VREF) by 0.8 mV and the OTA's offset gain from 7.4 to 9.6; at R4 = 27 units the bow is the same and sigma 1.5 mV up. Halving R4 buys nothing because VA - VE3 carries only 0.18 of VT ln(T/T0): Q1's current is not PTAT here, and Q3's carries the R4 currents. Rejected: the partial form (a sixth of the bow for a fifth of the sigma margin); the offset bought back with OTA area, which the review puts at seven times the pair's area for the full correction, the loop and wake rows to be rerun, and which does not make VA - VE3 curve as assumed either. Left: the curvature current into the OUT leg alone, from a replica of leg A, which needs its own PTAT-biased pnp and a current copy into VREF; not tried. The spread over mismatch, which sets a part's tempco more than the bow does, was reduced instead (T1).
     - Open; listed in signoff/pending. The figures of the two attempts: `signoff sim signoff/amroc.toml tempco --corner tt --samples 30 --schematic`, with c2 from a fit of the tempco data, and the offset gain from a 1 mV source at the OTA's input (schematic, tt).
   * - S2
     - RDY's delay after the start-up's release must be at least 11 us at fs_hot and at most 12 us at ss_cold, while a core-current copy charging a capacitor to a device voltage grows 1.2 to 1.4 times from hot to cold.
     - major
     - RDY has a block of its own (cells/rdy.spice, layout/rdy.py). After N2's fall a copy of the core current (1/200 of a leg, cascoded) charges a 15 x 15 um MIM, and a PMOS pair of 8:1 in weak inversion flips at n VT ln 8, a threshold that rises with temperature, so the delay tracks the loop's own settle instead of shrinking towards the hot corners. N2 or PD high resets the timer. A second comparator holds RDY low while VG sits below VREF or VA, where the OTA's output device has left saturation (the early part of a slow ramp, a dip), and resets the timer meanwhile; while RDY is low, a fast rise of VDDA resets it for the length of the edge (doc/failures.rst, "RDY early after a supply dip"). RDY is a NOR of the two and PD.
     - Rows t_rdy_* (<= 20 us) and rdy_early_* (<= 0.5% of final) on wake_pd, wake_pulse, ramp_1us and ramp_1ms at every corner and on wake_pd over the 30 seeds; rdy_off (<= 1 us) and rdy_low_pd in the pd bench. On the extraction (the clean-clone sign-off run of a822e2e, five corners): the delay after N2's fall is 8.2 us at tt, 12.1 us at fs_hot and 8.4 us at ss_cold; RDY rises 11.2 to 17.2 us after PD falls, 11.1 to 18.5 us after a 1 us ramp and 9.0 to 18.1 us after a PD pulse, and VREF is then within 0.05% of final (0.090% in a 1 ms ramp at ff_hot); RDY falls 2 to 5 ns after PD rises. A 16 um timing capacitor had left 0.15 us of room over the seeds at fs_hot after a 1 us ramp (`make crossings`); at 15 um RDY comes at most 18.6 us after any wake at the twelve corners of `signoff sim review/crossings.toml`. It adds 0.34 uA at 3.6 V, tt (idd bench on the schematic, with and without the block). After a dip to 1.2 V it rises again 6.3 to 13.9 us after VDDA's return, with VREF within 0.05% (rows supply_dip_rdy_rerise and supply_dip_t_rdy, also at the crossings).
   * - S3
     - VTS misses 1.5 C after a two-point calibration at -40 C: QTS's current is one power of T below PTAT, so a line through 27 and 105 C misses VEB by 8.3 mV (4.1 C).
     - major
     - VTS is built: QTS, one W3p40 unit in the pnp array's ring, on a 0.5 uA mirror leg (MV 160/8) with a cascode whose gate is on VSSA (doc/failures.rst, "VTS's sample kicked VREF"). The datasheet's conversion is VTS(T) = V27 + S (T - 27) + C g(T), g(T) = (k/q) Tk ln(Tk / 300.15 K), with one C for every part, -6.23, fitted at tt on the extraction (-6.20 to -6.26 over the five corners); V27 and S come from the two-point calibration at 27 and 105 C.
     - Rows vts_error (every corner) and vts_error_mismatch (30 seeds at tt), at most 1.5 C; vts_slope, -2.2 to -1.8 mV/C (benches/vts.sp). `make signoff`, extracted: the error is 0.017 to 0.028 C at the five corners and at most 0.022 C over the seeds; the slope -1.993 to -1.994 mV/C. VTS rises 1.5 mV per V of VDDA (the model bench's fit, vts_b), about 0.8 C/V, which the datasheet gives.
   * - S4
     - With the core settled, VDDA from 3.6 to 2.0 V in 1 us takes VREF to 0.59 V for several microseconds while N2 stays low, so RDY, which watches the start-up, stays high while the brown-out comparator trips 21% low; a 1 us rise lifts VREF to 0.82 V.
     - major
     - The cause was located by probing VG, VCAS, NB, LG and N2 against VDDA on the extracted core (doc/failures.rst, "VREF through a 1 us supply step"): charge from VDDA, VCAS and the cascodes' well into the OUT leg, VCAS lagging a fall by 140 mV behind a 0.4 uA bias, and VG's lag with the loop's answer to the same charge in legs A and B. The cascode bias now carries the NB current (8/16 diode, sink of the NB diode's size), which holds VCAS and gives the mirror 70 mV more VDS. Three further attempts are recorded there; none meets the sag row, so the peak and sag rows stay in signoff/pending.
     - Rows supply_step_peak, _sag, _settle and _vref, and supply_dip_peak, _sag, _settle and _vref at vlow = 1.8 and 1.2 V, at every corner (benches/supply_step.sp, benches/supply_dip.sp). On the extraction (`signoff sim signoff/amroc.toml supply_step` and `supply_dip`, five corners): the step peaks at 0.803 to 0.823 V and sags to 0.655 to 0.668 V (0.808 to 0.828 and 0.591 to 0.658 V before), VREF settles within 6.6 us of the last edge, and the dip to 1.2 V re-runs the start-up at tt and the -40 C corners. The peak and sag rows are not met.
   * - S5
     - VTS acquisition is slew-limited: from a discharged 5 pF, 0.5 uA takes about 8 us to reach 0.8 V at -40 C and about 10 us to settle to 0.1 C.
     - minor
     - The bench vts_load switches 5 pF (through a 1 kohm channel switch) onto VTS from 0 V and from VDDA; the datasheet gives its worst time to 0.1 C as the minimum sampling time. VREF must not move by 0.1 mV meanwhile (the ADC converts against it): the leg's cascode and VTS's route were changed for that (doc/failures.rst).
     - Rows vts_acquisition (at most 12 us) and vts_load_vref (at most 0.1 mV), every corner. `make signoff`, extracted: 5.4 to 9.4 us from 0 V (ss_cold the slowest), 0.8 to 1.8 us from VDDA; VREF moves 0.029 to 0.061 mV.
   * - T1
     - The tempco over mismatch is set by the slope's spread, not the curvature: 20.2 to 49.0 ppm/C over the 30 seeds at tt on the schematic (median 29.4, 14 of 30 above 30), and no row looked at it.
     - major
     - Rows tempco_mismatch (30 seeds at tt, max 60, gating) and tempco_mismatch_stretch (max 30, printed). The README and the datasheet give the distribution. R1 re-centred from 138 to 137 units (R1b 134 to 133): the nominal slope at tt went from +8.3 to -0.2 uV/C, to the box optimum, so the seeds spread about it. Then the spread itself: a run with one device class's mismatch at a time showed the pnps as large a source as the MOS devices (the kit ties each unit's XTI to its IS draw), so Q1 is two units and Q2 sixteen, and leg B has 2.25 times the area at the same W/L (doc/failures.rst, "The slope's spread: the pnps' share"); R1 is now 141 and 137 units.
     - tempco_mismatch in `signoff run signoff/amroc.toml`. review/tempco_seeds.txt (`signoff sim signoff/amroc.toml tempco --corner tt --samples 30`, at e471e02): 19.0 to 51.7 ppm/C on the extraction (median 29.4, 14 of 30 above 30) and 20.2 to 49.0 on the schematic. The clean-clone run of a822e2e, with the core unchanged but its samples redrawn, put one seed at 67.2 ppm/C (slope +47.8 uV/C). With R1 re-centred, `signoff sim signoff/amroc.toml tempco` gives 20.0 to 57.8 ppm/C over the same draws (extracted; 8 of 30 above 30), and the row is met with 2.2 ppm/C to spare. Sensitivity run (schematic, tt, a 1 mV source in series with one gate at a time): the slope moves -55.7 uV/C per mV of leg B's VT, +20.9 for leg A, +18.8 for each OUT unit, under 2 for any OTA device, so leg B carries about three quarters of the MOS devices' share of the slope's variance (sigma 10.9 uV/C). After the changes (`make signoff`, extracted): 20.2 to 33.8 ppm/C over the 30 seeds, 4 of 30 above 30; on the schematic the slope's sigma fell from 9.9 to 7.9 uV/C. The cost is at the skewed corners, where leg B's longer channel moves against the other legs: 35.0 (sf_cold) and 38.5 ppm/C (fs_hot), 20.4 to 23.3 before.
   * - T2
     - The start-up's hold is thin: once the core runs, the charger stays on (0.43 to 0.80 uA), held off N2 by MN5 and MN19; at ss_cold MN5 sinks 0.419 uA against the charger's 0.428 uA, and MN19 (gate at VREF, threshold 0.93 V cold) passes 8.6 nA, so a seed or ss at 105 C could leave the discharge partly on.
     - major
     - Every wake bench prints the settled N2 (n2_v). MN19 is 24/1 in place of 4/1, which takes the settled N2 at tt and the hot corners from 11 to 48 mV down to 4 to 20 mV; at ss_cold, where MN19 stays below its threshold, N2 settles near 60 mV. The row's bound follows the discharge devices' leakage at the corner's temperature (review/n2_leak.sp): 50 mV at tt and 105 C, where the three leak up to 1.05 nA (sf) there, and 0.15 V at -40 C, where they leak 11 pA up to 0.2 V.
     - Rows n2_settled (tt, ff_hot, fs_hot), n2_settled_cold (ss_cold, sf_cold) and n2_settled_mismatch (30 seeds at tt). `make crossings` runs the wake benches at ss, 105 C too; the rows name their corners, so there the figure is printed, not gated: N2 settles at 5.0 and 5.4 mV at ss, 105 C, 2.0 and 3.6 V, and at 62 mV at ss, -40 C, 3.6 V (extracted, at 91ebb6a and again at a822e2e). On the extraction (`signoff sim signoff/amroc.toml wake_pd`): N2 settles at 4 to 11 mV at tt and the hot corners, 17 mV at sf_cold and 52 mV at ss_cold (36, 22, 31, 43 and 64 mV before), and over the 30 seeds at tt at 30 to 46 mV before the change (schematic 9 to 14 mV after it).
   * - U1
     - A slow supply ramp at ss, -40 C passes 1.2 to 1.4 V: the start-up and the core cycle (N2 between 0.1 and 1.25 V, a period near 13.5 us, VREF between 0.27 and 0.73 V), and RDY rose for 7 us at VDDA 1.02 V (tt) and for 49 us at 1.22 V (sf, -40 C) with VREF 12 to 88% from final.
     - major, open
     - The mechanism was found by probing (doc/failures.rst, "Start-up cycling below the supply range"): below 1.55 to 1.64 V at the cold corners the OTA's output cannot take VG low enough for the core to hold its current, the core settles under the start-up's release point, and the discharge and the OTA's floor alternate. The cure tried is a hold-off of the charger below about 1.6 V. Four forms were built; the fourth, two native followers of one NMOS VGS compared through resistor taps, met every stall row on the extraction, but it delayed RDY after a 1 us ramp at ss_cold past 20 us and let RDY rise early in a 1 ms ramp at fs, 105 C, so it is not in the macro and the failing stall rows stand in signoff/pending.
     - Bench stall (VDDA to 1.2, 1.3, 1.4 or 1.5 V in 10 us, 100 us there, then to the corner's supply in 1 us) with rows stall_n2_falls (at most one fall), stall_rdy_err (VREF within 0.5% whenever RDY is high), stall_vref, stall_t_wake and stall_t_rdy at every corner, and its 1.3 V case over the 30 seeds at sf_cold in `make crossings`. With today's start-up N2 falls twice at tt (1.2 and 1.3 V), ss_cold (1.4 V) and sf_cold (1.2 V), and at fs_hot with 1.5 V RDY is high when the rise to 3.6 V takes VREF 13.3% from final; the vref, wake and RDY-time rows after the stall are met (figures in the README). Over the 30 seeds at sf_cold at 1.3 V (`signoff sim`, extracted) N2 falls once in 24 samples, twice in 4 and seven times in 2, and VREF is within 0.12% whenever RDY is high.
   * - U2
     - A VDDA hold-off that lands above 2.0 V at a cold corner or seed leaves every wake there dead, since the native pair at sf_cold stays saturated only above about 1.92 V, and the stall rows alone would pass a dead core.
     - blocker, on the fix of U1; open with it
     - Any hold-off is biased from the replica, releases at or below 1.8 V at ss_cold and sf_cold over the 30 seeds and holds to at least 1.5 V at every corner. The four attempts recorded for U1 show how each failed it: copies of the replica's native diode released at 2.16 V at ff, 105 C, where that diode runs under 4 VT; the follower form released at 1.61 to 1.66 V at the five corners and at 1.47 to 1.75 V over the 30 seeds at the cold corners (schematic), within the bounds, but one ss_cold seed released below the core's need.
     - The wake rows at every corner and over the seeds, and the stall bench's VREF and wake rows, which hold with today's start-up (no hold-off). The 1 ms ramp prints vdda_fire_v, VDDA where the start-up first fires, for a hold-off's rows.
   * - U3
     - Leg B (two 600/12) leaves legs A and OUT (800/8) at the skewed corners: box tempco 35.0 ppm/C at sf_cold and 38.5 at fs_hot against 23.2 at tt (20.4 to 23.3 before leg B changed).
     - major, open
     - Planned: every matched leg from one 400/4 unit in series-parallel at today's gate area. Built on the schematic, it put VREF at 0.700 V and the box tempco at 144 to 153 ppm/C, since the kit's PMOS model makes the upper devices of a string too strong (doc/failures.rst, "Mirror legs as series strings of one unit"). Identical legs of one unit (800/8, two 500/10 or two 600/12) bring the corners within 3 ppm/C of tt but raise the spread over the seeds (to 40 to 46 ppm/C), sigma(VREF) (4.75 to 5.8 mV for the smaller two) or RDY's time after a 1 us ramp (the largest). Not changed.
     - Rows tempco (every corner), tempco_mismatch and vref_sigma (30 seeds), t_rdy_ramp_1us. Today: 23.2 to 38.5 ppm/C over the five corners, 20.2 to 33.8 over the seeds and 4.4 mV (extracted, the clean-clone run of f959086's design).
   * - V1
     - Power-up with PD high: B1 starts low with its tail off, so XPS fights XKSP; 13 to 24 uA at 105 C, 3.6 V, for milliseconds.
     - major
     - XPBP parks B1 at VDDA in PD.
     - Bench pd_ramp, rows ipd_ramp_100us and ipd_ramp_2ms.
   * - V2
     - Documents said VREF never exceeds 0.80 V in a wake and VTS is 0 V in PD.
     - minor
     - Both claims narrowed to what the runs show.
     - pd_ramp's vref_peak; the datasheet.

The reviewers also checked and found sound the current budget and its growth, the mirror's PD leakage at 105 C, the VREF time constant, the natives' enhancement devices in PD, the supply currents taken from transients, and the sign-off CPU time. The current budget holds: 15.4 uA at 3.6 V and tt, and 1.012 for 3.6 V over 2.0 V at worst.
