==============
Pulse slicer
==============

1 Design
========

The cell slicer turns the limiter's square wave B into the two injection pulses of the ring: INJP after each rising edge of B and INJN after each falling edge. It follows the pulse slicer of "A 1.0 V, 5.4 pJ/bit GFSK Demodulator Based on an Injection Locked Ring Oscillator for Low-IF Receivers" (IEEE Access, 2020), Section II, with the widths set by the ring's margin budget (section 3) rather than by the 25 % duty of the reference.

An inverter pair of the slicer's own buffers B into BB and BD. BD drives R1, so the charge of the RC node is drawn from the slicer's supply. R1 and the capacitance of the RC node delay B, and a threshold inverter squares the slow RC ramp into DN. DL (the delayed copy of B) and its buffered complement DN2 follow. The XOR of BD and DL is drawn as an AOI22 (X = not(BD DL + BB DN2)) and is high from each edge of B until the RC node has crossed the trip point. Two NAND3 gates and output inverters give INJP = X BD INJ_EN and INJN = X BB INJ_EN, so INJ_EN low holds both pulses low. X rises only after BB has fallen or BD has fallen, so neither gate sees X before its copy of B has settled, and no runt pulse appears on the wrong edge. Every gate is drawn from nfet_01v8 and pfet_01v8, except the pull-up of the threshold inverter (section 2.2).

C1 does not settle within a half period. For a square drive between 0 and VDD the RC node swings between VDD / (1 + exp(T/(2 tau))) and its complement, and with a trip point at VDD/2 each pulse lasts w = tau ln(2 / (1 + exp(-T/(2 tau)))), with tau the product of R1 and the capacitance of the RC node. The delays of the threshold inverter and of the gates add a few nanoseconds.

2 Sizing
========

2.1 R1 and the capacitance of the RC node
-----------------------------------------

The plan's starting point was R1 of about 500 kOhm of res_xhigh_po_1p41 segments and C1 of about 0.2 pF (tau near 105 ns). In the kit's continuous models, which sign-off simulates, res_xhigh_po has the same corner spread at every width (the sheet resistance moves by 15 % at ss and ff), so the 1.41 um width gains nothing in spread. It carries poly-to-substrate capacitance of about 0.10 fF for each kOhm, against 0.021 fF at 0.69 um and 0.004 fF at 0.35 um, because the capacitance grows with the area and the resistance falls with the width (section 2.1 of doc/primitives.rst gives the model). Every femtofarad on the RC node swings by about 1.7 V twice a period and costs about 3.4 nA at 2 MHz. R1 of 500 kOhm on 1.41 um segments with 0.2 pF drew about 0.7 uA for the RC node alone in a schematic run at tt 27 C, with 50 fF of its own capacitance.

R1 is therefore 0.94 MOhm of res_xhigh_po_0p35, ``Serpentine.for_value(0.9425e6, "res_xhigh_po_0p35", segments=8)`` (eight segments of 16.0 um). The RC node carries the gates of the threshold inverter (6.5 um2 of oxide, about 54 fF), C1 of 15 fF (``MimArray(value=15e-15)``, one unit of 2.58 um), R1's own capacitance (about 4 fF) and the wiring. The gate oxide moves by -3.5 % and +3.6 % at ss and ff, against the sheet resistance, while the MIM capacitance moves with it by about 13 %. Carrying most of the node on the gate narrows the spread of tau over corners and makes the long threshold inverter cheap in crowbar current.

2.2 Threshold inverter
----------------------

A threshold that moves by 5 % of VDD moves each width by about 10 ns at tau of 100 ns, and in opposite senses for INJP and INJN. The trip point must sit at VDD/2 at every corner. pfet_01v8 cannot do this, because its threshold is 0.8 V to 1.05 V over the corners, at or above VDD/2 at 1.6 V, so a pull-up of pfet_01v8 is in weak inversion at the trip point. ``python3 benches/slicer_trip.py`` sweeps three forms at every corner and temperature and drives each with a ramp over the supply in 250 ns, about the slope of the RC node. Its figures are below (trip point as a share of VDD, peak current of the stage at its trip point, and the delay from the ramp's crossing of VDD/2 to that of DN, for a rising and a falling ramp).

============ ============= ================ =============== ===============
form         trip of VDD   peak current uA  delay, rising   delay, falling
                                            ramp, ns        ramp, ns
============ ============= ================ =============== ===============
plain        0.363 - 0.389 0.009 - 0.494    -14.5 - 9.1     47.0 - 85.0
diode        0.485 - 0.512 0.001 - 1.147    2.0 - 43.7      11.6 - 53.2
lvt (drawn)  0.478 - 0.510 0.164 - 1.215    7.2 - 19.7      11.4 - 31.9
============ ============= ================ =============== ===============

The plain form (pfet_01v8 of 0.84/6 um over nfet_01v8 of 0.42/6 um) trips near 0.37 VDD. The diode form (a diode-connected nfet_01v8 in the source of the pull-down) centres the trip point, but both of its devices sit near their threshold at the trip point, so at ss and -20 C it carries about 1 nA there and takes up to 53 ns to switch. The drawn form uses a pfet_01v8_lvt of 0.62/5.0 um over an nfet_01v8 of 0.42/8 um. It trips within 2.2 % of VDD/2 at every corner and switches within 32 ns, and its long channels hold its crowbar current near 0.1 uA over a period at ff and 80 C. pfet_01v8_lvt is a 1.8 V device of the kit, drawn by Magic's generator like the others. This is the one device of the slicer that is not nfet_01v8 or pfet_01v8, and it is written up as DR19 in doc/design_review.rst.

2.3 Devices
-----------

The devices are listed below (34 MOSFETs with nf = 1, eight resistor segments and one MIM unit). Each MOSFET is written as drain, gate, source and body, and all unlisted sizes are W = 0.42 um and L = 0.15 um.

=================== ================== ===== ===== ==========================================
instance            device             W um  L um  nets
=================== ================== ===== ===== ==========================================
MP1, MN1            pfet, nfet_01v8                BB B, input inverter
MP2, MN2            pfet, nfet_01v8                BD BB, drives R1 and the logic
R1 to R8            res_xhigh_po_0p35  0.35  16.0  BD to RC in series, body VSS
C1                  cap_mim_m3_1       2.58  2.58  RC to VSS
MPT                 pfet_01v8_lvt      0.62  5.0   DN RC VDD VDD
MNT                 nfet_01v8          0.42  8     DN RC VSS VSS
MP3, MN3            pfet, nfet_01v8    0.42  1     DL DN, the delayed copy of B
MP4, MN4            pfet, nfet_01v8                DN2 DL
MXP1 to MXN4        pfet, nfet_01v8                AOI22, X = not(BD DL + BB DN2)
MBP1 to MAP3        pfet, nfet_01v8                NAND3 of X, BD and INJ_EN, output GP
MBN1 to MAN3        pfet, nfet_01v8                NAND3 of X, BB and INJ_EN, output GN
MOPP, MOPN          pfet, nfet_01v8    0.84        INJP GP (the PMOS is 0.84 um wide)
MONP, MONN          pfet, nfet_01v8    0.84        INJN GN (the PMOS is 0.84 um wide)
=================== ================== ===== ===== ==========================================

MP3 and MN3 have 1 um channels, so the slow edge of DN draws little crowbar current. The schematic is xschem/slicer.sch, drawn with wires and with labels only on the ports and on the nets that cross the sheet (BB, BD, DL, DN2, X and INJ_EN). RC and DN are named so that the testbench can probe them.

3 Margin budget and width bounds
================================

At the lower tone the sampling margin of the ring is 136.8 degrees less the duty angle of the pulse, the release time of the ring node and the duty error of B (architecture section 3.1). The design target is 35 degrees. The duty error of B is taken as 2 % of a period, which the plan's probe measured as 7.7 degrees, until the limiter is built. The release cost of each corner is taken from the ring as measured: E = 136.8 - 0.675 w - margin_low, where w is the ring bench's pulse width in ns at 1.875 MHz (0.675 degrees for each ns) and margin_low the ring's figure at that corner. The widest pulse that leaves 35 degrees is then (136.8 - 35 - 7.7 - E) / 0.675 ns.

The figures of the ring come from ``signoff run signoff/demod.toml`` at commit 7a09033 with the measurement code of commit 39b09fe (doc/ilro.rst, section 12). The bounds are listed below.

=========== =========== ========== ========= ===========
corner      ring width  margin_low release   widest
            ns          deg        cost deg  pulse ns
=========== =========== ========== ========= ===========
tt -20 C    68.08       49.43      41.4      78.0
tt 27 C     64.81       50.55      42.5      76.4
tt 80 C     61.51       51.35      43.9      74.3
ss -20 C    103         39.4       27.9      98.1
ss 80 C     70.08       52.92      36.6      85.2
ff -20 C    61.28       49.16      46.3      70.8
ff 27 C     58.02       49.99      47.6      68.8
ff 80 C     54.78       50.77      49.1      66.7
=========== =========== ========== ========= ===========

The ring does not lock at ss -20 C and ss 27 C yet (doc/ilro.rst, section 12), so the plan's figures stand there: the probe of four extracted stages with ideal pulses (architecture section 3.2) gave margin_low of 39.4 degrees with 103 ns at ss -20 C, and that bound (98.1 ns) is taken for ss 27 C as well. Each row holds the smallest bound of its corner: 74.3 ns at tt, 66.7 ns at ff, 85.2 ns at ss 80 C and 98.1 ns at ss -20 C and 27 C. These are well below the 25 % of the specification's description (133 ns at 1.875 MHz).

At the upper tone the ring's phase grows with the INJN width, by about one degree for each degree of width (doc/phase_study.rst). The bound keeps the rising edge of V2N 35 degrees short of the wrap at 180 degrees: w + (145 - margin_high) / 0.765 ns at 2.125 MHz, smallest at ff 80 C with 53.27 ns and 107.3 degrees, which gives 102.6 ns.

Both widths must be at least 50 ns at every corner and tone (architecture section 3.2). The window is therefore 50 ns at ff and 2.125 MHz to 66.7 ns at ff and 1.875 MHz, and 85.2 ns at ss 80 C, a ratio of 1.70 between the narrowest and the widest corner.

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
slicer_width_low_ss_cold  width_max_low_ns     max 98.1   ss, -20 C and 27 C
slicer_width_high         width_max_high_ns    max 102.6  every corner and temperature
slicer_pulses_disabled    pulses_disabled      max 0      every corner and temperature
slicer_current            idd_ua               max 1.0 uA every corner and temperature
slicer_width_min_mc       width_min_ns         min 50 ns  30 samples
slicer_width_low_mc       width_max_low_ns     max 74.3   30 samples, the bound at tt
slicer_width_high_mc      width_max_high_ns    max 102.6  30 samples
========================= ==================== ========== ==========================================
