=================
Simulation budget
=================

1 Budget
========

One clean run of the three sign-off configurations, faults included, must spend at most 90 CPU minutes in simulation, so that CI ends within 60 minutes on a machine with 2 cores. Every ngspice run prints its CPU time as cpu_s, which benches/cpu_time.sh reads from /proc for the calling ngspice process, because the rusage command of the installed ngspice reports elapsed time only. ``python3 benches/cpu_table.py`` sums these figures for each bench and configuration from the run folders that ``signoff run`` leaves in build/signoff, and it fails where a run folder has no cpu_s or a garbled one, or where a bench of the configuration left no run. .ci/run prints this table after sign-off.

2 Measured run
==============

The figures below come from ``taskset -c 6,7 bash .ci/run`` on a clean clone of main at commit 53a26ec, with PATH=/usr/local/bin:/usr/bin:/bin, an empty HOME and CI=true. taskset holds the run to two cores, so signoff runs two simulations at a time, as it does on the smallest machine that the project can be given. The whole of .ci/run took 1493 s. The table gives the CPU minutes of each bench against the line of the plan's budget that it falls under.

============= ========================= ==== ======= ====================================== ==========
configuration bench                     runs CPU min budget line                            line, min
============= ========================= ==== ======= ====================================== ==========
primitives    resistor, capacitor,      11   0.03    pump and primitives                    4
              mirror
pump          mismatch                  126  1.09    pump and primitives                    4
pump          fault on mismatch, 1 run  1    0.01    simulated faults                       6
demod         stage_ring                39   2.69    sub-cell benches (stage ring, slicer,  16
                                                     limiter, ring current)
demod         slicer                    39   3.15    sub-cell benches                       16
demod         limiter                   39   9.35    sub-cell benches                       16
demod         ring                      40   28.12   V_CS searches and lock with trim, 9    50
                                                     PVT points and 30 samples, until the
                                                     demodulator's rows replace them
demod         faults on ring, 2 runs    2    1.96    simulated faults                       6
all           total                     297  46.38   total                                  90
============= ========================= ==== ======= ====================================== ==========

The pump and the primitives take 1.12 CPU minutes against their line of 4. The pump's mismatch bench makes 126 runs, of which the 117 for the mismatch rows are DC operating points of about 0.4 CPU s each, and the 9 pulse runs about 3 CPU s each (doc/pump.rst, section 5). The stage ring, the slicer and the limiter together take 15.2 CPU minutes against the 16 of the plan's line for the sub-cell benches, and the whole run stays at 46.4 of the 90. The limiter spent 2.1 CPU minutes on its nine PVT points and 6.9 on its 30 mismatch samples in the run at commit 34cefa4, each a pair of transients of 6.5 periods (doc/limiter.rst, section 9). The plan's first cut moves the mismatch samples of the slicer and the limiter onto the demodulator's 30 lock samples, about 8 CPU minutes, once those exist. The slicer spent 1.25 CPU minutes on its nine PVT points and 2.11 on its 30 mismatch samples in the run at commit 113d209, each sample making only the four runs at the outer tones and duties (doc/slicer.rst, section 4). The resistor and capacitor benches take 0.3 CPU s each and the mirror bench 1.7 CPU s for its nine points. The ring bench runs at about 1.7 CPU seconds a simulated microsecond at reltol = 1e-3, against 3.0 at reltol = 1e-4 (doc/ilro.rst, section 13), and its 40 runs come from the plan's lines for the V_CS searches (10) and the lock runs (9 and 31), which the ring's rows stand in for until the demodulator exists. An eight-core run of .ci/run at commit b7ab35e, before the pump bench printed its supply current and before the pump's unit tests, took 492 s with 46.62 CPU minutes of simulation.

Earlier, at commit 34cefa4 before the pump, the same two-core run took 1481 s and 46.4 CPU minutes, and at commit 113d209 before the limiter 1241 s and 38.7 CPU minutes.

The lines of the plan that have no bench yet are the pattern runs on the demodulator (29 CPU minutes before the plan's cuts) and the single UP and DN pulses on the demodulator (6). guard_ring_removed and v1p_v1n_short are caught by LVS and run no simulation.

3 Stage ring
============

The stage ring was the whole of the simulation at the first sign-off. Its hand-written deck made 15 transients of 10 us at every PVT point, searching from fixed points at the pump range ends, and took about 200 CPU seconds at tt 27 C on this machine, run alone (204 s of user time for ``signoff sim signoff/demod.toml stage_ring --corner tt --at temp=27 --samples 0`` at commit 3d55c0e, where the testbench still held that deck's control script). The testbench benches/stage_ring_tb.sch starts from a predicted V_CS, runs transients of three periods, stops each search at its tolerance, and makes three runs in a mismatch sample, which holds only the gain and edge rows (doc/ilro.rst, section 6). It took 12.6 CPU seconds at tt 27 C in the run of section 2.
