=================
Simulation budget
=================

1 Budget
========

One clean run of the three sign-off configurations, faults included, must spend at most 90 CPU minutes in simulation, so that CI ends within 60 minutes on a machine with 2 cores. Every ngspice run prints its CPU time as cpu_s, which benches/cpu_time.sh reads from /proc for the calling ngspice process, because the rusage command of the installed ngspice reports elapsed time only. ``python3 benches/cpu_table.py`` sums these figures for each bench and configuration from the run folders that ``signoff run`` leaves in build/signoff, and it fails where a run folder has no cpu_s or a garbled one, or where a bench of the configuration left no run. .ci/run prints this table after sign-off.

2 Measured run
==============

The figures below come from ``taskset -c 0,1 bash .ci/run`` on a clean clone of main at commit 113d209, with an empty HOME and CI=true. taskset holds the run to two cores, so signoff runs two simulations at a time, as it does on the smallest machine that the project can be given. The whole of .ci/run took 1241 s. The table gives the CPU minutes of each bench against the line of the budget that it falls under.

============= ========================= ==== ======= ====================================== ==========
configuration bench                     runs CPU min budget line                            line, min
============= ========================= ==== ======= ====================================== ==========
primitives    resistor, capacitor       2    0.01    pump and primitives                    4
pump          no simulation             0    0.00    pump and primitives                    4
demod         stage_ring                39   2.78    sub-cell benches (stage, ring, slicer, 8
                                                     limiter)
demod         slicer                    39   3.37    sub-cell benches                       8
demod         ring                      40   30.36   V_CS searches and lock with trim, 9    44
                                                     PVT points and 30 samples, until the
                                                     demodulator's rows replace them
demod         faults on ring, 2 runs    2    2.19    simulated faults                       5
all           total                     122  38.69   total                                  90
============= ========================= ==== ======= ====================================== ==========

The stage ring and the slicer together take 6.2 CPU minutes against the 8 of the sub-cell line, which the limiter still has to share, and the whole run stays at 38.7 of the 90. The slicer spent 1.25 CPU minutes on its nine PVT points and 2.11 on its 30 mismatch samples, each of which makes only the four runs at the outer tones and duties (doc/slicer.rst, section 4). The resistor and capacitor benches take 0.3 CPU s each. The ring bench spent 11.8 CPU minutes on its ten PVT runs, the pump range ends and the edge run included (doc/ilro.rst, section 11), and 18.6 on its 30 mismatch samples. Its runs cost about 1.7 CPU seconds a simulated microsecond at reltol = 1e-3, against 3.0 at reltol = 1e-4 (doc/ilro.rst, section 13), so the ring's 44 minutes come from the demodulator's lines for the V_CS searches and the lock runs, which the ring's rows stand in for until the demodulator exists. The same commit run by .ci/run on all eight cores of the machine, with PATH=/usr/local/bin:/usr/bin:/bin and an empty HOME, took 381 s and 34.2 CPU minutes of simulation. The CPU figures of the two runs differ by about 13 %, and the cause was not looked into.

The lines of the budget that have no bench yet are the pattern runs on the demodulator (24 CPU minutes), the pump benches (4, shared with the primitives) and the reserve (5). guard_ring_removed and v1p_v1n_short are caught by LVS and run no simulation.

3 Stage ring
============

The stage ring was the whole of the simulation at the first sign-off. Its hand-written deck made 15 transients of 10 us at every PVT point, searching from fixed points at the pump range ends, and took about 200 CPU seconds at tt 27 C on this machine, run alone (204 s of user time for ``signoff sim signoff/demod.toml stage_ring --corner tt --at temp=27 --samples 0`` at commit 3d55c0e, where the testbench still held that deck's control script). The testbench benches/stage_ring_tb.sch starts from a predicted V_CS, runs transients of three periods, stops each search at its tolerance, and makes three runs in a mismatch sample, which holds only the gain and edge rows (doc/ilro.rst, section 6). It took 12.6 CPU seconds at tt 27 C in the run of section 2.
