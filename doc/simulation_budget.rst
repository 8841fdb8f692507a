=================
Simulation budget
=================

1 Budget
========

One clean run of the three sign-off configurations, faults included, must spend at most 90 CPU minutes in simulation, so that CI ends within 60 minutes on a machine with 2 cores. Every ngspice run prints its CPU time as cpu_s, which benches/cpu_time.sh reads from /proc for the calling ngspice process, because the rusage command of the installed ngspice reports elapsed time only. ``python3 benches/cpu_table.py`` sums these figures for each bench and configuration from the run folders that ``signoff run`` leaves in build/signoff, and it fails where a run folder has no cpu_s or a garbled one. .ci/run prints this table after sign-off.

2 Measured run
==============

The table below gives the CPU minutes of RUN, against the lines of the budget that each bench falls under. signoff ran eight simulations at a time on the machine's 8 cores, and the CPU time of a run under that load reads about 11 % above the same run made alone (13.6 s against 12.2 s for the stage ring at tt 27 C).

TABLE

The lines of the budget that have no bench yet are the V_CS searches and the lock and pattern runs on the demodulator (9, 35 and 24 CPU minutes), the simulated faults (5), the pump and primitive benches (4) and the reserve (5). The only fault of the three configurations, guard_ring_removed, is caught by LVS and runs no simulation.

3 Stage ring
============

The stage ring was the whole of the simulation at the first sign-off. Its hand-written deck made 15 transients of 10 us at every PVT point, searching from fixed points at the pump range ends, and 204 CPU seconds at tt 27 C on this machine. The testbench benches/stage_ring_tb.sch starts from a predicted V_CS, runs transients of three periods, stops each search at its tolerance, and makes three runs in a mismatch sample, which holds only the gain and edge rows (doc/ilro.rst, section 6). It takes 12 CPU seconds at tt 27 C.
