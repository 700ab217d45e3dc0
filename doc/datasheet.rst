amroc datasheet
===============

amroc is a 0.75 V bandgap reference for the analog domain of a microcontroller, delivered as a hard macro in SKY130. It runs from one supply, VDDA, of 2.0 to 3.6 V over -40 to 105 C, and its output VREF feeds the ADC's reference buffer, the brown-out comparator and the flash read circuits. A second output, VTS, is a temperature sensor for the ADC's temperature channel. It starts by itself from any supply ramp and wakes from power-down, and has a 4-bit trim of its output level that your test program sets once per part.

This guide tells you how to connect it, what it does at each corner, how to trim it and what to watch when you integrate it. Every measured figure below comes from a run that the project's CI makes or from a make target whose output is recorded, and names that run and its source: the extracted layout, the schematic, the Verilog-A model, the logic simulator or the digital flow.

How it works
------------

The core is a current-mode bandgap. A wide-swing cascode PMOS mirror carries VEB/R1 + VT ln 8 / R2 in each of two legs, one with two pnp units (Q1) and one with sixteen (Q2), and a five-transistor OTA with a native NMOS input pair holds the two branch nodes equal. Two units of the leg current into R3 give VREF. Because R3 carries a current that is flat over temperature, VREF is set by the ratio of R3 to R1 and R2, all cut from one poly resistor unit.

::

    VDDA ─┬──────────────┬───────────────────────────────────────────────┐
      [PD logic]   [PMOS mirror: legs A, B, OUT (2 units), OTA bias, start-up feed]
      PD -> PDB     gates VG, cascodes VCAS     |A         |B          |OUT
                     ▲           ▲              VA         VB          VREF ── R3 ── trim segments ── VSSA
      [start-up]     │ discharge │              |  |       |  |        |            TRIM[3:0]
      replica -> charger -> N2 -> discharge     Q1 R1a    R2 R1b      your load
      (sources on a native diode fed by the core)          Q2 (16 units)   [VTS leg, 0.5 uA] -> QTS -> VTS
      [OTA, native pair] VA, VB -> OTA_OUT ══ joined inside the macro ══ VG

The start-up holds its charging PMOS at a fixed voltage below VDDA through a small replica, so the charge current does not grow with the supply, and it discharges the mirror gates onto a native diode that the core itself feeds. The discharge therefore fades as the core conducts, which limits the wake's overshoot. PD stops every current path from VDDA to VSSA and parks the bias nodes (the mirror and cascode gates, the OTA's tail and load gates, the start-up's nodes and the ready flag's comparator outputs) at a rail; the start-up wakes the core from that state and from any ramp of VDDA.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 10 18 60

   * - Pin
     - Kind
     - Level
     - Use
   * - VDDA
     - supply
     - 2.0 to 3.6 V
     - The only supply. Route it from the analog domain's supply; the macro has no supply of its own inside.
   * - VSSA
     - ground
     - 0 V
     - Analog ground, also the substrate and the pnp collectors.
   * - PD
     - input
     - 0 or VDDA
     - High powers the macro down. A CMOS input referred to VDDA: drive it from the always-on power controller at VDDA level, so it stays valid while the 1.8 V core domain is off. It is a gate only.
   * - TRIM3..TRIM0
     - inputs
     - 0 or VDDA
     - The trim code, TRIM3 the most significant bit. Levels referred to VDDA like PD, each a gate only. Drive them from the trim register through the always-on controller's level shifters. 1000 is the untrimmed code.
   * - RDY
     - output
     - 0 or VDDA
     - High once VREF is within 0.5% of its final value after a wake. Low while PD is high and from a supply ramp until the core has woken. Drive a level shifter's input into the always-on domain with it (50 fF in every bench).
   * - VREF
     - output
     - 0.75 V
     - The reference. Its source resistance is R3, about 150 kohm: load it with capacitance and gates only (up to 5 pF plus the 1 pF gate pair of the ADC's reference buffer, as every bench does), never with a DC current.
   * - VTS
     - output
     - 0.79 V at -40 C to 0.50 V at 105 C
     - The temperature sensor: the emitter voltage of one pnp on a 0.5 uA leg, about -2.0 mV/C. Source resistance VT / 0.5 uA, about 50 kohm. Connect it to the ADC's temperature channel; no DC load. VTS is not driven in power-down and does not fall to 0 V. See Temperature sensor.

The macro's pins are on metal at its edges: VDDA on met4, VSSA on met1, PD, VREF, RDY, VTS and TRIM3..TRIM0 on met2. The loop between the OTA and the mirror is closed in metal inside the macro.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - VDDA
     - 2.0 to 3.6 V, any ramp from zero (1 us and 1 ms are the benches' cases)
   * - Temperature
     - -40 to 105 C
   * - Load on VREF
     - up to 5 pF plus 1 pF of gates, no DC load; the vref_peak rows hold at 5 pF plus 1 pF, and less load raises the peak
   * - Load on VTS
     - the ADC's sampling capacitor, 5 pF through its channel switch (1 kohm in the benches), no DC load
   * - PD, TRIM3..TRIM0
     - 0 V or VDDA, with edges of 10 ns or slower through 1 kohm (the benches' drive)

The figures below are judged at five corners of process, supply and temperature: tt (typical, 3.3 V, 27 C), ss_cold (slow, 2.0 V, -40 C, high resistors), ff_hot (fast, 3.6 V, 105 C, low resistors), sf_cold (slow PMOS, fast NMOS, 2.0 V, -40 C, low resistors) and fs_hot (fast PMOS, slow NMOS, 3.6 V, 105 C, high resistors). Rows that say so use 30 fixed-seed mismatch samples at tt. `make crossings` runs the same rows at seven more corners where these ranges cross.

Electrical characteristics
--------------------------

The tables are generated by `make datasheet` from the sign-off runs of `make test` (what CI runs; here .ci/run on a clean clone of 6790b39, the commit that added the pd_ramp bench and the PD park of the ready flag's comparator output, on the circuit and layout of aa67f3e otherwise, the commit that added VTS, made Q1 two pnp units and gave mirror leg B 2.25 times its area) and from the recorded output of `make crossings`, run on the design before the stall bench and that park. Each row gives the specification's limit, the worst value over its corners and samples, the corner of that worst value, its source and the run. Rows not yet met or not yet measured stay in the table with their status; signoff/pending lists them.

.. include:: datasheet_figures.rst

Typical curves
--------------

All curves are from the extracted layout of amroc_core in the sign-off run of signoff/amroc.toml, at the five corners. They are drawn by scripts/plot_datasheet.py (`make datasheet`).

.. image:: datasheet/vref_temperature.png
   :alt: VREF against temperature at each corner

.. image:: datasheet/wake.png
   :alt: VREF after PD falls and after a 1 us ramp of VDDA

.. image:: datasheet/loop_gain.png
   :alt: loop gain and phase of the OTA loop at each corner

Wake and power-down
-------------------

After PD falls, or after VDDA has ramped from zero, VREF rises after a dead time while the start-up charges and releases the mirror, then settles. The wake rows give the time to within 0.5% of the final value, counted from PD's fall or from the end of the ramp, at a held trim code. During a slow ramp the core follows the supply and is settled when the ramp ends. With 5 pF plus the 1 pF gate pair on VREF, the highest VREF after every kind of wake is at most 0.80 V at the five corners (the vref_peak rows). It exceeds 0.80 V after PD falls at sf, 105 C (0.811 V at 3.6 V and 0.827 V at 2.0 V in the pd_ramp bench, extracted), and with a lighter load on VREF: with 1 pF alone it reached 0.856 V after PD falls at ss_cold (a copy of the wake_pd bench with that load, extracted). A PD pulse as short as 0.2 us on a running core re-arms the start-up (the short-pulse rows).

Wait for RDY before you use VREF at its full accuracy. RDY rises after a delay that the macro times from the start-up's release, and the rows check at every corner, and over the 30 seeds after PD, that VREF is then within 0.5% of its final value (within 0.10% in the sign-off run on the extracted core, after a power-up with PD high at sf, 105 C) and that RDY rises within 20 us of PD's fall or of the end of a ramp (18.9 us at worst, after a 1 us ramp at ss_cold). RDY falls within 5 ns of PD rising and stays low in power-down.

RDY watches the start-up and the core's headroom, not VREF itself. It falls in a supply dip that stops the core or takes its headroom (a dip to 1.2 V at every corner, and to 1.8 V at the -40 C corners) and rises again only once VREF is back within 0.5%: 5.6 to 12.8 us after VDDA's return, with VREF then within 0.05% (supply_dip, extracted, the five corners). Through a dip to 1.8 V at tt and at 105 C, and through the supply steps described below, it stays high while VREF moves by up to 12%; the brown-out comparator must allow for that excursion, which the supply-step section gives.

Below 2.0 V the macro is not specified, and a supply that lingers between about 1.2 and 1.6 V is a case to avoid. There the OTA cannot hold the mirror's gates low enough for the core to keep its current, so the start-up fires again and again, about every 12 us, and VREF swings between 0.3 and 0.75 V. RDY can pulse high meanwhile: in slow ramps it rose for 7 us at VDDA = 1.02 V (tt) and for 49 us at 1.22 V (sf, -40 C) with VREF 12 to 88% from its final value (design review, U1). In the stall bench it stays low at every corner but one: at fs, 105 C the core runs at 1.5 V and RDY rises, and a 1 us rise of VDDA from there to 3.6 V then moves VREF by 13% with RDY high, as in the supply steps below. Once VDDA reaches the specified range the macro wakes as after any ramp, with RDY within 20 us (the stall bench, `make signoff`, extracted). Trust RDY only while your supply monitor reports VDDA at or above 2.0 V.

With PD high the macro draws the PD current of the table (at 105 C, where it is largest), whether PD rose on a running core or was high through the power-up: after a 1 us ramp of VDDA with PD high the current is under 0.5 uA from 0.1 us after the ramp's end on, and through a 1 ms ramp it stays under 0.1 uA (pd_ramp bench, extracted, the five corners at 105 C). VREF is pulled to VSSA in power-down. A few inner nodes of the ready flag and the drains between two off devices are not driven in power-down and settle between the rails on leakage, with no path from VDDA to VSSA through them; VTS is one such node (see Temperature sensor).

Trim
----

R3 is a fixed string with four binary segments at its VSSA end, of 1, 2, 4 and 8 steps, each shorted by an NMOS switch whose gate is a TRIM bit. One step is nominally R3(1000)/328, 0.305% of VREF (2.29 mV); a switch that is on leaves a few ohm in its segment, so the measured steps are slightly smaller (the trim bench prints the smallest and largest at each corner as step_min_mv and step_max_mv). A set bit shorts its segment, so a higher code gives a lower VREF; 0000 is the highest and 1111 the lowest. The 16 codes span 15 steps, about 34 mV, against the untrimmed spread of the mismatch row.

The trim sets VREF's value at the test temperature and leaves its temperature slope in ppm/C as it was: R3 scales both terms of the current, so trimming R3 scales the whole VREF curve. The box tempco of a trimmed part is its untrimmed figure (the trim bench prints it at the chosen code as tc_trimmed_ppm).

Test procedure
~~~~~~~~~~~~~~

At 27 C and VDDA = 3.3 V:

1. Write code 1000 and measure VREF with PD low, once the wake has settled.
2. Compute code = 1000 + round((VREF - 0.750 V) / 2.2866 mV), clamped to 0000..1111.
3. Write the code and measure VREF again. Store the code in the option bytes.

.. image:: datasheet/trim_codes.png
   :alt: VREF against the trim code at each corner

The trim bench (benches/trim.py) runs exactly this on the extracted transistors, in one simulation that keeps its mismatch draw, at each corner and over the 30 seeds at tt. Its rows give the trimmed error, that the codes are monotonic at every corner's supply and temperature, the smallest and largest step, how far the switches' on-resistance moves VREF at code 1111 between the trim point and the ends of temperature and supply (budget 0.5 mV), and an off switch's leakage at 105 C (budget 1 nA).

The trim register
~~~~~~~~~~~~~~~~~

rtl/amroc_trim.sv is a 4-bit register for the always-on domain: on a rising clk edge with load high it takes data[3:0]; rst_n low clears it asynchronously to 1000. Its outputs reach TRIM3..TRIM0 through the always-on controller's level shifters, as PD does. It is synthesised with the kit's sky130hd cells through the stock OpenROAD flow (`make flow`), and its rows give the worst setup and hold slack at the slow and fast corners with a 5% derate, and the routed design's violations.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - the option-byte loader's clock (10 ns period in the flow's constraints)
   * - rst_n
     - input
     - asynchronous reset, low active: trim = 1000
   * - load
     - input
     - load data on the next rising clk edge
   * - data[3:0]
     - input
     - the stored code
   * - trim[3:0]
     - output
     - the code, to TRIM3..TRIM0 through level shifters

After a ramp from zero
~~~~~~~~~~~~~~~~~~~~~~

After power-on the register holds 1000, so VREF first settles untrimmed, within the untrimmed limits of the table; the flash read that fetches the stored code runs on that VREF. When the loader writes the code, VREF moves by up to 7 steps (about 16 mV, code 1111) and settles again. The trim_load bench simulates this on the extracted transistors with the register itself (through ngspice's d_cosim): VDDA ramps from zero in 1 us, the power-on reset holds the register at 1000 until 2 us, and the loader writes 1111 at 31 us. Its rows give VREF before the write, the move, and the settle to 0.5% of the new value after the write's clock edge (trim_load_settle).

.. image:: datasheet/trim_load.png
   :alt: VREF after a ramp, at code 1000 and after the write of 1111

Your loader must therefore write the code at least trim_load_settle before the first use of VREF that needs the trimmed value (the first ADC conversion, and the brown-out threshold at its trimmed accuracy). Until then, treat VREF as untrimmed.

Supply steps and dips
---------------------

VREF follows a fast step of VDDA only partly. Charge from VDDA and from the nodes that track it couples into the output leg and the two branch legs, and the OTA answers the legs' share within a few microseconds, so a 1 us edge moves VREF in the direction of the edge and then past its value the other way. The supply_step bench (VDDA from 2.0 to 3.6 V in 1 us and back, core settled) and the supply_dip bench (from the corner's supply down to 1.8 or 1.2 V in 1 us, 10 us there, back in 1 us) give the highest VREF after the first edge, the lowest VREF on a falling edge while VDDA is at or above 2.0 V, and the settle after the last edge. The table of figures lists them. VREF is back within 0.5% of its final value within 10 us of the last edge at every corner, but a 1 us rise lifts it above 0.80 V and a 1 us fall takes it below 0.735 V. These rows are not met and are listed in signoff/pending, with the attempts to meet them in the design notes (doc/failures.rst).

What this means for you:

- Give VDDA edges of 10 us or slower where the brown-out comparator or the ADC uses VREF during the edge. The error scales with the edge's rate (about a third of the 1 us figure at 3 us).
- The brown-out comparator should not trust VREF during the first 10 us after a fast supply edge, or should filter its decision over that time.
- A dip to 1.2 V at tt and at the -40 C corners stops the core; it then wakes again by itself as after a supply ramp. At 105 C the core keeps running through such a dip.
- RDY falls in a dip to 1.2 V at every corner and rises again once VREF has settled: wait for it again after such a dip. It stays high through the steps and through a dip to 1.8 V at tt and 105 C (see Wake and power-down).

Temperature coefficient over mismatch
-------------------------------------

The box tempco of a single part is set by its mismatch as much as by its corner. Over the 30 fixed-seed samples at tt the sign-off run gives 20.1 to 33.3 ppm/C on the extracted layout (median 24.5), 6 of 30 above 30 ppm/C; the five corners give 23.2 (tt), 24.2 (ss_cold), 28.2 (ff_hot), 35.0 (sf_cold) and 38.5 ppm/C (fs_hot). About 20 ppm/C of every figure is the curvature of the pnp's VEB, which this release does not correct. The rest is VREF's slope: over the seeds it spreads with a sigma of about 8 uV/C (schematic), from the mirror's legs and from the pnps, whose model ties each unit's XTI to its IS, and the box figure grows about 1.3 ppm/C for each uV/C of slope beyond the curvature's 20 ppm/C. At the skewed process corners (sf, fs) mirror leg B, which is longer than the other legs to cut its mismatch, moves against them, which is why sf_cold and fs_hot read higher. Read the figures as: every one of the 30 samples within the specification's 60 ppm/C, the highest by 26 ppm/C; the 30 ppm/C of the typical part a stretch figure that a few parts in 30 miss. The trim does not change a part's tempco, since it scales VREF's whole curve.

Temperature sensor
------------------

VTS is the emitter voltage of one pnp (QTS, in the pnp array's ring, outside the matched group) fed by a 0.5 uA copy of the core's mirror current. It falls about 2.0 mV/C, from 0.79 V at -40 C to 0.50 V at 105 C. VTS is not driven in power-down and does not fall to 0 V: the leg's mirror device is off but leaks into QTS, which holds VTS above VSSA (0.19 V at 105 C, 100 us after a power-up with PD high, in a copy of the pd_ramp bench on the schematic at tt, ss_cold and fs_hot), and after PD rises VTS decays slowly. Read VTS only while PD is low.

**Conversion.** VTS follows VTS(T) = V27 + S (T - 27 C) + C g(T) with g(T) = (k/q) Tk ln(Tk / 300.15 K), Tk = T + 273.15 K, and C = -6.23 for every part. A straight line through two points misses VTS by several millivolts at -40 C, since the leg's current is not proportional to absolute temperature; the fixed C removes that bow. Calibrate each part at two temperatures, 27 C and 105 C (at the supply it will run at), solve the two equations for V27 and S, store them, and convert a reading by solving VTS(T) = reading for T (a few Newton steps from T = 27 + (reading - V27) / S converge to 1e-9 C). With this conversion the temperature error over -40 to 105 C is at most 0.028 C at the five corners (row vts_error, `make signoff`, extracted) and 0.022 C over the 30 seeds at tt (the sign-off run of f959086 on the same circuit; the seeds now run in `make crossings`); the error is the conversion's against the simulator's temperature, not including the ADC.

**Supply.** VTS rises about 1.5 mV per volt of VDDA (0.8 C/V), since the leg's mirror device sees VDDA less one VSG across it. Calibrate at the supply the part will use, or correct with 1.5 mV/V (the model's vts_b).

**Sampling.** VTS's source resistance is VT / 0.5 uA, about 50 kohm at 27 C and 65 kohm at 105 C, and the leg can only charge the ADC's sampling capacitor at 0.5 uA. The vts_load bench switches 5 pF through 1 kohm onto VTS, once from 0 V and once from VDDA: the sampled voltage is within 0.1 C of VTS 5.4 to 9.4 us after the switch closes from 0 V (ss_cold the slowest) and 0.8 to 1.8 us from VDDA. **Give the temperature channel a sampling time of at least 10 us.** VREF moves by at most 0.061 mV meanwhile (sf_cold; row vts_load_vref at most 0.1 mV, `make signoff`, extracted), so the ADC may sample VTS while it converts against VREF.

Integration notes
-----------------

- Drive PD and TRIM3..TRIM0 at VDDA level from the always-on domain. A level between the rails makes the inputs draw current and, for a TRIM bit, leaves its switch half on.
- Load VREF with capacitance and gates only. A DC load on VREF draws from R3's 150 kohm and moves VREF.
- Keep switching nets away from VREF on your routing; VREF's node is high impedance.
- The wake figures are at a held trim code. A code change on a running part moves VREF within trim_load_settle; the register's bits change within nanoseconds of each other against VREF's time constant of about 1 us, so no intermediate code is seen.
- VREF can exceed 0.80 V while it rises (see Wake and power-down): a brown-out comparator or flash read that uses it before RDY must allow for that.

Model
-----

model/amroc.va is a Verilog-A model of the macro with the same pins, for chip-level simulation, compiled with OpenVAF (`make model`). It gives VREF(T, VDDA, code), VTS(T, VDDA) in the form of the conversion above, the supply current awake and in power-down, and the wake as a dead time followed by a first-order settle; its RDY marks VREF entering its band, so it rises before the transistors' RDY, whose timer waits longer. Its parameters are fitted to the extracted transistors at each corner by the model bench, whose rows give its agreement with the transistors; model/parameters.md lists every parameter and a .model card for each corner (`make model-table`). The model does not represent the wake's overshoot: the vref_peak rows are transistor figures. The model's VTS is 0 V in power-down, which is not the transistors' behaviour (see Temperature sensor).

Layout
------

.. image:: layout_amroc.png
   :alt: the drawn macro

The macro is one hard block; its size is the area figure of the sign-off run of signoff/amroc_top.toml. Both the core and the top are DRC clean with the kit's rules and match their schematics in LVS.
