=========================
Layout primitives, SKY130
=========================

1 Design
========

Every primitive is a Python class in thinring/primitives. It places devices with Magic's sky130 device generators (``magic::gencell sky130::sky130_fd_pr__*``) and paints the wiring, taps and labels itself. MOSFETs are drawn with one finger each, and a wider device is built from repeated fingers that the primitive straps together. Before a cell is drawn, each distinct device is drawn once by Magic in a probe cell and read back from GDS, so the routing lands on the generator's own metal1 shapes. The probe is cached in build/probe.

The routing of two-row cells (thinring/route.py) runs source and drain stripes on metal1 into a channel between the PMOS and NMOS rows and gate pads on metal1 into a channel outside each row. The tracks are metal2, and metal3 jumpers join the tracks of one net in different channels. Each row sits in its own tap ring on local interconnect, which the metal1 spurs cross freely.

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
     - segments, length, model, or ``Serpentine.for_value(ohms, model)``
     - segments 1 to 100, length 0.51 um to 100 um on the 10 nm grid, model res_xhigh_po_0p35, _0p69, _1p41, _2p85 or _5p73, ohms from one segment of 0.51 um to 100 segments of 100 um (section 2.1)

2.1 Serpentine
--------------

The serpentine draws equal straight segments side by side at a pitch of the width plus 0.27 um (0.62 um for res_xhigh_po_0p35, 1.68 um for res_xhigh_po_1p41). Neighbouring segments share their implant rings, and their heads are joined on metal1 alternately at the top and the bottom. ``draw(script, footprints, x, y)`` returns the metal1 heads of the two ends as "a" and "b" and the bounding box as "bbox". With an even count both ends are lower heads and face the same channel.

The value is counted with the model that sign-off simulates, sky130_fd_pr__res_xhigh_po in libs.tech/combined/continuous/models_resistors.spice of the kit, at tt and without its voltage coefficients. One segment of drawn width w and length l (both in um) has the resistance below, in ohms, where wb is the body width. ::

   R  = 2000 (l - 0.0592) / wb + 2 x 188.2 / (wb + 1.41)
   wb = w - 0.056 - 0.0672 max(0.69 - w, 0)

The first term is the body at 2000 ohm/sq and the second the two heads. The older model in libs.ref/sky130_fd_pr/spice (2000 ohm/sq on the drawn width and one head term rcon) reads up to 23 % low at 0.35 um and up to 4 % low at 1.41 um, so it must not be used to size a resistor for this flow. The value that Magic's generator reports (val, with 188.2 ohm for each head and no width loss) reads 15 % low for the 0.35 um serpentine of prim_resistor and is not used either. ``resistance()`` gives the nominal value of a drawn serpentine.

``Serpentine.for_value(ohms, model)`` tries every even count up to 100 and takes one segment only where two of the shortest would already exceed the value. For each count the segment length is rounded to the 10 nm grid, and the counts whose nominal value lies within 0.1 % of the request are kept. Of these the squarest block is chosen, taken as the count times the pitch wide and the length plus 4.56 um (heads, contacts and implant) tall. Short segments step coarsely on the grid, and below about twenty times the least value no count may come within 0.1 %. The closest count is then chosen, and the nominal error can reach 1 %. ``error_pct()`` gives the nominal error of a serpentine made by ``for_value``.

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

R1 is drawn as 16 segments of 21.12 um and R2 as 12 segments of 2.29 um, both with their ends at the bottom on metal1. The schematic (xschem/prim_resistor.sch) draws the same segments in series, so LVS compares the same devices. Magic extracts every segment as sky130_fd_pr__res_xhigh_po_1p41 or _0p35 with l = 21.12 or 2.29 and no w, which the model name carries. The requested values are held in ``PRIM_RESISTORS`` of thinring/cells.py and in the testbench, and tests/test_resistor.py checks that the two agree and that the schematic holds the segments that the layout draws.

The testbench benches/resistor_tb.sch holds prim_resistor with 0.1 V from a source on each A end and the B ends and VSS grounded. At that bias the voltage coefficients of the model move either value by less than 0.01 %. A DC operating point gives r1_ohm and r2_ohm from the source currents, and error_pct is printed once for each resistor as the magnitude of its error against the requested value. The row resistor_value holds error_pct to 5 % at tt.

The fault guard_ring_removed (tests/faults/guard_ring_removed.patch) deletes the ring of prim_guard. LVS then finds the nfet body on an untied substrate net instead of VSS, so the fault is caught by LVS and no own layout check is needed.

4 Sign-off figures
==================

The figures below were printed by ``signoff run signoff/primitives.toml`` on the layouts built by ``make build``, both run on the uncommitted working tree of the wt-res worktree. DRC (the kit's KLayout deck and Magic's full rules), LVS and extraction pass for all four test cells.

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

The nominal value of R2 follows by hand from section 2.1. The body width is wb = 0.35 - 0.056 - 0.0672 x 0.34 = 0.27115 um and the body length 2.29 - 0.0592 = 2.2308 um, so the body is 2000 x 2.2308 / 0.27115 = 16454 ohm. Each head is 188.2 / (0.27115 + 1.41) = 111.95 ohm, so a segment is 16678 ohm and twelve segments are 200138 ohm. The extracted cell measured 200130 ohm, 0.004 % lower, because the heads keep the kit's temperature coefficient from 25 C and the bias adds a small voltage coefficient. The heads make up 1.3 % of R2 and 0.4 % of R1, and the width loss and current-crowding terms raise R2 by 29 % over the drawn-width value.
