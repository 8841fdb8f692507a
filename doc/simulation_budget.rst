=================
Simulation budget
=================

1 Budget
========

One clean run of the three sign-off configurations, faults included, must spend at most 90 CPU minutes in simulation, so that CI ends within 60 minutes on a machine with 2 cores. Every ngspice run prints its CPU time as cpu_s, which benches/cpu_time.sh reads from /proc for the calling ngspice process, because the rusage command of the installed ngspice reports elapsed time only. ``python3 benches/cpu_table.py`` sums these figures for each bench and configuration from the run folders that ``signoff run`` leaves in build/signoff, and it fails where a run folder has no cpu_s or a garbled one, or where a bench of the configuration left no run. .ci/run prints this table after sign-off.

2 Measured run
==============

The figures below come from ``taskset -c 0,1 bash .ci/run`` on a clean clone of main at commit 3855a9f, with an empty HOME and CI=true. taskset holds the run to two cores, so signoff runs two simulations at a time, as it does on the smallest machine that the project can be given. The whole of .ci/run took 1249 s. The table gives the CPU minutes of each bench against the line of the budget that it falls under.

============= ========================= ==== ======= ====================================== ==========
configuration bench                     runs CPU min budget line                            line, min
============= ========================= ==== ======= ====================================== ==========
primitives    no simulation             0    0.00    pump and primitives                    4
pump          no simulation             0    0.00    pump and primitives                    4
demod         stage_ring                39   5.28    sub-cell benches (stage, ring, slicer, 8
                                                     limiter)
demod         ring                      40   31.47   V_CS searches and lock with trim, 9    44
                                                     PVT points and 30 samples, until the
                                                     demodulator's rows replace them
demod         faults on ring, 2 runs    2    2.11    simulated faults                       5
all           total                     81   38.86   total                                  90
============= ========================= ==== ======= ====================================== ==========

The ring bench spent 10.3 CPU minutes on its ten PVT runs (the nine points and the tt point of ring_margin_low_tt) and 21.2 on its 30 mismatch samples (42.3 s a sample, one to three trim runs and two lock runs each). Its runs cost about 1.7 CPU seconds a simulated microsecond at reltol = 1e-3, against 3.0 at reltol = 1e-4 (doc/ilro.rst, section 13), so the ring's 44 minutes come from the demodulator's lines for the V_CS searches and the lock runs, which the ring's rows stand in for until the demodulator exists. ``signoff run signoff/demod.toml`` on the tree of commit 39b09fe, on all eight cores of this machine and eight simulations at a time, gave 38.01 CPU minutes for the ring and 46.41 for the whole configuration, with the same figures.

The lines of the budget that have no bench yet are the pattern runs on the demodulator (24 CPU minutes), the pump and primitive benches (4) and the reserve (5). guard_ring_removed and v1p_v1n_short are caught by LVS and run no simulation. The capacitor bench of signoff/primitives.toml came after this run. It makes two AC runs and one transient at tt on prim_capacitor and took 0.29 CPU s in ``signoff run signoff/primitives.toml`` on the uncommitted working tree of the wt-cap worktree, under the line of the pump and primitive benches.

3 Stage ring
============

The stage ring was the whole of the simulation at the first sign-off. Its hand-written deck made 15 transients of 10 us at every PVT point, searching from fixed points at the pump range ends, and took about 200 CPU seconds at tt 27 C on this machine, run alone (204 s of user time for ``signoff sim signoff/demod.toml stage_ring --corner tt --at temp=27 --samples 0`` at commit 3d55c0e, where the testbench still held that deck's control script). The testbench benches/stage_ring_tb.sch starts from a predicted V_CS, runs transients of three periods, stops each search at its tolerance, and makes three runs in a mismatch sample, which holds only the gain and edge rows (doc/ilro.rst, section 6). It took 12.6 CPU seconds at tt 27 C in the run of section 2.
