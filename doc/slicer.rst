==============
Pulse slicer
==============

1 Design
========

The cell slicer turns the limiter's square wave B into the two injection pulses of the ring: INJP after each rising edge of B and INJN after each falling edge. It follows the pulse slicer of "A 1.0 V, 5.4 pJ/bit GFSK Demodulator Based on an Injection Locked Ring Oscillator for Low-IF Receivers" (IEEE Access, 2020), Section II, with the widths set by the ring's margin budget (section 3) rather than by the 25 % duty of the reference. Every gate is drawn from nfet_01v8 and pfet_01v8, except the pull-up of the threshold inverter (section 2.2).

An inverter pair of the slicer's own buffers B into BB and BD. BD drives R1, so the charge of the RC node is drawn from the slicer's supply. R1 and the capacitance of the RC node delay B, and a threshold inverter squares the slow RC ramp into DN. DL (the delayed copy of B) and its buffered complement DN2 follow. The XOR of B and its delayed copy, gated by B, is B and not the delayed copy, and gated by the complement of B it is the delayed copy and not B. Each gated XOR is therefore one NAND3 with INJ_EN as its third input, followed by an output inverter: INJP = BD DN2 INJ_EN and INJN = BB DL INJ_EN. INJ_EN low holds both pulses low. An edge of B reaches its own gate through one or two inverters before the delayed copy can change, so no runt pulse appears on the other edge.

C1 does not settle within a half period. For a square drive between 0 and VDD the RC node swings between VDD / (1 + exp(T/(2 tau))) and its complement, and with a trip point at VDD/2 each pulse lasts w = tau ln(2 / (1 + exp(-T/(2 tau)))), with tau the product of R1 and the capacitance of the RC node. The delays of the threshold inverter and of the gates add a few nanoseconds.

2 Sizing
========

2.1 R1 and the capacitance of the RC node
-----------------------------------------

The plan's starting point was R1 of about 500 kOhm of res_xhigh_po_1p41 segments and C1 of about 0.2 pF (tau near 105 ns). In the kit's continuous models, which sign-off simulates, res_xhigh_po has the same corner spread at every width (the sheet resistance moves by 15 % at ss and ff), so the 1.41 um width gains nothing in spread. It carries poly-to-substrate capacitance of about 0.10 fF for each kOhm, against 0.021 fF at 0.69 um and 0.004 fF at 0.35 um, because the capacitance grows with the area and the resistance falls with the width (section 2.1 of doc/primitives.rst gives the model). The RC node swings by about 1.7 V, so every femtofarad on it costs about 3.4 nA at 2 MHz. In a schematic deck run outside the repository at tt 27 C, R1 of 500 kOhm on 1.41 um segments with 0.2 pF drew about 0.7 uA for the RC node alone, 50 fF of it R1's own capacitance, against the slicer's 1.0 uA. The same deck gave 147.3, 63.1 and 29.6 kOhm for single segments of 20 um at 0.35, 0.69 and 1.41 um at tt, 15 % more at ss and 15 % less at ff at each width, and the same values at -20, 27 and 80 C: ngspice does not apply the temperature terms of this model, so R1 does not move with temperature in any bench.

R1 is therefore 1.03 MOhm of res_xhigh_po_0p35, ``Serpentine.for_value(1.025e6, "res_xhigh_po_0p35", segments=8)`` (eight segments of 17.4 um). The RC node carries the gates of the threshold inverter (6.5 um2 of oxide, about 54 fF), C1 of 15 fF (``MimArray(value=15e-15)``, one unit of 2.58 um), R1's own capacitance (about 4 fF) and the wiring. The gate oxide moves by -3.5 % and +3.6 % at ss and ff, against the sheet resistance, while the MIM capacitance moves with it by about 13 %. Carrying most of the node on the gate narrows the spread of tau over corners and makes the long threshold inverter cheap in crowbar current.

2.2 Threshold inverter
----------------------

A threshold that moves by 5 % of VDD moves each width by about 10 ns at tau of 100 ns, and in opposite senses for INJP and INJN. The trip point must sit at VDD/2 at every corner. pfet_01v8 cannot do this, because its threshold is near 0.8 V to 1 V over the corners, at or above VDD/2 at 1.6 V, so a pull-up of pfet_01v8 is in weak inversion at the trip point. ``python3 benches/slicer_trip.py`` (run at commit 6013b53) sweeps three forms at every corner and temperature and drives each with a ramp over the supply in 250 ns, about the slope of the RC node. Its figures are below (trip point as a share of VDD, peak current of the stage at its trip point, and the delay from the ramp's crossing of VDD/2 to that of DN, for a rising and a falling ramp).

============ ============= ================ =============== ===============
form         trip of VDD   peak current uA  delay, rising   delay, falling
                                            ramp, ns        ramp, ns
============ ============= ================ =============== ===============
plain        0.363 - 0.389 0.009 - 0.494    -14.5 - 9.1     47.0 - 85.0
diode        0.485 - 0.512 0.001 - 1.147    2.0 - 43.7      11.6 - 53.2
lvt (drawn)  0.478 - 0.510 0.164 - 1.215    7.2 - 19.7      11.4 - 31.9
============ ============= ================ =============== ===============

The plain form (pfet_01v8 of 0.84/6 um over nfet_01v8 of 0.42/6 um) trips near 0.37 VDD. The diode form (a diode-connected nfet_01v8 in the source of the pull-down) centres the trip point, but both of its devices sit near their threshold at the trip point, so at ss and -20 C it carries about 1 nA there and takes up to 53 ns to switch. The drawn form uses a pfet_01v8_lvt of 0.62/5.0 um over an nfet_01v8 of 0.42/8 um. It trips within 2.2 % of VDD/2 at every corner and switches within 32 ns, and its long channels hold its crowbar current to about 0.18 uA, averaged over a period at ff and 80 C, in a schematic deck run outside the repository. pfet_01v8_lvt is a 1.8 V device of the kit, drawn by Magic's generator like the others. This is the one device of the slicer that is not nfet_01v8 or pfet_01v8, and it is written up as DR19 in doc/design_review.rst.

2.3 Choices made on the extracted cell
--------------------------------------

The first layout (commit 053ca75) carried a second inverter pair that made a copy of B for the logic, a separate XOR drawn as an AOI22 (X = not(BD DL + BB DN2)) ahead of two NAND3 gates of X, and R1 of 1.09 MOhm with C1 of 27 fF. ``signoff sim signoff/demod.toml slicer --samples 0`` on its extraction gave 1.28 uA at ff 80 C, and the same deck with every extracted capacitor except those on RC removed gave 0.85 uA, so 0.43 uA went into the wiring of the switching nets (85 fF). The layout of commit 38878bf, with facing rows (doc/primitives.rst, section 2) and without the second copy of B, cut that wiring to 42 fF and the current to 0.966 uA, but its narrowest pulse at ff -20 C was 47.3 ns. A longer R1 widens every pulse, and it also lengthens the time that the RC node spends in the threshold inverter's window, so the current grew with it (1.04 uA with 17.1 um segments, by the same deck with the segment lengths changed in the extracted netlist). The same edit with the AOI22 removed and each NAND3 fed with DN2 or DL directly gave 0.89 uA with widths from 50.1 ns at 17.1 um, because the XOR's node and its 12 fF of wiring toggled twice a period. The drawn slicer therefore computes the gated XOR in the NAND3 gates, and R1 has segments of 17.4 um.

2.4 Devices
-----------

The devices are listed below (26 MOSFETs with nf = 1, eight resistor segments and one MIM unit). Each MOSFET is written as drain, gate, source and body, and all unlisted sizes are W = 0.42 um and L = 0.15 um.

=================== ================== ===== ===== ==========================================
instance            device             W um  L um  nets
=================== ================== ===== ===== ==========================================
MP1, MN1            pfet, nfet_01v8                BB B, input inverter
MP2, MN2            pfet, nfet_01v8                BD BB, drives R1 and the logic
R1 to R8            res_xhigh_po_0p35  0.35  17.4  BD to RC in series, body VSS
C1                  cap_mim_m3_1       2.58  2.58  RC to VSS
MPT                 pfet_01v8_lvt      0.62  5.0   DN RC VDD VDD
MNT                 nfet_01v8          0.42  8     DN RC VSS VSS
MP3, MN3            pfet, nfet_01v8    0.42  1     DL DN, the delayed copy of B
MP4, MN4            pfet, nfet_01v8                DN2 DL
MBP1 to MAP3        pfet, nfet_01v8                NAND3 of DN2, BD and INJ_EN, output GP
MBN1 to MAN3        pfet, nfet_01v8                NAND3 of DL, BB and INJ_EN, output GN
MOPP, MOPN          pfet, nfet_01v8    0.84        INJP GP (the PMOS is 0.84 um wide)
MONP, MONN          pfet, nfet_01v8    0.84        INJN GN (the PMOS is 0.84 um wide)
=================== ================== ===== ===== ==========================================

MP3 and MN3 have 1 um channels, so the slow edge of DN draws little crowbar current. The RC node carries the 6.5 um2 gate oxide of MPT and MNT. The schematic is xschem/slicer.sch, drawn with wires and with labels only on the ports and on the nets that cross the sheet (BB, BD, DL, DN2 and INJ_EN). RC and DN are named so that the testbench can probe them.

3 Margin budget and width bounds
================================

At the lower tone the sampling margin of the ring is 136.8 degrees less the duty angle of the pulse, the release time of the ring node and the duty error of B (architecture section 3.1). The design target is 35 degrees. The bounds below take the duty error of B as 2 % of a period, which the plan's probe measured as 7.7 degrees of margin, and section 3.1 sets them against the duty that the limiter gives. The release cost of each corner is taken from the ring as measured: E = 136.8 - 0.675 w - margin_low, where w is the ring bench's pulse width in ns at 1.875 MHz (0.675 degrees for each ns) and margin_low the ring's figure at that corner. The widest pulse that leaves 35 degrees is then (136.8 - 35 - 7.7 - E) / 0.675 ns.

The figures of the ring come from ``signoff run signoff/demod.toml`` at commit 7a09033 with the measurement code of commit 39b09fe (doc/ilro.rst, section 12). The bounds are listed below.

=========== =========== ========== ========= ===========
corner      ring width  margin_low release   widest
            ns          deg        cost deg  pulse ns
=========== =========== ========== ========= ===========
tt -20 C    68.08       49.43      41.4      78.0
tt 27 C     64.81       50.55      42.5      76.4
tt 80 C     61.51       51.35      43.9      74.3
ss -20 C    76.51       54.81      30.3      94.5
ss 27 C     73.34       54.87      32.4      91.4
ss 80 C     70.08       52.92      36.6      85.2
ff -20 C    61.28       49.16      46.3      70.8
ff 27 C     58.02       49.99      47.6      68.8
ff 80 C     54.78       50.77      49.1      66.7
=========== =========== ========== ========= ===========

The ss -20 C and ss 27 C lines come from the redrawn ring, which locks there: ``signoff sim signoff/demod.toml ring --samples 0`` at commit c0cd6d7. Before the redraw the ring did not lock at those points, and the plan's probe of four extracted stages with ideal pulses (architecture section 3.2) set the bound at 98.1 ns (margin_low of 39.4 degrees with 103 ns at ss -20 C). The ring's own release gives 94.5 and 91.4 ns, tighter, so 91.4 ns replaces 98.1 ns. The other lines are those of the earlier run and were not renewed, because the redrawn ring only loosens them (its bounds are 67.9 ns at ff 80 C, 77.2 ns at tt 80 C and 87.1 ns at ss 80 C in the same run). Each row holds the smallest bound of its corner: 74.3 ns at tt, 66.7 ns at ff, 85.2 ns at ss 80 C and 91.4 ns at ss -20 C and 27 C. These are well below the 25 % of the specification's description (133 ns at 1.875 MHz).

At the upper tone the ring's phase grows with the INJN width, by about one degree for each degree of width (doc/phase_study.rst). The bound keeps the rising edge of V2N 35 degrees short of the wrap at 180 degrees: w + (145 - margin_high) / 0.765 ns at 2.125 MHz, smallest at ff 80 C with 53.27 ns and 107.3 degrees, which gives 102.6 ns.

Both widths must be at least 50 ns at every corner and tone (architecture section 3.2). The window is therefore 50 ns at ff and 2.125 MHz to 66.7 ns at ff and 1.875 MHz, and 85.2 ns at ss 80 C, a ratio of 1.70 between the narrowest and the widest corner.

3.1 Measured duty error of B
----------------------------

The duty of B (time above VDD/2 over a period) from the extracted limiter driving the extracted slicer is listed below, by ``signoff sim signoff/demod.toml limiter -j 8 --out build/sim_lim`` at commit 2673ddb. The error is the duty less 50 %, as an angle at 1.875 MHz, and a positive error is a late falling edge of B, which starts INJN late. The widths are those that the slicer makes from this B at 1.875 MHz (injp_max_ns_1875 and injn_max_ns_1875). At 2.125 MHz every duty is 0.2 to 0.3 points lower.

=========== ================ =============== ============== ==============
corner      duty of B %      error deg       INJP ns        INJN ns
=========== ================ =============== ============== ==============
tt -20 C    48.944           -3.80           63.59          66.29
tt 27 C     49.454           -1.97           65.98          65.98
tt 80 C     50.060           +0.22           68.61          65.18
ss -20 C    48.475           -5.49           79.07          85.06
ss 27 C     49.328           -2.42           81.28          82.67
ss 80 C     49.641           -1.29           84.09          80.26
ff -20 C    49.391           -2.19           51.89          53.53
ff 27 C     50.028           +0.10           53.95          53.48
ff 80 C     50.711           +2.56           56.72          53.10
30 samples  47.186 to 51.848 -10.13 to +6.65 64.90 to 66.74 64.85 to 66.89
=========== ================ =============== ============== ==============

The latest B is 2.56 degrees late at ff 80 C over the nine points and 6.65 degrees late in the samples (sample 2 at tt 27 C). An early B does not cost margin at the lower tone. The ring's lock runs with INJN started late by these amounts at ff 80 C lost 2.84 and 7.29 degrees of margin_low (doc/ilro.rst, section 13.2), about 1.1 times the angle, and these losses take the place of the 7.7 degrees in the bounds below. Both are applied at every corner, although only ff 80 C, tt 80 C and ff 27 C have a late B and the samples were drawn at tt 27 C.

=========== ========= =========== ============ ============
corner      release   widest,     widest, nine widest, 30
\           cost deg  2 % budget  points       samples
\                     ns          ns           ns
=========== ========= =========== ============ ============
tt -20 C    41.4      78.0        85.3         78.7
tt 27 C     42.5      76.4        83.6         77.1
tt 80 C     43.9      74.3        81.6         75.0
ss -20 C    30.3      94.5        101.7        95.1
ss 27 C     32.4      91.4        98.6         92.0
ss 80 C     36.6      85.2        92.4         85.8
ff -20 C    46.3      70.8        78.0         71.4
ff 27 C     47.6      68.8        76.1         69.5
ff 80 C     49.1      66.7        73.9         67.3
=========== ========= =========== ============ ============

The measured duty error loosens every bound, by 7.2 ns with the worst of the nine points and by 0.6 ns with the worst sample. The width rows in signoff/demod.toml keep the tighter bounds of the 2 % budget (section 5). Every width that the slicer makes from the real B lies within them, the closest being INJP at ss 80 C (84.09 ns against 85.2 ns). With INJN as the limiter and the slicer make it, the least margin_low of the ring was 48.11 degrees at ss 80 C (doc/ilro.rst, section 13.2), with INJP at the ring bench's 70.08 ns.

4 Testbench
===========

The testbench benches/slicer_tb.sch places the extracted slicer with an ideal square B from a pulse source of 1 ns edges, INJ_EN from a piecewise-linear source, and loads of 10 fF on INJP (an injection switch, the sampling flip-flop's clock and wiring) and 5 fF on INJN (a switch and wiring). ``make`` netlists it into build/benches/slicer_tb.spice, the deck of the bench slicer in signoff/demod.toml. The deck makes nine transients, at 1.875, 2.0 and 2.125 MHz, each with B high for 48, 50 and 52 % of the period. B rises first a quarter period in, the slicer settles for two periods, two more are measured, and INJ_EN falls a quarter period after the fifth rising edge of B, which leaves two and a half periods with INJ_EN low. Each run writes its waveforms to slicer_<kHz>_<duty>.txt, every run uses gear integration, reltol = 1e-3 and a 2 ns maximum step, and the deck prints transient_runs and cpu_s. A mismatch sample makes only the four runs at 1.875 and 2.125 MHz and 48 and 52 %, where the widest and the narrowest pulses are.

The post script ``python3 -m thinring.pulses`` reads the files and measures at VDD/2. A pulse counts when it starts after the third rising edge of B and before INJ_EN falls. Every width is the worst pulse of its run. The current is the mean supply current over the two periods from the third to the fifth rising edge of B, by trapezoids over the simulator's steps. Pulses while INJ_EN is low are counted as rising crossings of INJP or INJN at VDD/4, because a runt that reaches a quarter of the supply already starts to turn a switch on. Missing or garbled files, too few edges of B and an INJ_EN that never falls fail the run, and a folder must hold either the nine runs or the four of a mismatch sample. tests/test_pulses.py runs this code on synthetic waveforms.

The figures of the bench are listed below. Per-run figures carry the tag of the run (for example injp_ns_1875_48).

==================== ========================================================================
figure               meaning
==================== ========================================================================
width_min_ns         narrowest INJP or INJN pulse over every run
width_max_low_ns     widest pulse at 1.875 MHz over its duties
width_max_mid_ns     widest pulse at 2.0 MHz
width_max_high_ns    widest pulse at 2.125 MHz
share_max            widest pulse as a share of its period
width_diff_ns        greatest difference between the INJP and INJN widths of a run
idd_ua               supply current at 2.0 MHz and 50 %, C1's charge included
idd_max_ua           greatest supply current over the runs
pulses_disabled      pulses while INJ_EN is low, over every run
injp_ns_<tag> ...    per run: both widths, their shares and difference, the current, the
                     pulses while INJ_EN is low and the number of pulses measured
==================== ========================================================================

5 Rows
======

The project rows on the slicer in signoff/demod.toml are listed below. Each holds at tt, ss and ff at -20, 27 and 80 C unless it says otherwise, and the three mismatch rows hold 30 fixed-seed samples at tt 27 C.

========================= ==================== ========== ==========================================
row                       figure               limit      where
========================= ==================== ========== ==========================================
slicer_width_min          width_min_ns         min 50 ns  every corner and temperature
slicer_width_low_tt       width_max_low_ns     max 74.3   tt
slicer_width_low_ff       width_max_low_ns     max 66.7   ff
slicer_width_low_ss_hot   width_max_low_ns     max 85.2   ss, 80 C
slicer_width_low_ss_cold  width_max_low_ns     max 91.4   ss, -20 C and 27 C
slicer_width_high         width_max_high_ns    max 102.6  every corner and temperature
slicer_pulses_disabled    pulses_disabled      max 0      every corner and temperature
slicer_current            idd_ua               max 1.0 uA every corner and temperature
slicer_width_min_mc       width_min_ns         min 50 ns  30 samples
slicer_width_low_mc       width_max_low_ns     max 74.3   30 samples, the bound at tt
slicer_width_high_mc      width_max_high_ns    max 102.6  30 samples
========================= ==================== ========== ==========================================

6 Layout
========

The layout is drawn by ``python3 -m thinring.cells slicer`` (thinring/blocks/slicer.py). R1 stands at the left edge in a p-tap ring of its own, with both heads at the bottom. The logic (the input pair, both NAND3 gates and the output drivers) and the delay tier (the threshold inverter, MP3/MN3 and MP4/MN4) are each a pair of facing rows (doc/primitives.rst, section 2), the delay tier over the logic tier. The columns are ordered so that each net's landings lie close together, and DL and DN2 drop on metal3 from the delay tier beside the NAND3 gates that they feed. C1 stands over the delay tier with its top plate's pad over the threshold inverter, and RC runs from R1 on metal3 and metal4 along the top, crossing no other net. B and INJ_EN have pins on the left edge, INJP and INJN on the right edge, and VDD and VSS on metal3 straps at the right.

``signoff run signoff/demod.toml`` at commit 6013b53 gives DRC, LVS and extraction passing on the slicer. The cell is 751.9 um2, within the 1400 um2 that the area budget gives R1 and C1 alone. The extracted wiring is 57.3 fF in all: 11.2 fF on RC, which adds to C1, and 30.8 fF on the switching nets, counting a capacitor between two of them on both. The largest are GP (4.1 fF), INJ_EN, BD, BB and GN (3.8 to 4.1 fF each).

7 Figures
=========

The figures below come from ``signoff run signoff/demod.toml`` at commit 6013b53 (widths in ns, current in uA). The narrowest pulse is the least over the nine runs, the widest at each tone the greatest over its three duties, and the difference the greatest between the INJP and INJN widths of one run.

=========== ========= ========= ========= ======= ====== ======= ======= =====
corner      narrowest widest at widest at INJP    widest current current cpu_s
\                     1.875 MHz 2.125 MHz - INJN  share  2.0 MHz most
=========== ========= ========= ========= ======= ====== ======= ======= =====
tt -20 C    61.83     66.43     65.57     3.98    0.139  0.538   0.574   18.7
tt 27 C     64.23     65.55     65.29     1.08    0.139  0.574   0.620   17.9
tt 80 C     63.70     68.57     67.59     3.91    0.144  0.655   0.712   17.3
ss -20 C    76.16     85.39     83.92     7.76    0.178  0.446   0.468   16.7
ss 27 C     78.76     82.77     81.66     2.90    0.174  0.461   0.487   17.4
ss 80 C     77.66     84.13     82.77     4.79    0.176  0.486   0.512   15.0
ff -20 C    50.92     53.36     52.89     2.42    0.112  0.691   0.742   16.9
ff 27 C     52.36     53.65     53.66     1.16    0.114  0.752   0.848   17.2
ff 80 C     52.26     56.34     56.02     3.72    0.119  0.917   0.973   17.2
=========== ========= ========= ========= ======= ====== ======= ======= =====

Every row of section 5 is met at every corner and temperature. The narrowest pulse is 50.92 ns at ff -20 C against 50 ns, and the widest at ss 80 C is 84.13 ns against 85.2 ns, so the window of section 3 is nearly filled at both ends. The widths hardly change with the tone, because the RC node settles to within 0.05 V of the rails in a half period. No pulse appeared with INJ_EN low. The current is highest at ff 80 C, 0.917 uA against 1.0 uA at 2.0 MHz and 0.973 uA at 2.125 MHz.

In the 30 mismatch samples at tt 27 C the narrowest pulse ranged from 63.34 to 65.12 ns (sigma 0.42 ns), the widest at 1.875 MHz from 65.44 to 66.92 ns and the widest at 2.125 MHz from 64.36 to 66.15 ns, so the three mismatch rows are met. A sample took 7.4 CPU s for its four runs.

8 Checks
========

``bash benches/slicer_step.sh`` reruns the deck that signoff wrote for one point at half the maximum step (1 ns) and at reltol = 1e-4. On the run of section 7 it gave the figures below.

==================== ======== ======== ======== ======== ======== ========
figure               tt 27 C  tt 27 C  tt 27 C  ff -20 C ff -20 C ff -20 C
\                     bench    1 ns     1e-4     bench    1 ns     1e-4
==================== ======== ======== ======== ======== ======== ========
narrowest, ns        64.231   64.598   64.772   50.922   51.186   51.398
widest 1.875 MHz, ns 65.549   65.970   66.178   53.364   53.462   53.564
widest 2.125 MHz, ns 65.291   65.580   65.515   52.886   53.276   53.294
current, uA          0.574    0.581    0.589    0.691    0.699    0.683
cpu_s                16.7     25.9     23.6     17.5     26.5     24.5
==================== ======== ======== ======== ======== ======== ========

Halving the step moves the widths by at most 0.42 ns (0.3 degrees at 1.875 MHz, within the 1 degree that a phase figure must keep) and the current by 1.2 %. reltol = 1e-4 moves them by at most 0.63 ns and 2.5 %. The bench settings therefore read the narrowest pulse up to 0.5 ns short, which errs on the side of the 50 ns row.

``python3 benches/slicer_check.py`` reruns the 2.0 MHz, 50 % run of the tt 27 C point with RC and DN written, and compares the widths with the unsettled R1C1 formula. R1 is the extracted 1.025 MOhm. The RC node carries C1 (14.9 fF by the kit's model), 11.2 fF of wiring and 53.8 fF of gate oxide of the threshold inverter. RC swung between 0.043 V and 1.755 V, and DN crossed VDD/2 when RC stood at 1.043 V on the rising ramp and 0.720 V on the falling one, which includes the inverter's delay. With the whole oxide counted, tau is 81.9 ns, and w = tau ln((VDD - V_low) / (VDD - V_trip)) gives 68.9 ns for INJP and tau ln(V_high / V_trip) gives 73.0 ns for INJN, against 65.10 and 65.30 ns measured. The swing of RC implies tau = 67.4 ns (65.8 fF, so the gate acts as 0.74 of its oxide), which gives 56.8 and 60.1 ns, and the gates after the threshold inverter add the rest. C1 alone would give 12.9 and 13.6 ns, so the capacitance of the threshold inverter's gate must be counted. INJP starts 0.48 ns after the rising edge of B and INJN 0.51 ns after the falling edge, so neither edge is swapped.

9 Open items
============

The bounds of section 3 come from the ring as it stands and from the 2 % budget for the duty error of B. The duty that the limiter gives loosens them by 0.6 to 7.2 ns (section 3.1), and the rows keep the 2 % bounds. The ring's lock runs with the real INJN kept INJP at the ring bench's width, so the widest real INJP (84.09 ns at ss 80 C) has not been run in the ring. The upper-tone bound counts no duty error. An early B lowers margin_high, to 89.54 degrees at ss -20 C with the earliest sample's duty (doc/ilro.rst, section 13.2), and that bound was not derived again. The window between the narrowest and the widest pulse over the corners leaves about 1 ns at each end. The threshold inverter's trip point rises with temperature (0.478 VDD at ss -20 C to 0.510 VDD at ff 80 C in ``python3 benches/slicer_trip.py``), which widens INJP when hot and narrows it when cold, and is the largest part of the spread after R1 and C1. The pulse widths are not yet held by the ring's lock rows with the slicer in place, which needs the demodulator top. The slicer's input inverter is driven here by an ideal B with 1 ns edges. Under the limiter's real B, whose edges take at most 1.72 ns, the slicer draws at most 0.955 uA (ff 80 C), held by the row limiter_slicer_current of the limiter bench (doc/limiter.rst, section 4).
