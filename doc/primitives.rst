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
     - segments, length, model
     - segments a whole number >= 1, length >= 0.5 um, res_xhigh_po_0p35, _0p69 or _1p41
   * - ``MimArray``
     - capacitor.py
     - value, or w and l of the unit with rows and columns; dummies
     - w and l from 2 um to 30 um on the 0.01 um grid, rows and columns 1 to 8, value above 0 from one 2 um unit (9.30 fF) to the grid's units at 30 um (64 of them, 116.5 pF, when no grid is given), dummies True or False

The serpentine draws equal straight segments side by side at a pitch of 0.62 um for res_xhigh_po_0p35. Neighbouring segments share their implant rings, and their heads are joined on metal1 alternately at the top and the bottom. The prim_resistor test cell and the generator that chooses a segment count for a requested value are not built yet.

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

2.1 Choice of grid
------------------

The value of a unit is C = camimc W L + 2 cpmimc (W + L), with camimc = 2.00 fF/um2 and cpmimc = 0.19 fF/um at tt ($PDK_ROOT/sky130A/libs.tech/ngspice/r+c/res_typical__cap_typical__lin.spice). W and L are the drawn sides plus m3_dw = -0.025 um, which the model ($PDK_ROOT/sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__cap_mim_m3_1.model.spice) adds to each side. ``MimArray.nominal()`` gives this sum over the units of the array, dummies left out, and ``requested`` holds the value that was asked for. The generator's own ``sky130::cap_check`` computes the same sum on the drawn sides (carea 2.00, cperi 0.19), which is 201.13 fF for a 9.84 um unit, 0.5 % above the model.

For a value alone, the grid is the first of 1 by 1, 1 by 2, 2 by 2, 2 by 3, 3 by 3 and so on up to 8 by 8 whose units at 30 um reach the value. The unit is then square, and its side is the solution of the equation for the value divided by the number of units, rounded to 0.01 um. When rows and columns are given with the value, the side is solved for that grid. The limit of 8 by 8 is the project's, because the generator sets none, and the largest array planned, the 4 pF loop filter capacitor, comes out as 2 by 2 units of 22.2 um. The rounding keeps the nominal value within 0.5 % of the request at 2 um units and within 0.1 % at 10 um units.

The sign-off simulation uses the kit's continuous models ($PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice), where a unit is 2.0 fF/um2 times (w + 0.15 um)(l + 0.15 um), with no perimeter term. This gives 0.61 % less than the arithmetic above for a 2 um unit, 0.26 % less at 9.84 um and 0.10 % less at 30 um.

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
   * - prim_capacitor
     - C1 of the slicer, ``MimArray(value=0.2e-12)`` (one 9.84 um unit), and ``MimArray(value=1e-12, rows=2, columns=2, dummies=True)`` (four 11.02 um units in a ring of 12 dummies), side by side
     - C1T, C1B, C2T, C2B, all on metal3

prim_capacitor has no substrate tie, because no device in it has a body terminal. The extraction ties its substrate to ground, which is where the plates' capacitance to the substrate goes.

The capacitor testbench (benches/capacitor_tb.sch) drives the top plate of one array at a time with a 1 V AC source at 1 MHz and returns the bottom plate to ground through a 0 V source. The capacitance is the imaginary part of the current in that source divided by 2 pi f. The plates' capacitance to the substrate carries no current through the 0 V source, and the array that is not driven keeps the coupling between the arrays out. The testbench prints c1_f and c2_f, and error_pct once for each array as the absolute difference from the requested value in percent. It then ramps each top plate by 1 V in 1 us, one after the other, and prints the charge through each bottom plate as c1_charge_f and c2_charge_f, a second measurement of the same capacitance.

The fault guard_ring_removed (tests/faults/guard_ring_removed.patch) deletes the ring of prim_guard. LVS then finds the nfet body on an untied substrate net instead of VSS, so the fault is caught by LVS and no own layout check is needed.

4 Sign-off figures
==================

The figures below were printed by ``signoff run signoff/primitives.toml`` on the working tree of the wt-cap worktree, not yet committed, after ``make build``. DRC (the kit's KLayout deck and Magic's full rules), LVS and extraction pass for all four test cells, and the capacitor_value row is met at tt.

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
   * - prim_capacitor
     - 3550.8
     - 81.16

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
