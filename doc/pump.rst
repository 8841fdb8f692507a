===========================
V_CS charge pump, SKY130
===========================

1 Design
========

The pump sets V_CS, the control voltage of the ring's current sources, on its own 4 pF loop filter. IBIAS (100 nA) enters an NMOS diode of five fingers. A sixth finger of the same mirror (B) sinks the 20 nA down current, and a seventh (C) feeds 20 nA into a PMOS diode, whose 1:1 mirror sources the 20 nA up current. Every mirror finger is six nfet_01v8 or pfet_01v8 devices of W = 0.8 um and L = 10 um in series, drawn as stacked segments (doc/primitives.rst, section 2.3), so that each matches as one device of L = 60 um while its row stays 11 um a finger. The kit's mismatch model gives a far smaller spread at long channel than its area alone would suggest. In a schematic-level Monte Carlo with the kit's tt_mm library, run with ngspice on decks kept outside the repository, with 60 samples, W = 0.42 um fingers gave a sigma of the up-down difference of 6.1 % at L = 20 um and 3.0 % at L = 40 um. W = 0.8 um and L = 60 um, with PMOS units of two such fingers, gave 6.5 % as the largest of 90 values (30 samples at three voltages) on a schematic-level pump.

The output fingers never switch. Each conducts all the time and is steered by a pair of short switches on its drain: into VCS while its pulse is high, and into a dump otherwise. The up current from XP goes to VSS through MKP2 when UP is low, and the down current into XN comes from VDD through MKN2 when DN is low. The inverters for UPB and DNB are part of the cell. The loop filter is a MIM array of four 22.2 um units (4.001 pF nominal) with its top plate on VCS and its bottom plate on VSS.

The plan put the switches on the source side of the output devices, with complementary dummy switches. That form was drawn first (commit f6eece4) and failed. A 0.5 us pulse first fills the inversion charge of the 60 um channel and delivers almost nothing (V_CS moved by -0.05 to +0.43 mV 5 us after the pulse). When the switch opens, the channel then empties into VCS over about 100 us, and the total step reached 6.1 to 9.3 mV up and 3.8 to 5.6 mV down (``signoff sim signoff/pump.toml mismatch`` on the extracted pump at that commit). Current steering keeps the channels static, and only the small nodes XP and XN swing. The change is recorded as DR34 in doc/design_review.rst.

2 Ports
=======

The ports are listed below in the order of the cell's subcircuit.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - VDD
     - supply
     - 1.8 V, metal3 rail along the upper edge
   * - VSS
     - supply
     - ground, metal3 rail along the lower edge, also the loop filter's bottom plate
   * - IBIAS
     - input
     - 100 nA into the NMOS diode, metal4 at the left edge
   * - UP
     - input
     - high to charge VCS, metal4 at the left edge
   * - DN
     - input
     - high to discharge VCS, metal4 at the left edge
   * - VCS
     - output
     - the loop filter's top plate, on the metal4 spine of the capacitor

3 Layout
========

The PMOS mirror (pattern ABBA, two fingers a unit, one dummy finger at each end of the row) stands over the NMOS mirror (AACAABA, one dummy at each end), each in its own tap ring. B stands next to the mirror's spine column, which keeps the XN track short, and A keeps the centroid of the five diode fingers near C and B. The steering pairs and inverters are placed in two facing rows right of the mirrors' spines, and the capacitor closes the cell on the right. XN, XP and PB run on metal4 at levels of their own between and above the mirrors, and IBIAS, UP and DN at levels below the NMOS mirror. The bounding box is 173.95 um by 55.25 um, 9610.7 um2 (pump.area_um2 of ``signoff run signoff/pump.toml`` at commit 824c9c4), of which the capacitor with its spine and strip takes about 2430 um2 (its 50.32 um by 48.25 um as MimArray draws it).

4 Figures
=========

The figures below were printed by ``signoff sim signoff/pump.toml mismatch -j 8`` on the extracted pump at commit 824c9c4, and ``signoff run signoff/pump.toml`` at the same commit gave SIGNOFF PASS with the fault caught.

4.1 Up and down currents
------------------------

The mismatch testbench (benches/mismatch_tb.sch) holds VCS at vout through 1 ohm and reads the up current with UP high and the down current with DN high, each from a DC operating point. The table gives mismatch_pct = 100 abs(I_up - I_down) / mean at the three voltages of the locked rows. The row mismatch holds it to 10 % at every point.

.. list-table::
   :header-rows: 1

   * - corner
     - temperature (C)
     - 0.4 V (%)
     - 0.9 V (%)
     - 1.4 V (%)
   * - tt
     - -20 / 27 / 80
     - 0.25 / 0.36 / 0.47
     - 0.49 / 0.30 / 0.14
     - 0.85 / 0.70 / 0.57
   * - ss
     - -20 / 27 / 80
     - 0.14 / 0.01 / 0.15
     - 0.75 / 0.56 / 0.40
     - 1.37 / 1.60 / 2.31
   * - ff
     - -20 / 27 / 80
     - 0.57 / 0.65 / 0.74
     - 0.21 / 0.05 / 0.09
     - 0.81 / 0.65 / 0.51

The worst point is ss 80 C at 1.4 V, where the PMOS output finger has 0.2 V of headroom and the up current falls by about 2 %. In the 30 mismatch samples at tt 27 C (row mismatch_mc) the largest figure is 3.40 % at 0.4 V, 2.74 % at 0.9 V and 2.68 % at 1.4 V. At 0.9 V the up current has a mean of 19.98 nA (sigma 0.22 nA), the down current 20.02 nA (sigma 0.21 nA), and the signed difference a sigma of 1.21 %. That is less than the schematic-level estimate of section 1, which used the kit's own tt_mm library rather than the samples of sign-off.

The pump draws idd_na = 160.15 nA from VDD at tt 27 C with IBIAS included (``signoff sim signoff/pump.toml mismatch --corner tt --samples 0`` at commit dc9d832), as IBIAS and its three 20 nA branches add up to by hand, against the architecture's 0.3 uA for the pump and IBIAS.

By hand, five diode fingers and one output finger give 100 nA / 5 = 20 nA in each branch. The bench printed 20.00 nA up and 20.06 nA down at tt 27 C and 0.9 V, so a factor of 2 in either mirror, or an up and down swapped, would show.

4.2 Pulse steps and drift
-------------------------

With pulse = 1 the bench opens the 1 ohm, starts a transient from V_CS = 0.9 V, and leaves UP and DN low for 1 ms (drift_mv is the change over that time, in either sense). A 0.5 us UP pulse at 1001 us and a 0.5 us DN pulse at 1101 us follow. step_up_mv is the rise of V_CS 100 us after the UP pulse and step_down_mv the fall 100 us after the DN pulse. The project rows hold each step to at least 1 mV and at most 4 mV, which is 1 % of 2 MHz at the largest tuning gain measured on the extracted stages (5 MHz/V). A step of the wrong sense is negative and fails. They also hold the drift to 4 mV. The maximum time step is 200 ns. At ff 80 C half of it, 100 ns, moved the steps by at most 0.005 mV and the drift not at all (``signoff sim signoff/pump.toml mismatch --corner ff --samples 0 --at max_step=1e-7`` at commit b0f4a4c).

.. list-table::
   :header-rows: 1

   * - corner
     - temperature (C)
     - step_up_mv
     - step_down_mv
     - drift_mv
   * - tt
     - -20 / 27 / 80
     - 2.468 / 2.447 / 2.279
     - 1.893 / 1.783 / 1.665
     - 0 / 0 / 0.003
   * - ss
     - -20 / 27 / 80
     - 2.184 / 2.159 / 1.992
     - 2.123 / 2.092 / 2.016
     - 0.044 / 0.044 / 0.046
   * - ff
     - -20 / 27 / 80
     - 2.805 / 2.782 / 2.595
     - 1.609 / 1.486 / 1.353
     - 0.042 / 0.042 / 0.039

The steps read 5 us after each pulse agree with these within 0.01 mV, so the charge is delivered with the pulse. By hand, 20 nA for 0.5 us on 4.001 pF plus the extracted 43 fF on VCS gives 2.47 mV, against 2.447 mV up at tt 27 C. The down step is smaller, because XN rests one gate voltage below VDD while DN is low and falls to V_CS when DN rises. Worked out from the steps, it rests near 1.1 V at tt 27 C and 1.3 V at ff 80 C. XN has 10.9 fF of extracted wiring capacitance (4.5 fF of it to PB, 2.8 fF to VSS and 2.6 fF to IBIAS, from ``signoff extract signoff/pump.toml pump`` at commit 824c9c4). The charge of XN's swing goes to VCS. At ff, where XN rests highest, the down step is 1.35 mV against 2.59 mV up. XP rests near one gate voltage above VSS, closer to the middle of the range. The drift stays below 0.05 mV in 1 ms at every point, which is about 0.15 pA at ff 80 C.

4.3 Fault
---------

pump_up_mirror_double draws the PMOS output as four fingers, twice its ratio, in the layout only (tests/faults/pump_up_mirror_double.patch). The project row pump_mismatch_tt holds mismatch_pct to 10 % at tt 27 C and 0.9 V, and ``signoff run signoff/pump.toml`` at commit 824c9c4 showed it failing under the fault.

5 Simulation time
=================

The mismatch bench made 126 runs in the run of section 4 (27 PVT points, 90 mismatch samples and 9 pulse runs), 78.3 CPU seconds in all, of which the 9 pulse runs took 28.8. The architecture's line for the pump and the primitives is 4 CPU minutes, and the mirror bench of prim_mirror adds 1.7 CPU seconds.

6 Open items
============

- The down step is 52 % of the up step at ff 80 C. The charge that XN gives to VCS could be cut with a dump level that follows V_CS, which needs a buffer, or with a shorter XN. No row is missed.
- The step figures of section 4.2 are taken at V_CS = 0.9 V. At ff near the low end of the output range a 0.5 us DN pulse moves V_CS up instead of down (seen in transients outside the project's benches), because the charge of XN's swing exceeds that of the pulse. A loop that uses the pump must keep its trim point above that end of the range.
- B is not at the centroid of the NMOS row, so a linear gradient along the row would move the down current against the up current. Sign-off simulates random mismatch only.
- The pump is not yet placed in the demodulator, and the UP and DN pulse bench on the demodulator is not built (signoff/pending, unbuilt:cell:demod).
- The cell's area is well above the plan's 800 um2 for the pump's mirrors and switches, because of the long fingers (DR33).
