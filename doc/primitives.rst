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

The serpentine draws equal straight segments side by side at a pitch of 0.62 um for res_xhigh_po_0p35. Neighbouring segments share their implant rings, and their heads are joined on metal1 alternately at the top and the bottom. The prim_resistor test cell and the generator that chooses a segment count for a requested value are not built yet.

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

The fault guard_ring_removed (tests/faults/guard_ring_removed.patch) deletes the ring of prim_guard. LVS then finds the nfet body on an untied substrate net instead of VSS, so the fault is caught by LVS and no own layout check is needed.

4 Sign-off figures
==================

The figures below were printed by ``signoff run signoff/primitives.toml`` on the layouts built by ``make build``. DRC (the kit's KLayout deck and Magic's full rules), LVS and extraction pass for all three test cells.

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
