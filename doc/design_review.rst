==============================
Design review of the ILRO plan
==============================

1 Findings of the first review
==============================

The findings below came from readings of the plan with hand calculation, made before any design work. Each finding names the failing case, the fix that entered the plan, and the test or run that covers it. A finding whose covering part is not built yet names that part and is marked as not covered.

The findings and their coverage are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 26 26 12

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - DR1
     - Limiter at tt, 27 C, 300 mV at 2.125 MHz: a long-channel inverter at 0.3 uA has a gain of 1.7 to 3.4 at 2 MHz, so B is a sine and cannot drive R1.
     - high
     - Current-limited class-A input stage, gain stages of 5 fF input or less, and a minimum-size buffer in front of R1C1.
     - The limiter bench on the extracted limiter and slicer holds B within 10 % of each rail, the duty within 50 +/- 2 % and the edges under 20 ns at every corner and temperature, and the duty over 30 mismatch samples (doc/limiter.rst, sections 4 and 5). At the nine PVT points B swings from 0 to VDD, its duty is 48.22 to 50.71 % and its edges take at most 1.72 ns. In 30 samples the duty runs from 46.80 to 51.85 %, and five samples fall below 48 % (DR30).
     - covered at the nine PVT points; the mismatch row is open (DR30)
   * - DR2
     - ss, -20 C, 1.875 MHz: R1C1 stretched by 1.30 widens the injection pulse to 150 to 160 ns, and the released node takes 30 to 60 ns more, so margin_low lands between -8 and +29 degrees.
     - high
     - Pulse width from the unsettled RC formula with tau near 220 ns, R1 of res_xhigh_po_1p41, a centred threshold, the release time counted in a 35 degree margin budget, both widths between 50 ns and 25 % duty.
     - The ring bench prints both pulse widths and the release times at every corner and holds margin_low on the extracted ring (ring_margin_low, doc/ilro.rst, sections 11 and 12). With widths from tau of 105 ns, margin_low on the redrawn ring is 51.6 to 54.9 degrees at the nine PVT points and at least 44.2 degrees in 30 mismatch samples (doc/ilro.rst, section 12). The slicer (doc/slicer.rst) is built with a threshold inverter that trips within 2.2 % of VDD/2 at every corner, and its rows hold both widths at 50 ns or more and at most the width that leaves 35 degrees at each corner, with the release taken from the ring as measured. All are met on the extracted slicer, with 50.92 to 85.39 ns over the corners. margin_low at ss -20 C on the extracted demodulator is not run.
     - covered for the ring and the slicer; the demodulator is not built
   * - DR3
     - ss, 1.60 V, -20 C: a degeneration drop large enough for 4 MHz/V at ff 80 C puts V_CS for 2.2 MHz near 0.35 V.
     - high
     - Pump step of 2.5 mV, a gain ceiling of 8 MHz/V, and the split current source kept open.
     - Schematic-level ring sweep of both source forms (doc/ilro.rst, section 4), the stage_ring bench on four extracted stages, and the ring bench on the extracted ilro cell, which searches V_CS for 2.2 MHz and 1.8 MHz past the pump range at every corner (rows ring_vcs_for_2p2mhz and ring_vcs_for_1p8mhz). The redrawn ring reaches 2.2 MHz at 0.436 V at ss -20 C, 36 mV inside the range (DR18). The pump's own bench measures the step of a 0.5 us pulse on the extracted pump, 1.99 to 2.81 mV up and 1.35 to 2.12 mV down at the nine PVT points (doc/pump.rst, section 4.2).
     - covered
   * - DR4
     - ss, -20 C, first trim step at 0.9 V: the ring runs near 0.45 MHz and a measure over the last 10 cycles fails, which voids every row at that corner.
     - medium
     - 10 us steps counting OSC edges in the last 8 us, f0 from the first and last edge, fewer than 3 edges read as below range, secant search of at most 6 steps.
     - Trim of the ring bench (5 us steps, OSC edges from 1 us on, fewer than 3 edges read as 0 Hz, regula falsi or secant, at most 6 steps, every step printed). At ss -20 C the steps read 1.35 MHz at 0.4 V and the run goes on to its lock runs with trim_error_pct of 32.6 %, so the rows fail as numbers and the run is not void.
     - covered on the ring
   * - DR5
     - The planted V1P to V1N short stops the ring, the trim cannot converge, and a deck that stops there prints no bit_errors.
     - high
     - Every deck goes on from the best V_CS found and prints trim_error_pct, held to 0.5 %.
     - The ring bench goes on from the best V_CS and prints trim_error_pct, held by ring_trim_error. The fault v1p_v1n_short is caught by LVS on the ring. The function fault v1p_v1n_short_function needs the demodulator's bit-error bench.
     - covered for the ring's trim; the function fault is not built
   * - DR6
     - Only the V1P switch shrunk: the ring still locks on INJP alone and margin_low moves about 11 degrees in the safe direction.
     - high
     - Keep the fault as specified and list it as a miss if simulation confirms the estimate, and add the two-sided fault that the margin row catches.
     - Faults injection_switch_shrunk and injection_switches_shrunk, both against ring_margin_low_tt (doc/ilro.rst, section 14). The weakest nfet_01v8 that the models cover (W = 0.42 um, L = 20 um) still pulls its node down. Both faults are caught, the one-sided one because the ring stalls at the low tone (margin_low -180 degrees), the two-sided one because the wider stages slow the ring below the trim range (-114.3 degrees). The estimate that the one-sided fault leaves a locked ring was not confirmed.
     - covered, both caught; the one-sided case for another reason than the estimate
   * - DR7
     - Counting errors at 0.1 % takes about 10,000 bits, 20 ms of transient a point, far past the CI budget.
     - high
     - One trim per deck, secant searches, and a short SNR bench that measures sampling-phase jitter over about 500 edges.
     - Run time printed by each bench and summed against the budget.
     - not covered, no demodulator bench exists
   * - DR8
     - 8 sources near 290 nA with a drop of 0.46 V need about 15 MOhm of res_xhigh_po, 2700 um2, more than the whole ring was given.
     - medium
     - The degeneration resistors enter the area budget (13200 um2 in all).
     - ilro_delay.area_um2 and ilro.area_um2 from sign-off of signoff/demod.toml. The redrawn ring takes 4323.2 um2 against the 4200 um2 of its two lines (doc/ilro.rst, section 10), and the limiter 3291 um2, of which C0 (353 um2) and R0 in its ring (619 um2) take 972 um2 of the 1200 um2 that the budget gives them (doc/limiter.rst, section 7). The demod bounding box follows with that cell.
     - covered for the stage, the ring and the limiter; the ring is over its lines
   * - DR9
     - ff, 80 C: C1's swing and the threshold inverter's crowbar current need about 0.9 uA against 0.8 uA for the slicer.
     - medium
     - Slicer and limiter budgets of 1.0 uA each, 4.2 uA in all.
     - The slicer bench's supply current at 2.0 MHz, C1's charge included, held to 1.0 uA at every corner (slicer_current): 0.574 uA at tt 27 C and 0.917 uA at ff 80 C on the extracted slicer (doc/slicer.rst, section 7). R1 of res_xhigh_po_0p35 and the gate of the threshold inverter as most of the node keep the RC node's charge near 0.3 uA at ff 80 C (DR20). The per-block currents of the pattern deck are not run.
     - covered for the slicer; the limiter and the pattern deck are not built
   * - DR10
     - Equation (4) gives PD2 = 406.74 degrees at 2.125 MHz, the reference prints 406.8 from theta rounded to 1.8 degrees.
     - low
     - Computed values held to 0.01 degree, the printed ones to 0.1 degree with theta rounded.
     - tests/test_phase.py
     - covered

2 Cases of the second review
============================

The second review read the plan and the specification without simulation. The three cases below held for the plan. Each was checked by the shortest calculation or simulation that shows it, and its rule was written into the part that carries it.

The cases and their state are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 20 14

   * - id
     - case
     - rule
     - check
     - status
   * - SR1
     - Every deck sets V_CS as an initial voltage of any resolution, so a ring with a tuning gain of 40 MHz/V, pump currents ten times too large, or UP and DN swapped in the demodulator can pass every row. On the chip a 2.5 mV pump step would then move f0 by 5 %.
     - A demodulator bench applies single 0.5 us UP and DN pulses near 2 MHz at every corner. Project rows hold that UP lowers f0, DN raises it, and each step is non-zero and at most 1 %. The delay stage holds the gain under 8 MHz/V in its own sweep.
     - The stage_ring bench holds the tuning gain of four extracted stages to 8 MHz/V at every corner (row stage_tuning_gain). The pump bench holds the V_CS step of a 0.5 us UP and of a DN pulse on the extracted pump to 1 to 4 mV at every PVT point, so a pump current ten times too large or a swapped sense fails there (rows pump_step_up and pump_step_down, doc/pump.rst). The pulse bench on the demodulator is not built.
     - gain held for the delay stage and the pump's step for the pump; the demodulator's pulse bench is not built yet, listed under unbuilt:cell:demod
   * - SR2
     - A V_CS search clamped to 0.4 V to 1.4 V reports the clamp when the target is never reached, and the range rows then pass.
     - The searches for 1.8 MHz and 2.2 MHz run past 0.4 V and 1.4 V and print the frequency error at the V_CS they report, held to 0.5 % by a project row.
     - The stage_ring bench searches from 20 mV above ground to 20 mV below VDD, prints the frequency error at each V_CS it reports, and holds it to 0.5 % (rows stage_error_2p2mhz and stage_error_1p8mhz). tests/test_stage_ring.py runs it on stand-in stages whose fastest frequency lies 0.4 % and 0.6 % below 2.2 MHz. The ring bench searches the same span and holds the same error (rows ring_error_2p2mhz and ring_error_1p8mhz), and its searches are not run on stand-ins.
     - fixed for the delay stage and the ring; the ring's searches have no stand-in test yet
   * - SR3
     - INJN starts at the falling edge of B, so a limiter at 55 % duty starts it 18 degrees late, and the higher R1C1 peak widens it by another 7 degrees. A ring designed to 35 degrees of margin keeps about 10.
     - B's duty error enters the low-tone margin budget, and the limiter is held to 50 +/- 2 % over corners and mismatch.
     - benches/review/case3_rc.sp: the R1C1 node peaks at 0.771 VDD at 50 % duty and 0.808 VDD at 55 %, and INJN widens from 95.2 ns to 105.6 ns (7.0 degrees at 1.875 MHz), run with ngspice -b. The limiter is built and its bench holds the duty to 50 +/- 2 % at every PVT point (48.22 to 50.71 %). In 30 mismatch samples it reaches 46.80 % and 51.85 %, so the mismatch row is open (DR30). doc/slicer.rst, section 3, takes the measured duty error into the margin budget.
     - held at the nine PVT points; the 30-sample row is open and listed in signoff/pending

3 Findings on the first signed-off cells and the second review
==============================================================

Two findings came from running the project's CI on a clean clone and reading its files after the delay stage was signed off (DR11 and DR12). Five more came from a second review of the changed plan and the next work items, by reading and hand calculation (DR13 to DR17). DR18 came from the first simulation of the extracted ring, and DR19 and DR20 from the simulation of the slicer. Each is listed with the run or part that covers it.

The findings and their coverage are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 26 26 12

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - DR11
     - The plan's 250 CPU minutes take over two hours on a 2-core machine, and the stage_ring bench alone took about 64 CPU minutes for its 39 runs.
     - high
     - 90 CPU minutes for all simulation, a CPU time printed by every bench, and rows on sub-cells that an assembled cell may take over.
     - Every run prints cpu_s (benches/cpu_time.sh), and .ci/run prints the table of benches/cpu_table.py, which fails on a run without it. The stage_ring bench took 12.6 CPU seconds at tt 27 C and 4.65 CPU minutes for its 39 runs in the two-core run of doc/simulation_budget.rst, within its 8-minute line, where the hand-written deck's 15 transients of 10 us took about 200 CPU seconds at tt 27 C on the same machine.
     - covered for the benches that exist
   * - DR12
     - ilro_delay.sch joined every device by net labels, and the stage_ring bench was a hand-written deck that no CACE datasheet can drive.
     - medium
     - Drawn schematics, and an xschem testbench for every bench, netlisted into the deck that sign-off runs.
     - xschem/ilro_delay.sch, prim_switch.sch, prim_latch.sch, prim_guard.sch and benches/ring_sweep/ilro_delay_degen.sch are drawn with wires, with the netlists unchanged, and LVS passes on every cell. benches/stage_ring_tb.sch is netlisted by make into build/benches/stage_ring_tb.spice, which signoff/demod.toml runs.
     - covered
   * - DR13
     - At 2 CPU seconds per simulated microsecond, 30 lock samples with two 10 us trim steps take 40 minutes against 30, and the whole table passes 106 CPU minutes.
     - high
     - The CPU table of the plan rebuilt from run shapes (5 us trim steps seeded by the measured gain, 12-cycle tones measured over 6, faults against a project row at one PVT point).
     - The stage ring and the ring bench follow the same shapes. The ring makes 5 us trim steps from a predicted V_CS and 12-period tones measured over the last 6, a mismatch sample runs only the trim, and both switch faults run at one PVT point (doc/simulation_budget.rst).
     - covered for the stage ring and the ring; the pattern bench is not built
   * - DR14
     - ss, -20 C, 1.875 MHz: a pulse of 25 % duty passes the slicer's rows, and margin_low ends between 17 and -4 degrees.
     - high
     - The upper width bound taken from the margin budget at every corner and sample, and tau of about 105 ns.
     - The slicer's width rows: slicer_width_low_tt, _ff, _ss_hot and _ss_cold hold the widest pulse at 1.875 MHz to 74.3, 66.7, 85.2 and 91.4 ns, the widths that leave 35 degrees at each corner with the ring's measured release and 7.7 degrees for B's duty error, and slicer_width_low_mc holds 30 samples to the tt bound. All are met, the widest being 84.13 ns at ss 80 C (doc/slicer.rst, sections 3 and 7). The demodulator's lock rows are not built.
     - covered for the slicer; the demodulator is not built
   * - DR15
     - The ring's lock bench places INJN exactly half a period after INJP, so a ring with 26 degrees passes, while B at 52 % duty takes about 10 degrees more.
     - medium
     - The ring's lock bench run once with INJN moved by the measured duty error of B, and margin_low on the demodulator with the real limiter as the binding check.
     - benches/ring_step.sh reruns the tt 27 C point of the ring bench with INJN 2 % of a period late, as a limiter at 52 % duty starts it. margin_low falls by 8.7 degrees to 41.9 degrees (doc/ilro.rst, section 13). The limiter's measured duty error (at most +0.71 % of a period at the nine PVT points and +1.85 % in 30 samples) is applied to the ring's lock bench at its worst corner, with INJN widened as the slicer widens it (doc/ilro.rst, section 13). The demodulator with the real limiter is not built.
     - covered for the ring with the limiter's measured duty error; the demodulator is not built
   * - DR16
     - C1 draws about 0.5 uA from whatever drives R1, so with the limiter's buffer driving it the slicer's current row never sees that charge.
     - medium
     - The slicer buffers B with an inverter pair of its own that drives R1.
     - The slicer buffers B with its own inverter pair, whose output BD drives R1, and slicer_current holds the slicer's whole supply current, 0.917 uA at most (ff 80 C).
     - covered
   * - DR17
     - R1 of about 815 kOhm on res_xhigh_po_1p41 with its heads and C1 needs about 1300 um2 against a 1000 um2 line.
     - low
     - A line of 1400 um2 for R1 and C1, 13600 um2 in all.
     - slicer.area_um2 from sign-off of signoff/demod.toml: the whole slicer takes 751.9 um2, R1 (1.03 MOhm of res_xhigh_po_0p35) about 150 um2 of it (doc/slicer.rst, section 6). The demodulator's area row is not built.
     - covered for the slicer; the demodulator is not built
   * - DR18
     - The stage ring joins its four stages by ideal wires, so each node carries about 16 fF of wiring. The ilro layout carries 33 to 37 fF, which puts V_CS for 2.2 MHz at 0.068 V at ss -20 C and stops the trim at 0.4 V with the ring at 1.35 MHz. The ring draws 3.34 uA at tt 27 C and 9.96 uA at ff 80 C against 1.9 uA, 7.69 uA of the latter in the two output inverters that the starved taps drive.
     - high
     - The ring is redrawn on facing rows with every load at its node and about 14.3 fF of wiring a node (DR21), and the output inverters are drawn at L = 2 um (DR22). The delay stage is unchanged.
     - The ring bench on the extracted ilro cell, ``signoff sim signoff/demod.toml ring`` at commits b005aed (nine points and 30 mismatch samples) and c0cd6d7 (nine points): every range, trim, margin, edge and current row met, the current at most 1.81 uA at ff 80 C (doc/ilro.rst, sections 10 and 12).
     - covered
   * - DR19
     - ss, 1.60 V, -20 C: the threshold of pfet_01v8 is near VDD/2 or above it, so a threshold inverter of pfet_01v8 and nfet_01v8 trips near 0.37 VDD, and one centred by a diode in the NMOS source switches up to 53 ns late with about 1 nA at its trip point. Either moves the INJP and INJN widths apart or by tens of ns over the corners.
     - high
     - The threshold inverter's pull-up is a pfet_01v8_lvt (0.62/5.0 um) over an nfet_01v8 (0.42/8 um). It is the one device of the slicer that is not pfet_01v8 or nfet_01v8.
     - ``python3 benches/slicer_trip.py`` (doc/slicer.rst, section 2.2): trip points of 0.478 to 0.510 VDD and delays of at most 32 ns at every corner. The slicer's rows on the extracted cell, with INJP and INJN within 7.8 ns of each other at every corner.
     - covered
   * - DR20
     - ff, 80 C: R1 of 500 kOhm on res_xhigh_po_1p41 carries about 50 fF of its own capacitance (0.10 fF a kOhm), and with C1 of 0.2 pF the RC node alone draws about 0.7 uA at tt 27 C against the slicer's 1.0 uA. In the kit's continuous models the 1.41 um width has the same corner spread as the 0.35 um one, so it buys nothing.
     - medium
     - R1 of 1.03 MOhm of res_xhigh_po_0p35 (0.004 fF a kOhm), the gate of the long threshold inverter as most of the RC node and C1 of 15 fF. A second copy of B and a separate XOR drawn as an AOI22 were removed, because their wiring took about 0.1 uA at ff 80 C, and each NAND3 computes the gated XOR itself.
     - slicer_current on the extracted slicer: 0.917 uA at ff 80 C (doc/slicer.rst, sections 2.3 and 7).
     - covered


4 Findings on the extracted ring
================================

DR21 to DR23 came from a probe on the extracted ring of commit e109833 and a clean-clone run of .ci/run with the operating system's own python3. DR24 and DR25 came from a review of the plan's budget and of the ring's wiring window, and DR29 from the headroom run of the redrawn ring. DR26 to DR28 of the plan's review belong to the demodulator and the pump and are taken up with them. DR29 was first written here as DR26, which the plan's review already uses. Each is listed with the run or part that covers it.

The findings and their coverage are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 26 26 12

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - DR21
     - ss, -20 C, V_CS = 0.4 V: each ring node carries 33 to 37 fF of wiring, so the trim reaches only 1.35 MHz.
     - high
     - Each ring node drawn to about 16 fF, with P over N in columns and every load at its node.
     - ``python3 -m thinring.wiring`` prints every node's wiring from the extracted netlist, and the rows ring_wiring_max and ring_wiring_min hold it between 14 and 18 fF. The redrawn ring gives 14.27 to 14.45 fF, where the layout before gave 32.8 to 36.4 fF (doc/ilro.rst, section 10). The trim reaches 2.0 MHz at every corner (DR18).
     - covered
   * - DR22
     - ff, 80 C: output inverters of minimum length draw 7.7 of the ring's 9.96 uA.
     - high
     - Every gate that reads a ring node or a tap limits its own crowbar current.
     - The output inverters are drawn at L = 2 um and the taps pull up through a shared limiter. The redrawn ring draws 1.81 uA at ff 80 C and 1.55 uA at tt 27 C, the output inverters 0.33 and 0.10 uA of it (``bash benches/ring_current_split.sh``, doc/ilro.rst, section 12). Their rising edges take 2.1 to 4.6 ns and their falling edges 15 to 26 ns at the nine points, and at ff 80 C and V_CS = 0.4 V OSC stops (DR26).
     - covered for the current row; see DR29 for the edges at the top of the range
   * - DR23
     - A clean clone run with the operating system's own python3 stops at its first pip call with "externally-managed-environment".
     - medium
     - .ci/run installs into a virtual environment under build/ and puts it first on PATH.
     - A whole run of .ci/run on a clean clone of main with PATH=/usr/local/bin:/usr/bin:/bin and an empty HOME exited 0 in 281 s at commit 674fc12 and in 381 s at commit 113d209.
     - covered
   * - DR24
     - The CPU table charged the demodulator 2 CPU s per simulated microsecond, against about 2.2 measured on the ring and slicer.
     - high
     - The table re-costed at 2.2, with the rate measured on the first demodulator lock run.
     - The demodulator is not built.
     - not covered, the demodulator is not built
   * - DR25
     - ff, 80 C, V_CS = 1.4 V: a ring drawn to 12 fF a node runs at 1.98 MHz, so the wiring has a floor as well as a ceiling.
     - high
     - A window of 14 to 18 fF a node, and rows that keep 5 % of frequency headroom at both ends of the pump range.
     - ring_wiring_min holds the floor, and ring_headroom_0p4v and ring_headroom_1p4v hold f0 at 0.4 V at least 2.31 MHz and at 1.4 V at most 1.714 MHz. The nodes are drawn near the floor, and f0 at 0.4 V is 2.368 MHz at ss -20 C and f0 at 1.4 V at most 1.574 MHz (doc/ilro.rst, section 12).
     - covered except ring_headroom_0p4v at ff 80 C (DR29)
   * - DR29
     - ff, 80 C, V_CS = 0.4 V: the ring runs at about 7.6 MHz, but the taps, held to the limiter's 100 nA, swing their outputs only to 0.75 V, so OSC stops and a trim counter would read no edges at the low end of the range.
     - high
     - Not fixed. Two repeated limiter units make OSC toggle but raise the ring's current at the ff 80 C trim point to 2.05 uA, past the 1.9 uA row. The demodulator's trim must keep V_CS away from the low end at start-up.
     - The headroom run of doc/ilro.rst, section 12, and three attempts on the extracted netlist (a wider limiter, two and three units).
     - open, listed in signoff/pending

5 Findings on the limiter
=========================

DR28 of the plan's review is taken up with the limiter, whose bench is the first to drive the slicer from a real B. DR30 and DR31 came from the simulation of the extracted limiter, and DR32 from the step check of the redrawn ring, which was run again for the limiter's INJN check. Each is listed with the run or part that covers it.

The findings and their coverage are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 26 26 12

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - DR28
     - ff, 80 C: the slicer bench drives B with 1 ns edges, so the crowbar current of the slicer's input inverter under the limiter's slower edges is held by no row.
     - low
     - The slicer's supply current under the real B is printed and held to 1.0 uA wherever a bench drives it from the limiter.
     - The limiter bench supplies the slicer on its own source and holds its current in the row limiter_slicer_current. B's edges take at most 1.72 ns, and the slicer draws at most 0.955 uA, at ff 80 C (doc/limiter.rst, section 4). The demodulator's benches are not built.
     - covered for the limiter bench
   * - DR30
     - tt, 27 C, 30 mismatch samples: the duty of B spreads with a sigma near 1.1 % and reaches 46.80 %, below the 48 % of the row. The threshold of the input stage is set by the match of M1 to its replica and of their sources, and the balance of the gain chain by the source of stage 2, each of which moves the duty by 0.1 to 0.3 points per mV.
     - high
     - Not fixed. Three changes were simulated on the extracted netlist (doc/limiter.rst, section 5): M1 and MR at twice the width with the chain balanced again cut the spread to a sigma of 0.75 to 0.84 % but still left 47.39 %, and larger stage-2 sources or M1 as one wider device moved the duty at the PVT points out of its window.
     - The limiter bench's rows limiter_duty_min_mc and limiter_duty_max_mc.
     - open, limiter_duty_min_mc listed in signoff/pending
   * - DR31
     - tt, 27 C: the AC gain from IF_IN to IN at the operating point falls to 0.707 of its 2 MHz value at 421 kHz (163 kHz at ss -20 C), above the 200 kHz of the plan. R0 and C0 alone would put the corner near 64 kHz, but at the bias point the input stage's gain multiplies the capacitance from IN to X1 (M1's own and about 1.3 fF of wiring).
     - low
     - Not changed. With a 300 mV sine the input stage switches within a small part of each half period, so the Miller capacitance acts as a kick of a few mV on IN at each output edge, and the duty rows on the transient bench hold the effect. At 2 MHz IN carries 0.91 of IF_IN at tt 27 C.
     - ``python3 benches/limiter_input.py`` (doc/limiter.rst, section 6).
     - open, recorded
   * - DR32
     - tt, 27 C, redrawn ring: margin_high reads 120.86 degrees at the bench's 2 ns step and 129.11 degrees at 1 ns, and 124.05 at reltol = 1e-4, so the figure is not settled within the 1 degree that a phase figure must keep. margin_low moves by 0.24 degree.
     - medium
     - Not fixed. margin_high's row asks for 25 degrees, so no verdict turns on the error. The upper-tone run needs a smaller step or a measured edge resolved more finely, at a CPU cost to be set against the budget.
     - ``bash benches/ring_step.sh`` (doc/ilro.rst, section 13.1).
     - open, recorded
   * - DR35
     - 2.125 MHz after trim, extracted limiter and slicer driving the ring: the lock slips cycles at tt -20 C, tt 27 C and ff -20 C.
     - high
     - Not fixed.
     - None in the project yet.
     - open, listed in signoff/pending

6 Findings on the charge pump
=============================

DR27 of the plan's review is taken up with the pump. DR33 and DR34 came from the sizing and the first layout of the pump. Each is listed with the run or part that covers it.

The findings and their coverage are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 26 26 12

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - status
   * - DR27
     - ff: the MIM is about 13 % low, so a 20 nA, 0.5 us step on the loop capacitor is 2.87 mV, 1.15 % of f0 against the 8 MHz/V ceiling.
     - medium
     - The step of each pulse and the drift over 1 ms with UP and DN low are each held to 4 mV, 1 % of 2 MHz at the largest measured gain of 5 MHz/V.
     - Rows pump_step_up, pump_step_down (each also at least 1 mV) and pump_drift on the extracted pump at the nine PVT points: steps 1.35 to 2.81 mV and drift at most 0.046 mV (doc/pump.rst, section 4.2).
     - covered for the pump; the end-to-end step on the demodulator is not built
   * - DR33
     - tt, 27 C, 30 samples: mirror devices of W = 2 um and L = 8 um give a sigma of the up-down difference of 5.6 to 6.5 % in two schematic-level runs with the kit's tt_mm library (ngspice decks kept outside the repository), and single samples of 12 to 15 %, against the 10 % row.
     - high
     - Mirror fingers of six segments of W = 0.8 um and L = 10 um in series, which match as one device of L = 60 um, stacked so that each finger is 11 um long. The pump takes 9610.7 um2, 2430 um2 of it the capacitor, far over the plan's line.
     - Rows mismatch and mismatch_mc on the extracted pump: at most 2.31 % at the 27 PVT points and 3.40 % in the 90 sample values (doc/pump.rst, section 4.1). The schematic-level sizing runs are given in doc/pump.rst, section 1.
     - covered; the area is over the plan's line and counts against the demodulator's area row once the pump is placed there
   * - DR34
     - Every corner: with switches on the source side, a 0.5 us pulse fills the inversion charge of the 60 um output channel, and the channel empties into VCS over about 100 us after the switch opens. The step reached 6.1 to 9.3 mV up and 3.8 to 5.6 mV down, and moved V_CS by less than 0.5 mV within 5 us of the pulse.
     - high
     - The output fingers conduct all the time and are steered by short switches on their drains, into VCS or into a dump (XP to VSS, XN from VDD). The plan's source switches with complementary dummies are not used.
     - The pulse runs of the mismatch bench: the steps read 5 us and 100 us after each pulse agree within 0.01 mV, and every step lies within 1 to 4 mV (doc/pump.rst, section 4.2).
     - covered; the down step is 52 % of the up step at ff 80 C, because XN rests near 1.3 V while DN is low

