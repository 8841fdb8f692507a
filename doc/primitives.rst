=========================
Layout primitives, SKY130
=========================

1 Design
========

Every primitive is a Python class in thinring/primitives. It places devices with Magic's sky130 device generators (``magic::gencell sky130::sky130_fd_pr__*``) and paints the wiring, taps and labels itself. MOSFETs are drawn with one finger each, and a wider device is built from repeated fingers that the primitive straps together. The device table holds nfet_01v8 and pfet_01v8 (L from 0.15 um) and pfet_01v8_lvt (L from 0.35 um, the generator's own least), which only the slicer's threshold inverter uses. Before a cell is drawn, each distinct device is drawn once by Magic in a probe cell and read back from GDS, so the routing lands on the generator's own metal1 shapes. The probe is cached in build/probe.

The routing of two-row cells (thinring/route.py) runs source and drain stripes on metal1 into a channel between the PMOS and NMOS rows and gate pads on metal1 into a channel outside each row. The tracks are metal2, and metal3 jumpers join the tracks of one net in different channels. Each row sits in its own tap ring on local interconnect, which the metal1 spurs cross freely. Devices are placed 0.6 um apart, and a channel that lists a net twice is refused.


Facing rows (``FacingRows`` in the same file) turn the gate pads of both rows towards one middle channel, which keeps short the wiring of logic in which every column is one gate net. A metal1 link joins the two pads of a column, and a drain link joins a PMOS and an NMOS stripe of one net that border the same gap between columns. Stripes of one net on both sides of a gap are bridged on metal1 beyond their outer ends, from the end of the left stripe, and a shorter right stripe runs on to the bridge. Supply stripes end on their own tap ring. Whatever is still apart is joined by metal2 tracks, in the middle channel for gates and drain links and in the outer channels for stripes, and the levels are assigned by the router. The tap rings have no side towards the middle channel, so the links cross no tap. Columns stand 0.2 um apart unless a block asks for more. A net that the rows leave in more than one piece and metal1 of two nets closer than 0.14 um are refused.
2 Primitives
============

The primitives and their parameters are listed below. A parameter outside its limit raises ``LayoutError`` naming the parameter and the limit, before any Tcl is written.

.. list-table::
   :header-rows: 1

   * - class
     - module
     - parameters
     - limits
   * - ``InjectionSwitch``
     - switch.py
     - w (per finger), l, fingers
     - w >= 0.42 um, l >= 0.15 um, both on the 5 nm grid, fingers a whole number >= 1
   * - ``LatchPair``
     - latch.py
     - nmos_w, nmos_l, pmos_w, pmos_l
     - as for nfet_01v8 and pfet_01v8
   * - ``GuardRing``
     - guard_ring.py
     - enclosed box, tap ("p" or "n"), width
     - box on the 5 nm grid, width >= 0.41 um
   * - ``Serpentine``
     - resistor.py
     - segments, length, model, or ``Serpentine.for_value(ohms, model, segments=None)``
     - segments 1 to 100, length 0.51 um to 100 um on the 10 nm grid, model res_xhigh_po_0p35, _0p69, _1p41, _2p85 or _5p73, ohms from one segment of 0.51 um to 100 segments of 100 um (section 2.1)
   * - ``MimArray``
     - capacitor.py
     - value, or w and l of the unit with rows and columns; dummies
     - w and l from 2 um to 30 um on the 0.01 um grid, rows and columns 1 to 8, value above 0 from one 2 um unit (9.30 fF) to the grid's units at 30 um (64 of them, 116.5 pF, when no grid is given), dummies True or False
   * - ``CurrentMirror``
     - mirror.py
     - model, w and l of a finger, ratio, pattern, fingers, dummies, guard, diode, sources
     - as listed in section 2.3

2.1 Serpentine
--------------

The serpentine draws equal straight segments side by side at a pitch of the width plus 0.27 um (0.62 um for res_xhigh_po_0p35, 1.68 um for res_xhigh_po_1p41). Neighbouring segments share their implant rings, and their heads are joined on metal1 alternately at the top and the bottom. ``draw(script, footprints, x, y)`` returns the metal1 heads of the two ends as "a" and "b" and the bounding box as "bbox". With an even count both ends are lower heads and face the same channel.

The value is counted with the model that sign-off simulates, sky130_fd_pr__res_xhigh_po in libs.tech/combined/continuous/models_resistors.spice of the kit, at tt and without its voltage coefficients. One segment of drawn width w and length l (both in um) has the resistance below, in ohms, where wb is the body width. ::

   R  = 2000 (l - 0.0592) / wb + 2 x 188.2 / (wb + 1.41)
   wb = w - 0.056 - 0.0672 max(0.69 - w, 0)

The first term is the body at 2000 ohm/sq and the second the two heads. The older model in libs.ref/sky130_fd_pr/spice (2000 ohm/sq on the drawn width and one head term rcon) reads up to 23 % low at 0.35 um and up to 4 % low at 1.41 um, so it must not be used to size a resistor for this flow. The value that Magic's generator reports (val, with 188.2 ohm for each head and no width loss) reads 15 % low for the 0.35 um serpentine of prim_resistor and is not used either. ``resistance()`` gives the nominal value of a drawn serpentine.

``Serpentine.for_value(ohms, model)`` tries every even count up to 100 and takes one segment only where two of the shortest would already exceed the value. For each count the segment length is rounded to the 10 nm grid, and the counts whose nominal value lies within 0.1 % of the request are kept. Of these the squarest block is chosen, taken as the count times the pitch wide and the length plus 4.56 um (heads, contacts and implant) tall. Short segments step coarsely on the grid, and below about twenty times the least value no count may come within 0.1 %. The closest count is then chosen, and the nominal error can reach 1 %. A given segment count is kept, and then only the length is chosen (the slicer's R1 is eight segments, so that its schematic stays readable), with the same limits and an error naming the count where no length within them reaches the value. ``error_pct()`` gives the nominal error of a serpentine made by ``for_value``.

The limits and their sources are listed below. A value, width, model, count or length outside them raises ``LayoutError`` before any Tcl is written.

.. list-table::
   :header-rows: 1

   * - parameter
     - limit
     - source
   * - model
     - res_xhigh_po_0p35, _0p69, _1p41, _2p85, _5p73
     - the widths of the kit's models (libs.tech/combined/rescap), each with its own generator in sky130A.tcl
   * - length
     - at least 0.51 um
     - the generator's lmin of 0.50 um (``sky130::sky130_fd_pr__res_xhigh_po_*_defaults``) draws the body 0.16 um shorter than l, and a 0.34 um body fails P+poly.1a (0.35 um) in Magic's rules
   * - length
     - at most 100 um
     - the project's bound, because ``sky130::res_check`` sets no maximum for poly resistors (its 29 um limit applies to diffusion resistors only)
   * - length
     - on the 10 nm grid
     - the body is drawn centred, and Magic extracts a length off the 10 nm grid rounded up (10.005 um as 10.01 um)
   * - segments
     - 1 to 100
     - the project's bound, so that a mistyped value is refused
   * - ohms
     - above zero, from one segment of 0.51 um to 100 segments of 100 um
     - the limits above

Note that ``res_check`` does not refuse a length below lmin but draws lmin and prints a message, so a generator call below the limit would pass unnoticed. The widths 0.35 um and 1.41 um are signed off in prim_resistor. Serpentines of the other three widths, of 0.51 um segments and of 100 um segments passed DRC (``signoff run --only drc`` on layouts outside the sign-off configuration), and the same run showed the P+poly.1a errors at 0.50 um. tests/test_resistor.py extracts a serpentine of every width with Magic. The least and greatest values for each model are given below.

.. list-table::
   :header-rows: 1

   * - model
     - least value (ohm)
     - greatest value (Mohm)
   * - res_xhigh_po_0p35
     - 3549.0
     - 73.74
   * - res_xhigh_po_0p69
     - 1606.2
     - 31.55
   * - res_xhigh_po_1p41
     - 802.1
     - 14.78
   * - res_xhigh_po_2p85
     - 412.2
     - 7.163
   * - res_xhigh_po_5p73
     - 212.0
     - 3.528

The MIM array places equal cap_mim_m3_1 units in rows and columns. Each unit is drawn by the generator on its own (``nx 1 ny 1``), because the generator's own array joins the plates only within a column. The plate limits are those of ``sky130::sky130_fd_pr__cap_mim_m3_1_defaults`` in $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tcl (wmin, lmin 2.00 um and wmax, lmax 30.0 um). ``sky130::cap_check`` clamps a side outside them with only a message on stderr, and its nx and ny have no limit. The generator centres the plate on the box, so a side off the 0.01 um grid would be drawn 5 nm larger than asked, and MimArray refuses it.

The units share one metal3 bottom plate, which is filled between them and extends 1 um below the lowest row as a strip for via2 landings. Each top plate is contacted by a metal4 stripe about 1 um wide in the middle of the plate (the generator's ``ccov``), and the stripe continues as a stub to a 0.5 um metal4 strap above its row. The straps meet in a metal4 spine left of the plate, which ends in a 1 um metal3 pad through via3. The pad is drawn 1.4 um from the nearest capacitor plate, because other metal3 must keep 1.34 um from it (Magic's metal3 to mimcap spacing, which also covers capm.2b_a of the KLayout deck). ``draw(script, footprints, x, y)`` places the array with its lower left corner at x, y and returns the rectangles below.

.. list-table::
   :header-rows: 1

   * - key
     - layer
     - contents
   * - top
     - metal3
     - pad of the top plate, left of the lowest row
   * - top_metal4
     - metal4
     - spine of the top plate
   * - bottom
     - metal3
     - strip of the bottom plate along the lower edge, clear of the capacitor layer
   * - bbox
     -
     - the array with its spine and pad

With ``dummies=True`` a ring of units of the same size surrounds the array. Each dummy's top stripe is joined to its bottom contact on metal4, so both of its plates are on the bottom plate's net, and LVS drops it as a shorted device.

The top plate is contacted by a stripe rather than by the generator's full metal4 plate because of the extraction. Magic's sky130A.tech orders the cap1 plane after every metal, so the MIM plate shields nothing, and the extraction counts metal4 over metal3 through it as wiring capacitance between the two plates. The model already holds that capacitance in camimc. With a full metal4 plate a 9.84 um unit gained 9.85 fF (4.9 %), and with the stripe it gains 2.92 fF.

2.2 Choice of grid
------------------

The value of a unit is C = camimc W L + 2 cpmimc (W + L), with camimc = 2.00 fF/um2 and cpmimc = 0.19 fF/um at tt ($PDK_ROOT/sky130A/libs.tech/ngspice/r+c/res_typical__cap_typical__lin.spice). W and L are the drawn sides plus m3_dw = -0.025 um, which the model ($PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_mim_m3_1.model.spice) adds to each side. ``MimArray.nominal()`` gives this sum over the units of the array, dummies left out, and ``requested`` holds the value that was asked for. The generator's own ``sky130::cap_check`` computes the same sum on the drawn sides (carea 2.00, cperi 0.19), which is 201.13 fF for a 9.84 um unit, 0.5 % above the model.

For a value alone, the grid is the first of 1 by 1, 1 by 2, 2 by 2, 2 by 3, 3 by 3 and so on up to 8 by 8 whose units at 30 um reach the value. The unit is then square, and its side is the solution of the equation for the value divided by the number of units, rounded to 0.01 um. When rows and columns are given with the value, the side is solved for that grid. The limit of 8 by 8 is the project's, because the generator sets none, and the largest array planned, the 4 pF loop filter capacitor, comes out as 2 by 2 units of 22.2 um. The rounding keeps the nominal value within 0.5 % of the request at 2 um units and within 0.1 % at 10 um units.

The sign-off simulation uses the kit's continuous models ($PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice), where a unit is 2.0 fF/um2 times (w + 0.15 um)(l + 0.15 um), with no perimeter term. This gives 0.61 % less than the arithmetic above for a 2 um unit, 0.26 % less at 9.84 um and 0.10 % less at 30 um.

2.3 Current mirror
------------------

``CurrentMirror(model, w, l, ratio, pattern, fingers=1, dummies=1, guard=True, diode=True, sources=(), segments=1)`` draws an interdigitated mirror of nfet_01v8 or pfet_01v8 fingers, each one nf = 1 device of w by l. The ratio holds one whole number for each branch, A, B, C and D in that order, and A is the input. A unit of a branch is ``fingers`` fingers, so the pattern must hold exactly ratio[i] x fingers of the letter of branch i. The pattern gives the fingers from left to right, one letter each, and a "/" starts a new row above the last. The test cell uses ``"BBABBBBABB"`` (1:4 with two fingers a unit, the two A fingers placed symmetrically about the centre of B), and ``"AACAABAA/AABAACAA"`` is a two-row 6:1:1 pattern with two fingers a unit.

The fingers stand 0.5 um apart between their diffusions, and ``dummies`` fingers at the same pitch are added at both ends of every row. Each dummy has its gate, source and drain on the source strap, which turns it off for either model. The gate pads of the active fingers are joined by a metal1 bar along the top of the row. The source stripes run down to a 0.3 um metal1 bar 0.14 um under the diffusion, except those of the letters in ``sources``, which are joined on their own metal2 track. This is meant for the charge pump, whose output devices have a switch on the source side. The drains of each letter are joined on a metal2 track of that letter. With ``diode=True`` the A drain stripes are extended up to the gate bar, and the A branch needs no track.

The tracks run across the row over the diffusion. Each is 0.32 um high (one via1 landing), the tracks are 0.46 um apart in pitch and centred on the stripes, and each track ends at its first and last via, because every femtofarad counts at nanoamp currents. The stripes are as high as w, so n tracks need w >= 0.46 n - 0.14 um (0.78 um for two, 1.24 um for three and 1.70 um for four). Stacked rows are placed 0.6 um apart, and their nets are joined so that each net has one pin. The source bars meet a metal1 spine 0.5 um left of the rows. The tracks run right to metal3 spines (0.34 um wide at a pitch of 0.64 um) in a column 0.5 um right of the rows, and the gate bars reach a metal2 spine beyond that column. For pfet_01v8 an n-well covers the rows. With ``guard=True`` a tap ring (p for nfet_01v8, n for pfet_01v8) of 0.5 um is drawn 0.34 um outside everything, and it is left to the caller to tie (``GuardRing.tie`` gives a metal1 landing).

With ``segments`` above 1, every finger (dummies too) is that many nf = 1 devices of w by l in series, and its segments are drawn one above the other in rows of their own at the same x, at the row pitch of stacked rows. The lowest segment carries the finger's source (the source bar or its own track) and the highest its drain (its track, or the gate bar for A with ``diode=True``). Alternate segments swap their source and drain stripes, so each series link is a 0.26 um metal1 strap that runs straight up from the drain stripe of one segment to the source stripe of the next, inside the finger and 0.14 um beside the gate pad. The links alternate between the right and left stripes. The gate pads of the lower segments are joined on a metal2 bar over the pads, because a metal1 bar would cross the links, and only the highest segment keeps the metal1 gate bar. Each dummy is a metal1 ladder of its stripes and filled pads from the source bar up. The own source tracks are on the lowest segment and the drain tracks on the highest, so the width limit below counts the tracks of the fuller of these two rows. The pins follow the rules of several rows even for one pattern row, and a pattern with "/" stacks each row's segments above those of the row below. A metal3 spine that meets a single track is lengthened to 0.72 um for the least metal3 area.

``draw(script, footprints, x, y)`` places the mirror with the lower left corner of its ring, or of its rows without a ring, at x, y. It returns the keys below. Each pin is free towards the edge given, so that it can be reached across the ring without crossing other metal of its layer, and ``devices()`` gives the device for the probe.

.. list-table::
   :header-rows: 1

   * - key
     - one row
     - several rows, or segments above 1
   * - g
     - metal1 gate bar, free towards the upper edge
     - metal2 spine on the right, free towards the upper and lower edges
   * - s
     - metal1 source bar, free towards the lower edge
     - metal1 spine on the left, free towards the left edge
   * - d
     - dict of letter to metal2 track, free towards the left and right edges, and to the gate bar for A with ``diode=True``
     - dict of letter to metal3 spine, free towards the upper and lower edges, and to the gate spine for A with ``diode=True``
   * - sources
     - dict of the letters in ``sources`` to their metal2 tracks, as for d
     - dict of the letters in ``sources`` to their metal3 spines, as for d
   * - ring
     - the ``GuardRing``, or None with ``guard=False``
     - as for one row
   * - bbox
     - the ring's outer edge, or the rows and their wiring without a ring
     - as for one row

The limits are listed below. A parameter outside them raises ``LayoutError`` naming the parameter before any Tcl is written.

.. list-table::
   :header-rows: 1

   * - parameter
     - limit
   * - model
     - nfet_01v8 or pfet_01v8
   * - w, l
     - as for the device (w >= 0.42 um, l >= 0.15 um, on the 5 nm grid), and w >= 0.46 n - 0.14 um for n tracks, where n is the number of branches, less A with ``diode=True``, plus the letters in ``sources``. With ``segments`` above 1, n is the larger of the drain tracks and the own source tracks
   * - ratio
     - a tuple of 2 to 4 whole numbers, each at least 1
   * - fingers
     - a whole number, at least 1
   * - pattern
     - a string of the branch letters in rows separated by "/", no row empty, all rows of one length, and exactly ratio[i] x fingers of each letter
   * - dummies
     - a whole number from 1 to 4
   * - sources
     - a tuple of branch letters, none twice
   * - guard, diode
     - True or False
   * - segments
     - a whole number from 1 to 8

Besides prim_mirror, five variants passed DRC, LVS and extraction (``signoff run --only drc,lvs,pex`` with a configuration kept in build/ and netlists written from the same patterns) at commit ec68b32. They were a two-row 6:1:1 nfet_01v8 mirror with the B and C sources on their own tracks, a pfet_01v8 1:2 mirror without the diode, a two-row pfet_01v8 1:1:1:1 mirror with separate A sources and two dummies, a two-row nfet_01v8 1:1 mirror without the diode and a one-row four-branch mirror with four dummies.

The segmented mirrors below passed DRC, LVS and extraction in the same way at commit d47da7e, each alone in a cell with its ring tied to the source spine, its pins labelled and a netlist of every segment, with w = 0.8 um holding the tracks in each. The first two were the charge pump's first mirrors, which take six 10 um segments a finger in place of one 60 um device to keep their rows short. The pump now draws the NMOS mirror as ``"AACAABA"`` and both mirrors with every source on the shared bar (doc/pump.rst), and is signed off in signoff/pump.toml. The outer size includes the ring.

.. list-table::
   :header-rows: 1

   * - mirror
     - parameters
     - size (um)
   * - nfet_01v8 5:1:1
     - l = 10 um, ``"AABACAA"``, segments = 6, B and C sources on their own tracks, diode
     - 105.31 x 14.88
   * - pfet_01v8 1:1
     - l = 10 um, ``"ABBA"`` with two fingers a unit, segments = 6, A and B sources on their own tracks, diode, n-tap ring on the source net
     - 71.54 x 15.15
   * - nfet_01v8 6:1:1
     - l = 2 um, ``"AACAABAA/AABAACAA"``, segments = 3, two dummies, B and C sources on their own tracks, diode
     - 42.55 x 14.88
   * - pfet_01v8 1:2
     - l = 1 um, ``"BAB/BAB"``, segments = 2, no diode
     - 14.82 x 10.46

3 Test cells
============

Each primitive has a test cell with its own xschem schematic (xschem/CELL.sch), layout (``python3 -m thinring.cells CELL``) and sign-off in signoff/primitives.toml. The ports are labelled on metal in the top cell.

The test cells are listed below.

.. list-table::
   :header-rows: 1

   * - cell
     - contents
     - ports
   * - prim_switch
     - InjectionSwitch of two 1.0 um by 0.15 um fingers in a p-tap ring
     - D, G, VSS
   * - prim_latch
     - LatchPair of 0.42 um by 0.15 um devices, PMOS row in an n-tap ring, NMOS row in a p-tap ring
     - A, B, VP (PMOS sources), VDD (n-well), VSS
   * - prim_guard
     - one 1.0 um by 0.5 um nfet_01v8 inside a p-tap ring, the ring being its only body tie
     - D, G, S, VSS
   * - prim_resistor
     - R1 of the slicer, ``Serpentine.for_value(500e3, "res_xhigh_po_1p41")``, and R2, ``Serpentine.for_value(200e3, "res_xhigh_po_0p35")``, side by side in one p-tap ring, which is the body tie
     - R1A, R1B, R2A, R2B, VSS
   * - prim_capacitor
     - C1 of the slicer, ``MimArray(value=0.2e-12)`` (one 9.84 um unit), and ``MimArray(value=1e-12, rows=2, columns=2, dummies=True)`` (four 11.02 um units in a ring of 12 dummies), side by side
     - C1T, C1B, C2T, C2B, all on metal3
   * - prim_mirror
     - NMOS 1:4 mirror, ``CurrentMirror("nfet_01v8", w=1.0, l=8.0, ratio=(1, 4), pattern="BBABBBBABB", fingers=2)``, one dummy at each end, in a p-tap ring tied to VSS
     - IN (A drain and gates), OUT (B drain), VSS

R1 is drawn as 16 segments of 21.12 um and R2 as 12 segments of 2.29 um, both with their ends at the bottom on metal1. The schematic (xschem/prim_resistor.sch) draws the same segments in series, so LVS compares the same devices. Magic extracts every segment as sky130_fd_pr__res_xhigh_po_1p41 or _0p35 with l = 21.12 or 2.29 and no w, which the model name carries. The requested values are held in ``PRIM_RESISTORS`` of thinring/cells.py and in the testbench, and tests/test_resistor.py checks that the two agree and that the schematic holds the segments that the layout draws.

The testbench benches/resistor_tb.sch holds prim_resistor with 0.1 V from a source on each A end and the B ends and VSS grounded. At that bias the voltage coefficients of the model move either value by less than 0.01 %. A DC operating point gives r1_ohm and r2_ohm from the source currents, and error_pct is printed once for each resistor as the magnitude of its error against the requested value. The row resistor_value holds error_pct to 5 % at tt.

prim_capacitor has no substrate tie, because no device in it has a body terminal. The extraction ties its substrate to ground, which is where the plates' capacitance to the substrate goes.

The capacitor testbench (benches/capacitor_tb.sch) drives the top plate of one array at a time with a 1 V AC source at 1 MHz and returns the bottom plate to ground through a 0 V source. The capacitance is the imaginary part of the current in that source divided by 2 pi f. The plates' capacitance to the substrate carries no current through the 0 V source, and the array that is not driven keeps the coupling between the arrays out. The testbench prints c1_f and c2_f, and error_pct once for each array as the absolute difference from the requested value in percent. It then ramps each top plate by 1 V in 1 us, one after the other, and prints the charge through each bottom plate as c1_charge_f and c2_charge_f, a second measurement of the same capacitance.

prim_mirror is sized for the charge pump, which reuses the mirror with a 100 nA input. Its schematic (xschem/prim_mirror.sch) draws the ten active fingers and the two dummies as separate devices, and LVS matches all twelve. The mirror testbench (benches/mirror_tb.sch) drives an ideal 100 nA into IN and holds OUT at the voltage of IN with a voltage-controlled source, so that the output conductance is kept out of the figure. A DC operating point gives i_in_na and i_out_na from 0 V sources in series with each, v_in_v, and ratio_error_pct = 100 abs(I_out / (4 I_in) - 1). The row mirror_ratio holds ratio_error_pct to 2 % at tt, ss and ff, each at -20, 27 and 80 C.

The fault guard_ring_removed (tests/faults/guard_ring_removed.patch) deletes the ring of prim_guard. LVS then finds the nfet body on an untied substrate net instead of VSS, so the fault is caught by LVS and no own layout check is needed.

4 Sign-off figures
==================

The figures below were printed by ``signoff run signoff/primitives.toml`` on the layouts built by ``make build`` at commit 6013b53 (the primitives are unchanged since commit b769a0e). DRC (the kit's KLayout deck and Magic's full rules), LVS and extraction pass for all five test cells, and the resistor_value and capacitor_value rows are met at tt.

.. list-table::
   :header-rows: 1

   * - cell
     - area (um2)
     - wiring capacitance (fF)
   * - prim_switch
     - 15.86
     - 1.42
   * - prim_latch
     - 73.02
     - 11.05
   * - prim_guard
     - 14.35
     - 0.68
   * - prim_resistor
     - 1050.01
     - 28.46
   * - prim_capacitor
     - 3550.8
     - 81.16
   * - prim_mirror
     - 423.75
     - 45.32

prim_mirror was added at commit ec68b32, and its figures are from ``signoff run signoff/primitives.toml`` on the layouts that ``make build`` made at that commit. The other five cells gave the same figures in that run.

The resistor bench of the same run gave the values below on the extracted prim_resistor at tt, 27 C. The run took 0.38 CPU seconds.

.. list-table::
   :header-rows: 1

   * - resistor
     - requested (ohm)
     - segments
     - nominal (ohm)
     - measured (ohm)
     - error_pct
   * - R1
     - 500000
     - 16 of 21.12 um, 1.41 um wide
     - 499923
     - 499908
     - 0.018
   * - R2
     - 200000
     - 12 of 2.29 um, 0.35 um wide
     - 200138
     - 200130
     - 0.065

The nominal value of R2 is worked out below from the formula of section 2.1. The body width is wb = 0.35 - 0.056 - 0.0672 x 0.34 = 0.27115 um and the body length 2.29 - 0.0592 = 2.2308 um, so the body is 2000 x 2.2308 / 0.27115 = 16454 ohm. Each head is 188.2 / (0.27115 + 1.41) = 111.95 ohm, so a segment is 16678 ohm and twelve segments are 200138 ohm. The extracted cell measured 200130 ohm, 0.004 % lower, because the heads keep the kit's temperature coefficient from 25 C and the bias adds a small voltage coefficient. The heads make up 1.3 % of R2 and 0.4 % of R1, and the width loss and current-crowding terms raise R2 by 29 % over the drawn-width value.

Magic extracts each unit as sky130_fd_pr__cap_mim_m3_1 with w and l of the drawn plate. It found one unit of w = l = 9.84 um between C1T and C1B, four of 11.02 um between C2T and C2B, and the 12 dummies with both terminals on C2B. The capacitor testbench gave the figures below, in 0.29 CPU s.

.. list-table::
   :header-rows: 1

   * - array
     - requested (pF)
     - nominal (pF)
     - wiring between the plates (fF)
     - c_f, AC (pF)
     - c_charge_f, ramp (pF)
     - error_pct
   * - C1
     - 0.2
     - 0.20013
     - 2.92
     - 0.202521
     - 0.202522
     - 1.26
   * - C2
     - 1.0
     - 1.00055
     - 24.97
     - 1.02312
     - 1.02312
     - 2.31

The wiring of C2 is larger because its straps and stubs run over the shared bottom plate between the rows and past the dummies, and that capacitance is real. By the overlap and fringe coefficients of sky130A.tech, about 2.3 fF of the 2.92 fF of C1 is the metal4 stripe over its own plate, which the extraction counts and the model already holds.

The wiring between the plates does not shrink with the unit, so small values read high after extraction, and values below about 15 fF exceed the 5 % of the capacitor_value row. Single units drawn by ``MimArray(value=...)`` in scratch cells passed ``signoff run --only drc,lvs,pex`` with a configuration kept in build/, on the same working tree. The table below adds their extracted wiring to the continuous model's value of the unit, which is how the bench's figures for C1 and C2 arise, and was not simulated.

.. list-table::
   :header-rows: 1

   * - requested (fF)
     - side (um)
     - continuous model (fF)
     - wiring between the plates (fF)
     - error (%)
   * - 10
     - 2.08
     - 9.95
     - 0.68
     - 6.3
   * - 20
     - 3.00
     - 19.84
     - 0.95
     - 4.0
   * - 50
     - 4.84
     - 49.80
     - 1.48
     - 2.6
   * - 100
     - 6.91
     - 99.69
     - 2.08
     - 1.8

4.1 Hand calculation of C1
--------------------------

C1 is one unit of 9.84 um a side, so W = L = 9.84 - 0.025 = 9.815 um. The area term is 2.00 fF/um2 x 9.815 um x 9.815 um = 192.669 fF, and the perimeter term is 0.19 fF/um x 2 x (9.815 + 9.815) um = 7.459 fF, which gives 200.128 fF, as ``nominal()`` returns. The continuous model of the simulation gives 2.0 fF/um2 x 9.99 um x 9.99 um = 199.600 fF. With the 2.921 fF of wiring between C1T and C1B in the extracted netlist, the expected value is 202.521 fF, and the testbench measured 202.521 fF by AC and 202.522 fF by the charge of the ramp. Against the requested 200 fF this is 1.26 %, made of 1.46 % of wiring, -0.26 % from the difference between the two models and 0.06 % from the rounding of the side.

4.2 Mirror ratio
----------------

The mirror bench of the run at commit ec68b32 gave the figures below on the extracted prim_mirror. Each point took 0.18 to 0.22 CPU seconds, and the nine took 1.70 CPU seconds in all. The input current read 100 nA and the output current 400 nA at every point.

.. list-table::
   :header-rows: 1

   * - process
     - temperature (C)
     - v_in_v (V)
     - ratio_error_pct
   * - tt
     - -20
     - 0.6067
     - 2.7e-10
   * - tt
     - 27
     - 0.5761
     - 1.6e-10
   * - tt
     - 80
     - 0.5434
     - 1.6e-9
   * - ss
     - -20
     - 0.6277
     - 2.8e-9
   * - ss
     - 27
     - 0.5975
     - 2.9e-9
   * - ss
     - 80
     - 0.5655
     - 1.5e-9
   * - ff
     - -20
     - 0.5859
     - 4.1e-9
   * - ff
     - 27
     - 0.5548
     - 1.9e-9
   * - ff
     - 80
     - 0.5217
     - 9.2e-10

The error is at the level of the simulator's tolerance, and that is expected. Every finger is the same device at the same bias, and Magic extracts every active drain with the same area and perimeter (ad = 0.29, pd = 2.58), so the drain junction leakage scales with the ratio as well. The row therefore guards the wiring of the mirror (a finger on the wrong track or a lost diode connection), and gradients and mismatch are not in it. Note that Magic puts the area of the whole source net on one device (as = 4.06 on a dummy, 0 on another), which is harmless here because every source is at 0 V.

By hand, four B units against one A unit give 4 x 100 nA = 400 nA at OUT, which the bench printed. ``signoff sim signoff/primitives.toml mirror -j 4 --schematic`` on the schematic netlist gave the same currents and the same v_in_v within 0.01 mV at all nine points, with ratio_error_pct at most 5.0e-9. To show that the figure responds, the same deck was run at tt on a copy of the schematic netlist with one of the eight B fingers removed (``signoff sim --schematic`` with a configuration kept in build/). It printed i_out_na = 350 and ratio_error_pct = 12.5 at -20, 27 and 80 C, as 7/8 predicts, and the row failed.
