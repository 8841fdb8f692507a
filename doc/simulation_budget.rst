=================
Simulation budget
=================

1 Budget
========

One clean run of the three sign-off configurations, faults included, must spend at most 90 CPU minutes in simulation, so that CI ends within 60 minutes on a machine with 2 cores. Every ngspice run prints its CPU time as cpu_s, which benches/cpu_time.sh reads from /proc for the calling ngspice process, because the rusage command of the installed ngspice reports elapsed time only. ``python3 benches/cpu_table.py`` sums these figures for each bench and configuration from the run folders that ``signoff run`` leaves in build/signoff, and it fails where a run folder has no cpu_s or a garbled one, or where a bench of the configuration left no run. .ci/run prints this table after sign-off.

2 Measured run
==============

The figures below come from ``taskset -c 0,1 bash .ci/run`` on a clean clone of main at commit 8ea6d0e, with an empty HOME and CI=true. taskset holds the run to two cores, so signoff runs two simulations at a time, as it does on the smallest machine that the project can be given. The whole of .ci/run took 176 s. The table gives the CPU minutes of each bench against the line of the budget that it falls under.

============= =============== ==== ======= ====================================== ==========
configuration bench           runs CPU min budget line                            line, min
============= =============== ==== ======= ====================================== ==========
primitives    no simulation   0    0.00    pump and primitives                    4
pump          no simulation   0    0.00    pump and primitives                    4
demod         stage_ring      39   4.65    sub-cell benches (stage, ring, slicer, 8
                                           limiter)
all           total           39   4.65    total                                  90
============= =============== ==== ======= ====================================== ==========

The stage ring spent 1.87 CPU minutes on its nine PVT points and 2.78 on its 30 mismatch samples (5.6 s a sample). The CPU time of a run grows with the number of simulations that share the machine. The same commit run by ``signoff run signoff/demod.toml`` on all eight cores of this machine, eight simulations at a time, gave 6.55 CPU minutes for the stage ring with the same figures.

The lines of the budget that have no bench yet are the V_CS searches and the lock and pattern runs on the demodulator (9, 35 and 24 CPU minutes), the simulated faults (5), the pump and primitive benches (4) and the reserve (5). The only fault of the three configurations, guard_ring_removed, is caught by LVS and runs no simulation.

3 Stage ring
============

The stage ring was the whole of the simulation at the first sign-off. Its hand-written deck made 15 transients of 10 us at every PVT point, searching from fixed points at the pump range ends, and took about 200 CPU seconds at tt 27 C on this machine, run alone (204 s of user time for ``signoff sim signoff/demod.toml stage_ring --corner tt --at temp=27 --samples 0`` at commit 3d55c0e, where the testbench still held that deck's control script). The testbench benches/stage_ring_tb.sch starts from a predicted V_CS, runs transients of three periods, stops each search at its tolerance, and makes three runs in a mismatch sample, which holds only the gain and edge rows (doc/ilro.rst, section 6). It took 12.6 CPU seconds at tt 27 C in the run of section 2.
