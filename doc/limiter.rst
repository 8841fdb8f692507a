=========
Limiter
=========

1 Design
========

The cell limiter turns the IF sine on IF_IN (300 mV peak to peak nominal, 1.875 to 2.125 MHz) into the rail-to-rail square B that drives the pulse slicer. INJN starts at the falling edge of B, so each percent of duty error moves the release of V1P by 3.6 degrees at the lower tone, and B is held to 50 +/- 2 % duty.

IF_IN is coupled through C0, one cap_mim_m3_1 unit of 0.5 pF, onto IN, the gate of the class-A input stage M1. IN is biased through R0, a 5 MOhm serpentine of res_xhigh_po_0p35, from VREP, the gate and drain of the replica MR. The replica and the input stage are the same: an nfet_01v8 of W = 4 um and L = 1 um under four pfet_01v8 sources of W = 1 um and L = 4 um on VBP, about 200 nA in each branch. With no signal, X1 therefore rests where the replica rests, and the input stage decides at the crossing of IN through VREP.

Three current-limited gain stages and a minimum-size buffer follow. In each gain stage an nfet_01v8 pulls the output down, and a pfet_01v8 switch on the same input connects the output to a source on VBP. The switch opens when the input is high, so a stage draws current only while its input crosses, and the source limits the crowbar current of that crossing. The sources grow along the chain (100 nA, 200 nA, and a pfet_01v8 of L = 0.35 um before the buffer, which passes 1.3 to 1.9 uA at VDD/2 over the corners in a DC run outside the repository), so the edges sharpen from stage to stage and B rises and falls in under 2 ns. The buffer's input inverter thus sees fast edges, and so does the slicer's own input inverter, whose crowbar current under slow edges would otherwise spend the slicer's current row.

The input stage pulls X1 down with a current that grows exponentially with IN, but pulls it up with its fixed source current, so its output edges are not alike. Every later stage has the same shape, with a slow rising and a fast falling output, and each one inverts, so the slow edges of alternate stages fall on opposite edges of B. The source of each stage, the width of M2 and the length of M3 were chosen on the extracted cell so that the delays of the two edges of B agree at every corner (section 4).

2 Ports
=======

The ports are listed below in the order of the .subckt line that xschem writes (``.subckt limiter IF_IN VBP B VDD VSS``).

====== ========= =====================================================
port   direction function
====== ========= =====================================================
IF_IN  input     IF sine, AC coupled through C0
VBP    input     gate of every source, from the IBIAS diode
B      output    square wave into the slicer's B
VDD    supply    1.8 V, body of every PMOS
VSS    supply    ground, body of every NMOS and of R0
====== ========= =====================================================

VBP must come from a diode-connected pfet_01v8 of W = 1 um and L = 2 um carrying the 100 nA of IBIAS, as for the ring (doc/ilro.rst, section 2).

3 Devices
=========

The devices are listed below (22 MOSFETs with nf = 1, 36 resistor segments and one MIM unit). Each MOSFET is written as drain, gate, source and body.

================ ================== ===== ===== ==========================================
instance         device             W um  L um  nets
================ ================== ===== ===== ==========================================
C0               cap_mim_m3_1       15.65 15.65 IN (top plate), IF_IN (bottom plate)
R1 to R36        res_xhigh_po_0p35  0.35  18.86 VREP to IN in series, body VSS
MPR1 to MPR4     pfet_01v8          1     4     VREP VBP VDD VDD
MR               nfet_01v8          4     1     VREP VREP VSS VSS
MP11 to MP14     pfet_01v8          1     4     X1 VBP VDD VDD
M1               nfet_01v8          4     1     X1 IN VSS VSS
MP21             pfet_01v8          1     2     P2 VBP VDD VDD
MS2              pfet_01v8          0.42  0.15  X2 X1 P2 VDD
M2               nfet_01v8          0.55  0.42  X2 X1 VSS VSS
MP31, MP32       pfet_01v8          1     2     P3 VBP VDD VDD
MS3              pfet_01v8          0.42  0.15  X3 X2 P3 VDD
M3               nfet_01v8          0.42  0.6   X3 X2 VSS VSS
MP41             pfet_01v8          1     0.35  P4 VBP VDD VDD
MS4              pfet_01v8          0.42  0.15  X4 X3 P4 VDD
M4               nfet_01v8          0.42  0.42  X4 X3 VSS VSS
MBP, MBN         pfet, nfet_01v8    0.42  0.15  B X4, the buffer
================ ================== ===== ===== ==========================================

The gain stages present at most 0.32 um2 of gate to the stage before them (M3 and MS3), about 2.6 fF of gate oxide, within the 5 fF of the plan. The pfet_01v8 of L = 4 um carries about 49 nA on VBP and the unit of L = 2 um about 100 nA, nearly whatever its width (DC operating points at tt 27 C, ss -20 C and ff 80 C, run outside the repository), so a branch current is set by the count of devices. The schematic is xschem/limiter.sch, drawn with wires and with labels only on the ports and on VBP, VREP and IN.


4 Testbench and figures
=======================

The testbench benches/limiter_tb.sch places the extracted limiter with the extracted slicer on B, INJ_EN held high, loads of 10 fF on INJP and 5 fF on INJN as in the slicer bench, VBP from a pfet_01v8 diode fed by 100 nA on a supply of its own, and separate supplies for the limiter and the slicer. IF_IN is a sine of 150 mV amplitude with no offset, started at the phase lead of the input high-pass so that IN starts on its steady path. ``make`` netlists it into build/benches/limiter_tb.spice, the deck of the bench limiter in signoff/demod.toml. The deck makes one transient at 1.875 MHz and one at 2.125 MHz, each of 6.5 periods at a 1 ns maximum step with gear integration and reltol = 1e-3. B settles for 4.25 periods and two are measured, and the last quarter period lets the slicer's last pulses end. A run whose mean current flows back into a supply has diverged, which the kit's res_xhigh_po allows at a few hundred volts in one run of about a hundred, and it is repeated at a smaller step and counted in reruns. The deck prints transient_runs, reruns and cpu_s.

The post script ``python3 -m thinring.square`` measures at VDD/2 over the two measured periods: the duty of B, its least high and greatest low level as a share of VDD, its slowest 10 to 90 % edges, the mean supply currents of the limiter and of the slicer, the INJP and INJN widths that the slicer makes from the real B, and one pair of B edge times from which the duty can be worked out. Missing or garbled files, a wrong count of edges, pulses or runs, and a pulse still high at the end of a file fail the run. tests/test_square.py runs this code on synthetic waveforms.

The project rows on the limiter in signoff/demod.toml are listed below. Each holds at tt, ss and ff at -20, 27 and 80 C unless it says otherwise.

======================== ==================== ========== ======================================
row                      figure               limit      where
======================== ==================== ========== ======================================
limiter_duty_min         duty_min_pct         min 48 %   both tones
limiter_duty_max         duty_max_pct         max 52 %   both tones
limiter_high             high_min             min 0.9    share of VDD
limiter_low              low_max              max 0.1    share of VDD
limiter_edges            edge_max_ns          max 20 ns  10 to 90 %, both edges
limiter_current          idd_max_ua           max 1.0 uA VBP diode not counted
limiter_slicer_current   slicer_idd_max_ua    max 1.0 uA the slicer under the real B
limiter_duty_min_mc      duty_min_pct         min 48 %   30 samples at tt 27 C
limiter_duty_max_mc      duty_max_pct         max 52 %   30 samples at tt 27 C
======================== ==================== ========== ======================================

The figures below come from ``signoff sim signoff/demod.toml limiter`` at commit 2673ddb (duty in percent, edges and widths in ns, currents in uA). Widths are the widest INJP and INJN pulses at 1.875 MHz and the narrowest pulse over both tones.

=========== ======= ======= ===== ======= ======= ===== ===== ====== =====
corner      duty    duty    edge  limiter slicer  INJP  INJN  narrow cpu_s
\           1.875   2.125         current current                    
=========== ======= ======= ===== ======= ======= ===== ===== ====== =====
tt -20 C    48.94   48.68   1.48  0.568   0.576   63.6  66.3  62.9   14.2
tt 27 C     49.45   49.20   1.47  0.621   0.614   66.0  66.0  64.9   15.0
tt 80 C     50.06   49.79   1.39  0.693   0.684   68.6  65.2  64.2   14.0
ss -20 C    48.47   48.22   1.68  0.477   0.471   79.1  85.1  77.8   14.2
ss 27 C     49.33   49.14   1.68  0.504   0.484   81.3  82.7  80.0   15.0
ss 80 C     49.64   49.45   1.72  0.544   0.514   84.1  80.3  78.7   13.0
ff -20 C    49.39   49.09   1.41  0.729   0.742   51.9  53.5  51.5   14.6
ff 27 C     50.03   49.74   1.41  0.809   0.797   54.0  53.5  53.0   13.1
ff 80 C     50.71   50.41   1.61  0.922   0.955   56.7  53.1  52.7   13.1
=========== ======= ======= ===== ======= ======= ===== ===== ====== =====

Every row is met at the nine points. B swings from 0 to at least 1.0017 VDD. The duty lies within 1.78 points of 50 %, lowest at ss -20 C and highest at ff 80 C, and it is 0.2 to 0.3 points lower at 2.125 MHz than at 1.875 MHz. The limiter draws at most 0.922 uA and the slicer under the real B at most 0.955 uA, both at ff 80 C and within their 1.0 uA. The slicer's widths stay within its rows (doc/slicer.rst, section 5): the narrowest pulse is 51.5 ns at ff -20 C and the widest at 1.875 MHz 85.1 ns at ss -20 C. With a duty below 50 % the RC node of the slicer peaks lower before B falls, so INJN comes out wider than INJP at the cold corners and narrower at the hot ones.

5 Mismatch
==========

In the 30 mismatch samples of the same run the duty lies between 46.80 % and 51.85 %, and five samples read below 48 % at 2.125 MHz, so limiter_duty_min_mc is not met. limiter_duty_max_mc is met with 51.85 %. The row is listed in signoff/pending and recorded as DR30 in doc/design_review.rst.

The spread was traced by a gate offset of 5 mV on each device of the extracted netlist in turn, at tt 27 C and 2.125 MHz, run outside the repository. It moves the duty by 1.33 points for M1 and 1.40 for MR, 0.63 for MP21, 0.35 for each source of the input stage, 0.23 for each source of the replica and 0.13 for each source of stage 3, and by 0.11 or less for every other device. With the kit's mismatch this adds up to a sigma near 1 %, made mostly of the match of M1 to MR, of the stage-1 sources to the replica's and of the single source of stage 2, whose current sets the delay of X2's slow edge that balances the input stage.

Three changes were tried on the extracted netlist of commit 7e12b4e, each with the gain chain balanced again where it could be, and run with 30 seeds of the kit's mismatch in a deck outside the repository:

- M1 and MR at twice the width, as two devices each, with stage 3 at four units and MP41 at L = 0.5 um. The duty at tt, ss -20 C and ff 80 C stayed within 48.77 to 51.40 %, and the samples had a sigma of 0.75 % at 1.875 MHz and 0.84 % at 2.125 MHz, with a least duty of 47.39 %.
- M1 and MR as one device of W = 8 um with four fingers. The larger capacitance of X1 moved the duty at the same points to 46.53 to 49.14 %, outside the window before any sample was run.
- MP21 as four units in series and parallel, for four times the area at the same current. The slower source moved the duty to 46.12 to 49.91 %.

A spread of 0.5 % would need every one of the three groups at about twice its area again, and each change of size moves the balance of the chain and its current (about 0.92 uA at ff 80 C against 1.0 uA). An input stage whose two edges are alike by construction, such as a differential pair, would remove the need for the balance. A differential input stage with a current-mirror load was simulated at the schematic level, outside the repository. With a pair of W = 2 um and L = 2 um and a mirror of W = 1 um and L = 1 um it kept the duty within 49.50 to 51.14 % at five PVT points, but its offset had a sigma of 8.0 mV. With pair and mirror at W = 4 um and L = 4 um the sigma fell to 2.4 mV, while the slower mirror moved the duty to 55.7 to 59.1 %.

6 Amplitude and input high-pass
===============================

``python3 benches/limiter_input.py`` reruns the tt 27 C and ss -20 C decks of the run of section 4 at peak amplitudes from 20 to 500 mV, and runs an AC analysis of the extracted cell from IF_IN to IN at each point. On the run of section 4 it gave the figures below (duty at 1.875 and 2.125 MHz, least and greatest).

========== ============= =============
amplitude  tt 27 C       ss -20 C
mV peak    duty %        duty %
========== ============= =============
30         43.09 - 45.05 45.22 - 46.65
40         46.34 - 47.82 47.80 - 48.84
45         47.31 - 48.65 48.56 - 49.43
50         48.06 - 49.26 49.08 - 49.76
75         49.79 - 50.42 49.56 - 49.79
100        49.84 - 50.17 49.21 - 49.40
150        49.18 - 49.45 48.50 - 48.71
175        48.91 - 49.18 48.20 - 48.44
200        48.65 - 48.92 47.94 - 48.20
250        48.22 - 48.50 47.57 - 47.84
300        47.91 - 48.19 47.22 - 47.54
500        47.15 - 47.52 46.56 - 46.91
========== ============= =============

The duty stays within 50 +/- 2 % from 50 to 250 mV peak at tt 27 C and from 45 to 175 mV peak at ss -20 C, on the grid of the table. Below that the input stage no longer switches fully, and above it the input stage's exponential pull-down shortens B's low phase more than the balance of the chain makes up.

R0 and C0 alone put the high-pass corner near 64 kHz. The AC gain of IN against IF_IN at the operating point is 0.910 at 2 MHz at tt 27 C and 0.898 at ss -20 C, and it falls to 0.707 of that at 421 kHz and 163 kHz. At the bias point the input stage's gain multiplies the capacitance from IN to X1 (M1's own and about 1.3 fF of wiring), which loads IN below a few hundred kHz. With the 300 mV sine the input stage switches within a small part of each half period, so this capacitance acts as a kick of a few mV on IN at each edge of X1, and the transient rows hold its effect. The corner is above the 200 kHz that the plan gives for the input, and this is recorded as DR31 in doc/design_review.rst.

7 Layout
========

The layout is drawn by ``python3 -m thinring.cells limiter`` (thinring/blocks/limiter.py). C0 stands at the left edge, and R0 beside it in a p-tap ring of its own, joined to the NMOS ring on local interconnect. The devices stand on one pair of facing rows (doc/primitives.rst, section 2) in signal order: the replica, the input stage, then each gain stage with its output linked ahead of its sources and the buffer at the right. IN runs on metal2 from C0's spine over R0, where it takes R0's first head, to M1's gate, and VREP from R0's last head to the replica, both in the middle channel. VBP lies on the middle level next to the PMOS gates, with an empty level between it and the gain nodes. IF_IN is C0's bottom plate strip on metal3 at the bottom edge, VBP a metal2 pin at the left edge, B a metal2 pin at the right edge, and VDD and VSS metal3 straps at the right edge.

``signoff run signoff/demod.toml --only drc,lvs,pex`` at commit 2673ddb (the layout of commit 7e12b4e) gives DRC, LVS and extraction passing on the limiter, and an area of 3291 um2 (112.4 by 29.0 um). C0 takes 353 um2 and R0 in its ring 619 um2, within the 1200 um2 that the area budget gives them, and the rows, whose sources of L = 4 um set their length, take most of the rest. The extracted wiring, coupling included, is 6.4 fF on X1, 3.7 fF on X2, 3.6 fF on X3, 3.0 fF on X4 and 1.8 fF on B, and 21 fF on IN, most of it to IF_IN across C0's plate.

A facing row bridged two stripes of one net from the end of the left stripe, which missed a shorter stripe on the right (the W = 1 um sources beside the W = 0.42 um switches). The shorter stripe now runs on to its bridge, and tests/test_primitives.py holds both orders. The same change adds two short pieces of metal1 to the ring, on stripes that a track already joined, and leaves the Tcl of the slicer and of the delay stage unchanged. The ring's extracted wiring is unchanged at 342.28 fF in all and 14.27 to 14.45 fF a node (``python3 -m thinring.wiring`` after ``signoff extract signoff/demod.toml ilro`` at commit 2673ddb).

8 Checks
========

The duty is compared once with the value worked out from one printed pair of edges. At tt 27 C and 1.875 MHz the run of section 4 prints a rising edge of B at 2490.1 ns and a falling edge at 2753.7 ns. The high time is 263.6 ns of a 533.33 ns period, 49.43 %, against the 49.45 % that the script prints as the mean of both measured periods. A swapped edge would read 50.57 % and a half period 24.7 %.

A 1 ns maximum step was checked against 0.5 ns by rerunning, outside the repository, the tt 27 C deck of the layout of commit 7e12b4e with the bench as it was first written (12.25 periods at 0.5 ns). The duty moved by at most 0.014 points, the currents by at most 0.8 %, and the edge figures, which rest on the simulator's time points, from 1.18 to 1.47 ns, while the CPU time fell from 41.6 to 23.3 s for runs of 12.25 periods. Over the window of 4.25 to 6.25 periods the duty read within 0.11 points of the mean over 8.25 to 12.25 periods at tt 27 C and ss -20 C.

9 CPU time
==========

The nine PVT points took 2.10 CPU minutes, about 14 CPU s a point for two transients of 6.5 periods, and the 30 samples 6.74 CPU minutes, 8.84 in all on eight cores. The limiter shares the plan's 16 CPU minutes of sub-cell benches with the stage ring and the slicer (doc/simulation_budget.rst, section 2). Its mismatch samples are the part that the plan moves onto the demodulator's lock samples once they exist.
