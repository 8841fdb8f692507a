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
     - Limiter bench at tt, ss -20 C and ff 80 C (B within 10 % of each rail, duty 50 +/- 5 %, edges under 20 ns).
     - not covered, the limiter is not built
   * - DR2
     - ss, -20 C, 1.875 MHz: R1C1 stretched by 1.30 widens the injection pulse to 150 to 160 ns, and the released node takes 30 to 60 ns more, so margin_low lands between -8 and +29 degrees.
     - high
     - Pulse width from the unsettled RC formula with tau near 220 ns, R1 of res_xhigh_po_1p41, a centred threshold, the release time counted in a 35 degree margin budget, both widths between 50 ns and 25 % duty.
     - Lock deck printing both pulse widths and the release times, margin_low at ss -20 C on the extracted demodulator.
     - not covered, the ring, slicer and lock deck are not built
   * - DR3
     - ss, 1.60 V, -20 C: a degeneration drop large enough for 4 MHz/V at ff 80 C puts V_CS for 2.2 MHz near 0.35 V.
     - high
     - Pump step of 2.5 mV, a gain ceiling of 8 MHz/V, and the split current source kept open.
     - Schematic-level ring sweep of both source forms (doc/ilro.rst, section 4), and the stage_ring bench of signoff/demod.toml, which searches V_CS for 1.8, 2.0 and 2.2 MHz on four extracted stages at every corner and temperature and holds the gain to 8 MHz/V. The vcs deck on the extracted ring with its injection switches is not built.
     - covered for the delay stage; the ring is not built
   * - DR4
     - ss, -20 C, first trim step at 0.9 V: the ring runs near 0.45 MHz and a measure over the last 10 cycles fails, which voids every row at that corner.
     - medium
     - 10 us steps counting OSC edges in the last 8 us, f0 from the first and last edge, fewer than 3 edges read as below range, secant search of at most 6 steps.
     - Trim log at ss -20 C and ff 80 C.
     - not covered, the trim bench needs the ring
   * - DR5
     - The planted V1P to V1N short stops the ring, the trim cannot converge, and a deck that stops there prints no bit_errors.
     - high
     - Every deck goes on from the best V_CS found and prints trim_error_pct, held to 0.5 %.
     - Report of the v1p_v1n_short_function fault run, with bit_errors failing as a number.
     - not covered, the demodulator is not built
   * - DR6
     - Only the V1P switch shrunk: the ring still locks on INJP alone and margin_low moves about 11 degrees in the safe direction.
     - high
     - Keep the fault as specified and list it as a miss if simulation confirms the estimate, and add the two-sided fault that the margin row catches.
     - Faults injection_switch_shrunk and injection_switches_shrunk.
     - not covered, the ring is not built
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
     - ilro_delay.area_um2 from sign-off of signoff/demod.toml (doc/ilro.rst, section 6). The ilro and demod bounding boxes follow with those cells.
     - covered for the delay stage only
   * - DR9
     - ff, 80 C: C1's swing and the threshold inverter's crowbar current need about 0.9 uA against 0.8 uA for the slicer.
     - medium
     - Slicer and limiter budgets of 1.0 uA each, 4.2 uA in all.
     - Per-block supply currents printed by the pattern deck at ff 80 C.
     - not covered, the demodulator is not built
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
     - The stage_ring bench holds the tuning gain of four extracted stages to 8 MHz/V at every corner (row stage_tuning_gain). The pulse bench is not built.
     - gain held for the delay stage; pulse bench not built yet, listed under unbuilt:cell:demod
   * - SR2
     - A V_CS search clamped to 0.4 V to 1.4 V reports the clamp when the target is never reached, and the range rows then pass.
     - The searches for 1.8 MHz and 2.2 MHz run past 0.4 V and 1.4 V and print the frequency error at the V_CS they report, held to 0.5 % by a project row.
     - The stage_ring bench searches from 20 mV above ground to 20 mV below VDD, prints the frequency error at each V_CS it reports, and holds it to 0.5 % (rows stage_error_2p2mhz and stage_error_1p8mhz). tests/test_stage_ring.py runs it on stand-in stages whose fastest frequency lies 0.4 % and 0.6 % below 2.2 MHz.
     - fixed for the delay stage; the ring's own searches are listed under unbuilt:cell:ilro
   * - SR3
     - INJN starts at the falling edge of B, so a limiter at 55 % duty starts it 18 degrees late, and the higher R1C1 peak widens it by another 7 degrees. A ring designed to 35 degrees of margin keeps about 10.
     - B's duty error enters the low-tone margin budget, and the limiter is held to 50 +/- 2 % over corners and mismatch.
     - benches/review/case3_rc.sp: the R1C1 node peaks at 0.771 VDD at 50 % duty and 0.808 VDD at 55 %, and INJN widens from 95.2 ns to 105.6 ns (7.0 degrees at 1.875 MHz), run with ngspice -b.
     - not built yet, listed under unbuilt:cell:limiter

3 Findings on the first signed-off cells and the second review
==============================================================

Two findings came from running the project's CI on a clean clone and reading its files after the delay stage was signed off (DR11 and DR12). Five more came from a second review of the changed plan and the next work items, by reading and hand calculation (DR13 to DR17). Each is listed with the run or part that covers it.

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
     - The stage ring follows the same shapes: a seeded start, runs of three periods and mismatch samples that run only their rows. The lock, pattern and fault benches that the table sizes are not built.
     - covered for the stage ring; the demodulator benches are not built
   * - DR14
     - ss, -20 C, 1.875 MHz: a pulse of 25 % duty passes the slicer's rows, and margin_low ends between 17 and -4 degrees.
     - high
     - The upper width bound taken from the margin budget at every corner and sample, and tau of about 105 ns.
     - The slicer's width rows and the demodulator's lock rows.
     - not covered, the slicer is not built
   * - DR15
     - The ring's lock bench places INJN exactly half a period after INJP, so a ring with 26 degrees passes, while B at 52 % duty takes about 10 degrees more.
     - medium
     - The ring's lock bench run once with INJN moved by the measured duty error of B, and margin_low on the demodulator with the real limiter as the binding check.
     - The limiter's work item and the demodulator's lock rows.
     - not covered, the ring and limiter are not built
   * - DR16
     - C1 draws about 0.5 uA from whatever drives R1, so with the limiter's buffer driving it the slicer's current row never sees that charge.
     - medium
     - The slicer buffers B with an inverter pair of its own that drives R1.
     - The slicer's current row.
     - not covered, the slicer is not built
   * - DR17
     - R1 of about 815 kOhm on res_xhigh_po_1p41 with its heads and C1 needs about 1300 um2 against a 1000 um2 line.
     - low
     - A line of 1400 um2 for R1 and C1, 13600 um2 in all.
     - The slicer's bounding box and the demodulator's area row.
     - not covered, the slicer is not built
