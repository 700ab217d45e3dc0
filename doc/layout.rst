Layout: the blocks' floor plans
===============================

Each block of amroc is drawn by one klayout.db script in layout/, run by `make gds`; amroc_core.py places and wires the blocks and amroc.py closes the loop in the macro top. This guide gives each script's floor plan, wiring and pins, as the script draws them.

The macro top (layout/amroc.py)
-------------------------------

::

    amroc (cells/amroc.spice), the macro top: amroc_core with its loop closed in metal.

    amroc_core brings OTA_OUT and VG out side by side on met2 at its right edge; here both run on to a
    met3 strap beside the core, so the drawn macro cannot ship with its loop open. The user's ports are
    labelled on the core's own pins: VDDA (met4), VSSA (met1), PD, VREF, RDY, VTS and TRIM3..TRIM0 (met2,
    right edge; RDY, VTS and the trim pins where the core puts them).

The core (layout/amroc_core.py)
-------------------------------

::

    amroc_core (cells/amroc_core.spice): the blocks placed and wired, drawn with klayout.db.

    Floorplan (um, origin at the lower left; 404 um wide, the drawing not to scale):

        +--------------------------------------------------------------+  y = 370
        | VG ->+---------------+  VC  +---------------------------+ TRIM|
        | LC   |               |      |   res_array (trim band)   |  RC |
        |  NB  |    mirror     | VB   |   (VA, VREF, VB at left)  | E2  |
        |  S   |  (legs, OTA   | VREF +---------------------------+     |
        |  VG  |  bias, MS, MV)| VA        +-----+ pnp_array  (E2 up,   |
        |      |               | VCAS      +-----+  E1 down, VTS right) |
        |      |               | PDB  +---------------------------+ LG  |
        |      |               |      |            ota            | NB  |
        |      +---------------+      +---------------------------+ PD  |
        |  VTS on met4 over a VSSA shield, to the right channel     VTS |
        |  bottom channel: ten met2 tracks, VG in the middle over its shield |
        | +----------------------------+  pin field   +-----------------+ |
        | |          startup           |  (met3       |       rdy       | |
        | +----------------------------+   risers)    |                 | |
        |                                [pd_logic]   +-----------------+ |
        +--------------------------------------------------------------+  y = -3.9

    Wiring: met2 runs horizontally, met3 vertically, with via2 at every turn, so two nets cross only on
    different layers. The left channel LC takes NB, S and VG down from the mirror's left and top pins; the
    channel VC between the mirror and the right-hand blocks takes VA, VB and VREF up to the resistor array
    and the OTA's inputs, and VCAS and PDB down; the right channel RC takes the OTA's outputs down. VG runs
    over an N-well strip tied to VDDA along its whole route to the core's pin, so its wire capacitance goes
    to VDDA (the PSRR note in the design failures). VA, VB and VREF stay in VC and the upper tracks, away
    from S and N2 (inside the start-up) and from the start-up's pin field.

    The ready flag rdy sits at the bottom right, its top level with the start-up's, and reaches 3.9 um below
    the other blocks, so the core's bottom edge lies there. VA, VREF, VG, NB, VCAS, PD and PDB come down to
    its top edge on met3 risers from the bottom channel (VA, VCAS and PDB run on along their tracks to them);
    N2 leaves the start-up's right edge on met2 and enters rdy's left edge after a met3 jog beside the PD
    inverter's PDB riser; VDDA crosses from the start-up's top rail to rdy's on met1; RDY runs on met2 to the
    core's right edge, below the other pins.

    TRIM3..TRIM0 leave the resistor array's right edge on met2, from its trim band under its top rail,
    and run straight on to the core's right edge above the end of E2's riser, far from VA, VB and VREF.

    VTS leaves the mirror's bottom edge on met3, turns onto met4 at y = 69 (between the bottom channel
    and the mirror and OTA) and runs right to x = 400.5, up to the pnp array's VTS pin (its right-hand
    side, the block turned by 180 degrees) and on met2 to the core's right edge. Under the met4 a met2
    strip on VSSA runs from the mirror's VTS pin to the right-hand VSSA ring, and a met3 plate on VSSA
    covers the OTA's bottom 6 um (its pair's gate bars): a 5 pF sample switched onto VTS from 0 V swings it
    by 0.66 V, and VA, VB, VCAS and VG must not see that (doc/failures.rst, "VTS's sample kicked VREF").
    The pnp array's VSSA strap leaves its right-hand side 4 um below its top, clear of VTS.

    Supplies: VSSA is a met1 ring round the core, joined by met1 to each block's VSSA rail or ring; VDDA is
    a met4 trunk along the left edge, joined to each block's VDDA rail by a via stack (met1 to met4) at a
    place that the block leaves free of met2 and met3. Ports, labelled on metal: VDDA (met4), VSSA (met1),
    PD, VREF, RDY, VTS, VG and OTA_OUT (met2) at the right edge, VG and OTA_OUT side by side so that the top
    cell joins them; TRIM3..TRIM0 (met2) at the right edge near the top, at a 0.5 um pitch.

Mirror (layout/mirror.py)
-------------------------

::

    amroc mirror: the wide-swing cascode PMOS mirror (cells/mirror.spice), drawn with klayout.db.

    Floor plan, bottom to top, all PMOS in one N-well inside an n-tap ring (VDDA), all inside a p-tap ring (VSSA):
      bottom strip  NCB (the cascode-bias sink, the block's one NMOS) under the N-well
      band X        MT (4 x 20/2) and its dummies, CT (4 x 20/4), CS (2 x 20/2), MCB (8/16), MPC and MPG (2/1);
                    right of them the temperature sensor's leg: MV (8 x 20/8 between dummies) and its cascode
                    CV (2 x 20/2)
      bands C1, C2  MS (2 x 4 x 20/8 with dummies) on the left; the cascodes CA, CB, CO1, CO2 (8 x 25/4 each)
                    as islands of two fingers sharing a drain, C1 "C D A B B A D C", C2 "A B C D D C B A",
                    a dummy island at each end, at the right end of the band
      bands L0..L7  the legs as pairs of fingers sharing a drain, nine pairs a row: MA, MO1, MO2 (32 x 25/8
                    each) in three pairs either side, mirrored about the row's centre ("A C D", "C D A",
                    "D A C", "A C D" on the left, rows L4..L7 repeating L3..L0), and MBa with MBb (48 x 25/12
                    together) in the three middle pairs of every row, a band that straddles the array's
                    vertical centre line; every leg has the same fingers in each row, so all four share the
                    array's centre.  A dummy finger (25/8) at each row end
    Every band sits between two n-tap strips (no diffusion is 15 um from a tap), its sources reach the tap strip
    below in li and met1, its gates join in a poly bar above with a met1 strip on it.  Drains go by via1 to met2
    buses over the channels; the legs' drains go down to the cascodes on four met3 trunks at the right; VG is one
    met2 trunk at the left, over the N-well, and a met2 bus along band X to MPG's drain and MV's bar.  CV's bar
    takes VCAS from band X's VCAS bus; its drain VTS goes down on met3 to the bottom edge.
    Pins (um, from the block's lower left; the block is 201.22 x 292.18): VDDA (met1, top rail), VSSA (met1,
    bottom rail), VG (met2, top, x 4.5..5.5), VA, VB, VREF (met3, bottom, centred at x 60.0, 61.6, 63.2), VTS
    (met3, bottom, x 158.64..159.24), NB and S (met3, left, centred at y 11.06 and 14.06), VCAS and PDB (met2,
    right, centred at y 4.66 and 24.525).

OTA (layout/ota.py)
-------------------

::

    amroc ota: the five-transistor OTA with its native input pair (cells/ota.spice), drawn with klayout.db.

    Floor plan, bottom to top, everything under one HVI (thick-oxide) marker:
      VSSA rail     p-tap strip with a wide met1 rail on the bottom edge; it is also the bottom side of the
                    natives' guard ring
      pair band     M1 (A) and M2 (B), 2 x 20/20 each, one row "D A B B A D" inside a p-tap guard ring (VSSA):
                    A and B share the source strips (T) between them, the two B fingers share OUT, the A fingers
                    drain into the outer strips (D1); the dummies' strips are both on D1 and their gates on VSSA,
                    so each dummy is shorted.  INP reaches the A gates on a met1 bar below the row, INN the B
                    gates on a bar above it; both leave on met2 at the left edge.
      right of it   the tail M5 and the NB diode M6 (5/2 each, sharing a VSSA source strip) and the park switch
                    M7 (1/1); T comes over the pair on met2, NB and PD leave on met2 at the right edge.
      load band     M3 (A) and M4 (B), 8 x 40/8 each, one row of drain-sharing finger pairs "A B B A B A A B"
                    (a common centroid) with a dummy finger at each end, in an N-well inside an n-tap ring
                    (VDDA); the sources and the dummies go up to the ring's top side, which is the VDDA rail on
                    the top edge; the active gates join in a poly bar below the row (D1).
    Drains run on met2 buses over the channels; D1 and OUT rise from the pair to the loads on two met3 trunks
    right of the guard ring and leave on met2 at the right edge, away from INP and INN on the left.
    Pins: VSSA (met1, bottom), VDDA (met1, top), INP and INN (met2, left), PD, NB, OUT, D1 (met2, right).

Start-up and PD inverter (layout/startup.py)
--------------------------------------------

::

    amroc start-up (cells/startup.spice) and the PD inverter (cells/pd_logic.spice), drawn with klayout.db.

    startup, bottom to top:
      VSSA rail      met1 over a p-tap strip along the bottom edge
      replica R      R_rep as 16 res_high_po units (0.35 x 200) lying side by side, long side horizontal; each
                     unit joins the next at its head in li (a serpentine), A and Y leave at the left heads
      p-tap strip    VSSA met1; with the side columns it closes the p-tap ring round R and round the NMOS
      channel N      met2 tracks of the NMOS sources and drains (one track a net), met1 stubs down to them
      NMOS band      the natives MN11, MN14/MN15, MN10 first (under LVTN), then MN10S, MN9/MN18, MN16, MN12,
                     the discharge row (MN6 8 x 4/2, MN7 6 x 4/2, MN20 2 x 4/2 on shared S sources), then
                     N2's devices MN17, MN5, MN8, MN19 (6 x 4/1) together at the right; diffusions aligned
                     at the top, gates in a poly bar above
      p-tap side     li only (the gate stubs cross it); with a p-tap column (li) right of MN10 it closes the
                     natives' own ring
      channel G      met2 tracks of the gate nets; VREF at the bottom, N2 and X at the top, away from it
      N-well         n-tap ring (VDDA): its bottom side in li, its top side under the VDDA rail
      PMOS band      MP15, MP14/MP13, MP12, then MP16, MP11 and MPCHG as one row on shared VDDA sources;
                     gates in a poly bar below the diffusion
      channel P      met2 tracks of the PMOS drains
      VDDA rail      met1 over the n-tap strip along the top edge
      XCA, XCK, XCB  the three 10 x 10 MIMs at the right, over the N-well, beside the PMOS band
    Nets that meet in two channels rise on a met3 strap in a gap between NMOS rows.  Pins on met2 at the right
    edge, each at the end of its own track: S, LG, VCAS, VG and N2 (channel N; N2 for the ready flag's
    timer), VREF, PD, PDB, NB (channel G); VDDA and VSSA on the met1 rails.  The switching nodes stay short:
    X at the natives, N2 on a track of its own between the discharge row and MN19 (no neighbour track along
    it), S along its sources and out; VREF is the bottom track of channel G, seven tracks below N2, and runs
    from MN19 to the edge over no switching track.

    pd_logic: one 5 V inverter, NMOS over the VSSA rail, PMOS under the VDDA rail, a shared vertical gate; PD on
    met2 at the left edge, PDB on met2 at the right edge.

Ready flag (layout/rdy.py)
--------------------------

::

    amroc ready flag (cells/rdy.spice), drawn with klayout.db.

    Bottom to top:
      VSSA rail     met1 over a p-tap strip along the bottom edge
      channel N     met2 tracks of the NMOS sources and drains (one track a net)
      NMOS band     the natives (headroom pair, VA's device) under LVTN in their own p-tap ring, then the
                    CT clamp and resets, the timer's NMOS mirror and A2's holds, the second stages, the NB
                    copies and the output NOR's NMOS; diffusions aligned at the top, gates in poly bars above
      channel G     met2 tracks of the gates of the NMOS band and PMOS band 1; VA and VREF at the bottom,
                    eight tracks from N2
      N-well        n-tap ring (VDDA)
      PMOS band 1   the charge and tail copies with their cascodes, the timer pair (eight fingers on CT, one
                    on VSSA), WAIT's pull-ups, B1's PD park; gates in poly bars below the diffusion
      channel P1    met2 tracks of band 1's drains and band 2's gates
      PMOS band 2   the headroom comparator's mirror, SHORT's pull-up and the NOR's series PMOS, N2B's
                    pull-up; gates below, facing channel P1
      channel P2    met2 tracks of band 2's drains
      VDDA rail     met1 over the n-tap strip along the top edge
      XCT .. XCD    the timing MIM, WAIT's MIM to VDDA, B1's to VSSA and K's to VDDA at the right, over PMOS band 1 and
                    channel P1; their
                    bottom plates land on the VSSA and VDDA tracks of channel P1, their top plates reach CT and
                    WAIT in channel G on met4
    A net in several channels rises on a met3 strap left of the MIMs.  The timing capacitor's w and l are read
    from cells/rdy.spice, so that a new delay is a one-line change there.  Pins: VG, VCAS, NB, VREF, VA, PD
    and PDB on met3 at the top edge (straps from channel G); N2 on met2 at the left edge; RDY on met2 at the
    right edge (channel N); VDDA and VSSA on the met1 rails.

Resistor array (layout/res_array.py)
------------------------------------

::

    res_array: the core's resistors and R3's 4-bit trim, as one array of res_high_po units (w 1.41, l 14.67).

    Five rows of 69 unit bodies at one pitch (1.89 um), long side vertical. Each row holds 67 places
    and one dummy at each end: 335 places for R1a (141 units), R1b (137), R2 (13) and R3's fixed part
    (40), and four spares. R3 (8 a row) and R2 (3 in rows 0, 2 and 4, 2 in rows 1 and 3) sit at places
    mirrored about the row's centre; R1a and R1b fill the rest, alternating unit by unit (A B A B ...;
    row 4 is row 0 turned about the array's centre, rows 1 to 3 are mirrored about their own centres
    with A at both ends). That interleave gives 142 R1a places and 140 R1b places. The four spares,
    dummies, are the places round R2's centre unit (row 2, column 34, the array's centre): an R1a
    place above and below it, an R1b place each side. Three places beside them change strings
    (column 33 of rows 1 and 3 to R1a, column 32 of row 2 to R1b), which sets 141 and 137 and keeps
    every string's centroid exactly at the centre of the array (columns count from the left dummy, 0;
    A is R1a, B R1b, 2 R2, 3 R3, . a spare):

        column  29 30 31 32 33 34 35 36 37 38 39
        row 3    A  B  A  2  A  .  B  2  A  B  A
        row 2    A  3  B  B  .  2  .  A  B  3  A
        row 1    A  B  A  2  A  .  B  2  A  B  A

    Rows run as a serpentine (row 0 left to right, row 1 right to left, ...); each string is
    joined in series head to head, alternately at the top and bottom heads.

    Trim band (a sixth row, under the top rail): 25 units at the same pitch and orientation from the
    array's first column, a dummy at each end and R3's 23 trim units between, VSSA end first: R3t0
    (8 in parallel), R3t1 (4), R3t2 (2), R3t3 (1), R3s (8). In this order each segment node is one
    run of neighbouring heads on one side (bottom: r3_b0, r3_b2, r3_fixed; top: VSSA, r3_b1, r3_b3),
    joined by met1 across the heads. Right of them the four switches XSW0, XSW1, XSW2, XSW3, one
    island each of fingers up to 12.5 um wide (30, 15, 8 and 5; L 0.5), in a p+ tap ring (VSSA) under HVI; each
    finger's gate goes up to a poly bar with contacts and a met1 line, the gate line of that switch.

    Wiring: a head is licon slots, li and mcon up to met1 (as the kit's generator draws it); a via
    takes it up to a short vertical met2 stub, which crosses the channel between rows to the string's
    met1 track. Links run on met1 tracks in the channels, crossings on met2 (stubs, and the jumpers
    in the side gutters where a string leaves a row at its bottom head). A switch's strips join two
    met2 buses over its fingers; the bus of a node whose heads face up (r3_b3, r3_b1) rises on a stub
    to the top channel, that of r3_b2 and r3_b0 falls to channel 5 below the band, and XSW0's VSSA
    strips go down to the ring. R3's fixed string ends (r3_fixed) in channel 5, which carries it to
    R3s (up the right gutter: with 8 units a row the string leaves row 4 at its bottom head). A p+
    tap ring with met1 on it (VSSA) surrounds the array; the dummies' heads join the ring, the spare
    places' through channels 1 to 4, and the trim row's right dummy the switches' ring.

    Pins: VA, VB, VREF on met2 at the left edge (channel 0), E2 on met2 at the right edge, VSSA on
    the bottom met1 rail; TRIM3..TRIM0 on met2 at the right edge, from the top channel, where each
    runs on its own track from its switch's gate line. VA, VB and VREF stay at the bottom left, away
    from the trim.

pnp array (layout/pnp_array.py)
-------------------------------

::

    pnp_array: the 2:16 bandgap pnp pair as a common-centroid block in a 5 x 8 array
    (5 rows, 8 columns), with the temperature sensor's unit in its outer ring.

    The inner 3 x 6 block: Q1's two units (E1) on its two centre places, the sixteen
    Q2 units (E2) round them; both share the block's centre. The outer ring of 22
    places: QTS (VTS) at the left end of the centre row, outside the matched block,
    and 21 dummies (E = B = C = VSSA). Every unit is the kit's fixed cell
    sky130_fd_pr__rf_pnp_05v5_W3p40L3p40, copied unchanged from the kit's GDS.

    Placement (column 0..7 left to right, row 0 at the bottom; D dummy, T QTS):

        row 4   D  D  D  D  D  D  D  D
        row 3   D  Q2 Q2 Q2 Q2 Q2 Q2 D
        row 2   T  Q2 Q2 Q1 Q1 Q2 Q2 D
        row 1   D  Q2 Q2 Q2 Q2 Q2 Q2 D
        row 0   D  D  D  D  D  D  D  D

    Pitch 6.44 um: the units' N-wells (bases) then stand at the 1.27 um minimum
    spacing and their p+ collector rings abut, so the array shares one substrate tap
    grid. A p+ guard ring merges with that grid round the array, under a 2 um met1
    VSSA ring on the block's four edges. Bases are strapped to the collector grid in
    li; each dummy's emitter reaches the nearest side of the VSSA ring in met1.
    Active emitters take a via1 array up to a met2 pad.
    E2: a met2 ring through the fourteen Q2 emitters on the 3 x 6 block's edge, with
    a stub from its left and right sides to the Q2 unit beside Q1 in the centre row,
    leaving on the block's vertical centre line to a pin on the bottom edge.
    E1: met2 across Q1's two pads, met3 from its middle to a met2 pin on the top edge.
    VTS: met2 from QTS's pad to a pin on the left edge; in the core the block is turned by 180
    degrees, so VTS faces the core's right-hand channel, away from VA, VB and VG.

    Block 54.78 x 35.46 um. Pins: E1 met2 (26.39, 33.46)-(28.39, 35.46) on the top
    edge; E2 met2 (26.39, 0)-(28.39, 2) on the bottom edge; VTS met2
    (0, 16.73)-(2, 18.73) on the left edge; VSSA met1 (52.78, 16.73)-(54.78, 18.73)
    on the right rail.

    Run as  $PYTHON_EXE layout/pnp_array.py  to write build/gds/pnp_array.gds.

MOS finger rows (layout/mos.py)
-------------------------------

::

    Rows of thick-oxide (5 V) MOS fingers for the amroc layout scripts, drawn as plain klayout.db shapes.

    Devices (kind -> model):
        "pfet" -> sky130_fd_pr__pfet_g5v0d10v5   p+ diffusion (PSDM) in an N-well, under HVI
        "nfet" -> sky130_fd_pr__nfet_g5v0d10v5   n+ diffusion (NSDM) and HVNTM, under HVI
        "nvt"  -> sky130_fd_pr__nfet_05v0_nvt    as nfet, plus LVTN over the row (native; L >= 0.9 in the models)

    row(cell, kind, x, y, w, gates) draws one horizontal row of vertical gate fingers, all of width w (the
    diffusion runs from y to y + w), left to right from x.  gates lists the fingers' lengths; the string "|"
    breaks the diffusion there (two islands GAP apart).  A source/drain strip of width `strip` lies at both
    ends of every island and between every two fingers; each strip gets a licon column and local
    interconnect, and (metal=True) an mcon column and a met1 column.  The poly of every finger runs from
    y - ext[0] to y + w + ext[1].  The row draws its own source/drain implant (and HVNTM, LVTN); the caller
    draws HVI over the whole region, the N-well of PMOS, taps, gate bars and wiring.

    It returns a Row: row.gates[i] and row.strips[j] are (x0, x1) in um, row.y0/row.y1 the diffusion's
    bottom and top, row.m1[j] / row.li[j] the (x0, y0, x1, y1) of strip j's met1 and li columns.  Strip j
    lies left of finger j within an island, so a caller interleaves devices by choosing which fingers and
    strips it wires to which net (common centroid: pairs of fingers sharing a drain strip).

    The module's other functions draw what the rows need round them: box (a rectangle in um), tap (a contacted
    tap strip), poly_contact, via1, via2.  Rules used (sky130 periphery, MV where stricter): licon 0.17/0.17,
    diffusion enclosure of licon 0.04 (0.06 one way), licon to gate 0.055, li 0.17 enclosing licon 0.08,
    mcon 0.17/0.19 with met1 enclosure 0.06, via 0.15/0.17 with met1/met2 enclosure 0.085, via2 0.2/0.2,
    MV diffusion width 0.29 and spacing 0.30, poly past diffusion 0.13, implants 0.125 round diffusion.
