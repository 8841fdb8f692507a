===========================
ILRO delay stage and ring
===========================

1 Design
========

The cell ilro_delay is one differential stage of the four-stage injection-locked ring of "A 1.0 V, 5.4 pJ/bit GFSK Demodulator Based on an Injection Locked Ring Oscillator for Low-IF Receivers" (IEEE Access, 2020), Section II, moved to SKY130 1.8 V devices. Two inverters (INP to OUTN, INN to OUTP) and a cross-coupled latch across OUTP and OUTN draw every pull-up current from one starved node, vsrc. The NMOS pull-downs are not starved. vsrc is fed by a split source:

- MFIX1 and MFIX2, two repeated pfet_01v8 units mirrored from the IBIAS diode with their gates on VBP, give a fixed share, nominally 100 nA for each unit.
- MSRC, with its gate on VCS, gives the tuned share through a serpentine of six res_xhigh_po_0p35 segments from VDD (node vdeg).

Raising VCS lowers the tuned share and so lowers f0. A stage switches when the rising output of the stage before it passes the NMOS threshold of its inverter, so at a given current f0 follows the NMOS threshold over corners. The fixed share carries part of the current without V_CS headroom, which lets the tuned share work with less resistance and a smaller corner spread of the resistor drop.

The node capacitance is the gates of the next stage and of the latch and the wiring of the layout, which adds about 20 fF to each ring node (section 5). No MOS capacitor is used. The inverter PMOS devices have L = 0.5 um, because with L = 0.15 um the ring nodes stopped near 57 % of VDD at ff, 80 C (section 7). The likely cause is the current that a partly turned-off short PMOS leaks from vsrc into the NMOS pull-down, which the longer channel cuts.

2 Ports
=======

The ports are listed below in the order of the .subckt line that xschem writes (``.subckt ilro_delay INP INN OUTP OUTN VCS VBP VDD VSS``).

====== ========= =====================================================
port   direction function
====== ========= =====================================================
INP    input     positive input, drives OUTN
INN    input     negative input, drives OUTP
OUTP   output    positive output
OUTN   output    negative output
VCS    input     gate of the tuned source, higher VCS gives lower f0
VBP    input     gate of the fixed source, from the IBIAS diode
VDD    supply    1.8 V, body of every PMOS
VSS    supply    ground, body of every NMOS and of the resistors
====== ========= =====================================================

VBP must come from a diode-connected pfet_01v8 of W = 1 um and L = 2 um carrying the 100 nA of IBIAS, with its source and body on VDD. A mirror ratio is set by repeating this unit and never by widening it, because in the kit's models a pfet_01v8 of L = 2 um carries nearly the same current at W = 0.42, 1 and 1.5 um for the same gate voltage.

3 Devices
=========

The devices of one stage are listed below (11 MOSFETs, every one with nf = 1 and mult = 1, and six resistor segments). Each MOSFET is written as drain, gate, source and body.

============ ================== ===== ===== ===== ============================================
instance     device             W um  L um  count nets
============ ================== ===== ===== ===== ============================================
R1 to R6     res_xhigh_po_0p35  0.35  15    6     VDD, vres1 to vres5, vdeg in series, body VSS
MSRC         pfet_01v8          3.0   0.45  1     vsrc VCS vdeg VDD
MFIX1, MFIX2 pfet_01v8          1.0   2.0   2     vsrc VBP VDD VDD
MPN, MPP     pfet_01v8          0.42  0.5   2     OUTN INP vsrc VDD, OUTP INN vsrc VDD
MNN, MNP     nfet_01v8          0.42  0.15  2     OUTN INP VSS VSS, OUTP INN VSS VSS
MLPP, MLPN   pfet_01v8          0.42  1.0   2     OUTP OUTN vsrc VDD, OUTN OUTP vsrc VDD
MLNP, MLNN   nfet_01v8          0.42  0.15  2     OUTP OUTN VSS VSS, OUTN OUTP VSS VSS
============ ================== ===== ===== ===== ============================================

The long-channel latch PMOS keeps the latch weak, so little of the vsrc current is lost into the falling output while the rising one charges.

4 Choice of the source form
===========================

Both forms of the current source were swept on the schematic in a ring of four stages (benches/ring_sweep). The study ring loads every ring node with an ideal 20 fF, which is used in this study only. It stands for the 15 to 17 fF of wiring that extraction puts on a stage's output and the next stage's input, with about 4 fF more in effect from the coupling of the two ring nodes (section 5). IBIAS and its diode sit on a separate supply, so the ring current is I(VDD) alone. The corner library (benches/ring_sweep/corners.lib) composes the kit's continuous model files, because the kit's own tt, ss and ff sections keep resistors and capacitors nominal. f0 is taken from the rising edges of V1P at VDD/2 after 3 us, from the first to the last edge, and a point also fails when V1P stays above 10 % of VDD at its low level or below 75 % of VDD at its top. V_CS for 1.8, 2.0 and 2.2 MHz is interpolated on a 0.1 V grid from 0.3 V to 1.4 V, and the gain is taken from two further runs at 20 mV on either side of the 2.0 MHz point.

The degenerated-only form (benches/ring_sweep/ilro_delay_degen.sch) is the same stage without MFIX1 and MFIX2, with MSRC at L = 0.3 um. The figures below come from run A, ``python3 benches/ring_sweep/sweep.py``, started from the repository root.

The table lists, for each form, V_CS for 2.2, 2.0 and 1.8 MHz and the gain at 2.0 MHz. A dash marks a frequency that the sweep did not reach between 0.3 V and 1.4 V.

======== ===== ===== ===== ====== ===== ===== ===== ======
corner   split                    degenerated only
-------- ------------------------ ------------------------
\        V2.2  V2.0  V1.8  MHz/V  V2.2  V2.0  V1.8  MHz/V
======== ===== ===== ===== ====== ===== ===== ===== ======
ss -20 C 0.438 0.484 0.535 4.20   --    0.305 0.345 5.00
ss 27 C  0.559 0.606 0.661 4.01   0.382 0.422 0.462 4.99
ss 80 C  0.693 0.745 0.799 3.81   0.513 0.553 0.594 4.96
tt -20 C 0.708 0.751 0.794 4.64   0.564 0.596 0.631 5.94
tt 27 C  0.829 0.873 0.923 4.32   0.679 0.712 0.747 5.85
tt 80 C  0.966 1.012 1.068 4.03   0.811 0.845 0.880 5.75
ff -20 C 0.923 0.962 1.001 5.04   0.805 0.834 0.862 7.07
ff 27 C  1.048 1.087 1.141 4.52   0.923 0.952 0.981 6.91
ff 80 C  1.188 1.237 1.290 4.00   1.058 1.087 1.117 6.78
======== ===== ===== ===== ====== ===== ===== ===== ======

The split source is chosen. It meets both range rows and the gain ceiling at all nine corners of run A, with 38 mV of headroom at ss -20 C and 110 mV at ff 80 C on the study ring. The degenerated-only form misses 2.2 MHz at ss -20 C and ss 27 C, and its gain comes within 1 MHz/V of the 8 MHz/V ceiling at ff -20 C. Less resistance would lift its ss figures but steepen the gain further. The degenerated-only ring also stops above about 0.7 V at ss -20 C, while the fixed share keeps the split ring running at 1.19 MHz or more at any V_CS, so a trim that overshoots never stops the OSC output that it counts.

5 Layout
========

The layout is drawn by ``python3 -m thinring.cells ilro_delay`` (thinring/blocks/ilro_delay.py). The PMOS devices form the upper row and the NMOS devices the lower row, each PMOS placed over the NMOS of the same inverter or latch half. Sources and drains run on metal1 into the channel between the rows, gates into the channels outside them, and metal3 jumpers join the ring nets across the channels. The serpentine sits to the right with both of its ends facing the inner channel. The track order keeps the two ring nodes, and each inverter's input and output, at least two track pitches apart, with a supply or bias track position between them. With the study's devices, this took the extracted OUTP to OUTN coupling from 4.8 fF to 2.3 fF and the INN to OUTP coupling from 3.5 fF to 0.3 fF. The final stage has 1.8 fF and 0.3 fF.

``signoff run signoff/demod.toml`` gives the figures below. DRC, LVS and extraction pass. Four stages take about 3030 um2, within the 4200 um2 that the area budget gives the ring devices and their degeneration resistors together.

================================== ==========
figure                             value
================================== ==========
area (bounding box)                758 um2
wiring capacitance, whole cell     57 fF
wiring on OUTP, OUTN               9 to 10 fF
wiring on INP, INN                 5 to 6 fF
================================== ==========

6 Extracted ring
================

The testbench benches/stage_ring_tb.sch places four extracted stages in a ring, the last crossed into the first, with V_CS from an ideal source and VBP from a pfet_01v8 diode fed by 100 nA on a supply of its own. ``make`` netlists it into build/benches/stage_ring_tb.spice, the deck that signoff/demod.toml runs. Each run is a transient of three periods of the frequency expected for that run, at a 2 ns maximum step, and f0 is taken from the first to the last rising crossing of s2n at VDD/2. From the initial condition the first rising edge of s2n comes about half a period in, and f0 read from the first three edges lies at most 0.11 % above the settled figure (section 8), so no settling window is needed. A run with fewer than three crossings reads as 0 Hz, so a stalled ring steers the search instead of voiding the run.

A seed run of 2.5 periods is made first at a predicted V_CS for 2.0 MHz, 0.896 V + 1.4 (VDD - 1.8 V) + 2.8 mV/K (T - 27 C), taken from the extracted stages. Its f0 is read from its first two rising edges, which lies within 0.25 % of the settled figure, about 1 mV of V_CS (section 8), and it only places the first pair, so it enters no search. A pair of runs 20 mV either side of the point that the seed and a seed gain of 4.3 MHz/V put at 2.0 MHz follows. The gain is the difference quotient of the pair, and its two runs are checked for unclean edges, which are crossings of s2n at VDD/2 that are not matched at 20 % and 80 % of VDD. A pair that does not bracket 2.0 MHz is run again around the point that all runs so far give, three pairs at most. Searches for 2.0, 2.2 and 1.8 MHz then follow from all runs so far, by regula falsi (Illinois) inside a bracket, otherwise by inverse quadratic interpolation through three runs at least 10 mV apart, a secant through two or the seed gain, each step at most 0.3 V and V_CS held within 20 mV of the rails. A search stops at 0.2 % of its target, after six runs, or where its next point has been run already, and prints the V_CS reached with its frequency error, so an unreached target fails the error row instead of passing at a clamp. The supply current of the four stages and the swing of s2n are taken from the run that the 2.0 MHz search reports, the current averaged over whole periods between its first and last rising edge. A run with fewer than three rising edges has its current averaged over the whole run instead, as the ring bench does over its counting window, so a stopped ring reads the current it draws and not 0. The change leaves every figure of the bench at tt 27 C as it was (1.0633 uA from ``signoff sim signoff/demod.toml stage_ring --corner tt --at temp=27 --samples 0`` at commits 322f90a and 128ef1f). Averaging every run over its whole length would read 1.0596 uA (0.35 % lower) in the same command, on a copy of the deck that averages every run over its length, because the start of the run and its last part period are counted too.

A mismatch sample holds only the gain and unclean-edge rows, so it stops after the pair and makes three runs. The deck reads the supply and the kit's mismatch switch (MC_MM_SWITCH) through .csparam lines, the latter to tell the two cases apart. Every run prints its CPU time as cpu_s, from benches/cpu_time.sh, because the rusage command of the installed ngspice reports elapsed time only.

The project rows on ilro_delay in signoff/demod.toml hold these figures at tt, ss and ff, each at -20, 27 and 80 C. The row stage_gain_bracketed, and its 30-sample form, holds that the pair which gives the gain brackets 2.0 MHz, so the gain is always measured at the 2.0 MHz point. The table below lists the figures of ``signoff run signoff/demod.toml`` at commit 8ea6d0e. Every row is met.

=========== ====== ====== ====== =========== ======== ======== ====
corner      V2.2   V2.0   V1.8   gain MHz/V  ring uA  swing %  runs
=========== ====== ====== ====== =========== ======== ======== ====
ss -20 C    0.465  0.511  0.559  4.27        0.97     105      6
ss 27 C     0.593  0.641  0.692  4.05        0.97     104      6
ss 80 C     0.735  0.784  0.840  3.83        0.97     104      6
tt -20 C    0.726  0.767  0.812  4.75        1.06     105      7
tt 27 C     0.852  0.897  0.947  4.30        1.06     105      7
tt 80 C     0.997  1.045  1.102  3.88        1.06     102      7
ff -20 C    0.935  0.973  1.017  4.95        1.11     104      8
ff 27 C     1.067  1.111  1.164  4.24        1.07     100      7
ff 80 C     1.220  1.268  1.337  3.65        0.99     92       9
=========== ====== ====== ====== =========== ======== ======== ====

Columns V2.2, V2.0 and V1.8 are V_CS in volts for that f0 in MHz, swing is the peak-to-peak swing of s2n as a share of VDD (a little over 100 % where coupling carries the node past the rails), and runs is the number of transients, the seed included.

The rows' limits and worst figures are listed below.

======================= ============== ================= ============
row                     limit          worst             where
======================= ============== ================= ============
stage_vcs_for_2p2mhz    at least 0.4 V 0.465 V           ss -20 C
stage_vcs_for_1p8mhz    at most 1.4 V  1.337 V           ff 80 C
stage_error_2p2mhz      at most 0.5 %  0.17 %            tt 80 C
stage_error_1p8mhz      at most 0.5 %  0.16 %            ss 80 C
stage_trim_error        at most 0.5 %  0.15 %            ff 27 C
stage_tuning_gain       at most 8      4.95 MHz/V        ff -20 C
stage_unclean_edges     at most 0      0                 every corner
stage_current           at most 1.5 uA 1.11 uA           ff -20 C
stage_gain_bracketed    at least 1     1                 every corner
======================= ============== ================= ============

The headroom is about 65 mV at both ends of the pump's range. The ring current of 1.06 uA at tt 27 C lies within the 1.5 uA line of the current budget.

The mismatch rows hold the gain, the unclean edges and the bracketing pair in each of 30 fixed-seed samples at tt 27 C. In the same run the gain ranged from 3.77 to 4.84 MHz/V (mean 4.28 MHz/V, sigma 0.26 MHz/V), no sample had an unclean edge, and every first pair bracketed 2.0 MHz, so each sample made three runs. The hand-written deck gave 3.27 to 4.99 MHz/V over its 30 samples, but the samples are not the same ones, because the mismatch draws follow the order of the devices in the netlist, which xschem writes differently.

The first sign-off ran the hand-written deck benches/stage_ring.sp (removed since, and kept in the history at commit f49df72), with 10 us runs measured after 2 us, a search from fixed points at the pump range ends, and the gain 20 mV on either side of the 2.0 MHz point. The testbench was first netlisted with that deck's control script unchanged. At tt 27 C the two gave V_CS of 0.8512 and 0.8511 V, 0.8965 and 0.8963 V, 0.9459 and 0.9457 V for 2.2, 2.0 and 1.8 MHz, a gain of 4.266 and 4.264 MHz/V, f0 of 4.978 and 4.979 MHz at 0.4 V and a ring current of 1.142 and 1.143 uA, so every figure agreed within 0.05 %. The figures came from ``signoff sim signoff/demod.toml stage_ring --corner tt --at temp=27 --samples 0`` at commit 3d55c0e and from ``signoff sim signoff/demod.toml stage_ring --corner tt`` at commit f49df72. The frequency errors at the found points (0.145 and 0.149 % at 2.0 MHz) differ by more, because they are the residuals of two searches that stop at 0.2 %.

Against the hand-written deck, the present bench gives V_CS within 2 mV and the gain within 2.2 % at every corner. The ring current reads about 7 % lower (1.063 against 1.143 uA at tt 27 C), because the hand-written deck took a plain mean over the time points of the run at 2.09 MHz, where the points crowd at the edges, while the present bench averages over whole periods at 2.0 MHz. ngspice's own average over ten periods gives 1.0647 uA at the same point (section 8). The hand-written deck also ran the pump range ends, which no row holds. At ff 80 C it gave 1.70 MHz at V_CS = 1.4 V, 6 % below 1.8 MHz, where the tuned share is off and f0 rests on the fixed share. The present bench does not run those points.

With 20 fF on each node the study ring of section 4 comes within 50 mV of these figures (V_CS for 2.0 MHz is 0.873 V there against 0.897 V here at tt 27 C), but the rows hold the extracted bench, not the study.

7 Iterations on the extracted netlist
=====================================

The first stage from the study (with two PMOS capacitors of 2 um by 0.8 um on the outputs, inverter PMOS of L = 0.15 um and one MFIX) missed on the extracted netlist. The wiring roughly doubled the node capacitance, and V_CS for 2.2 MHz fell to 0.17 V at ss -20 C. Without the capacitors the range was met, but the ring nodes stopped at 57 % of VDD at ff 80 C and 78 % at tt 27 C. With the inverter PMOS at L = 0.5 um every node swung rail to rail, and a second MFIX unit moved the range back up. Each step below was run by ``signoff sim signoff/demod.toml stage_ring --corner C --at temp=T`` on a copy of the tree with the device table of thinring/blocks/ilro_delay.py changed as stated, and the final stage is the last row.

============================================== ============ ============ ============= ============
change                                         V2.2 ss -20  V1.8 ff 80   swing ff 80   swing tt 27
============================================== ============ ============ ============= ============
study stage as extracted (6 segments of 15 um) 0.17 V       1.06 V       64 %          85 %
PMOS capacitors removed                        0.40 V       1.24 V       57 %          78 %
and latch NMOS at L = 1 um                     0.36 V       1.21 V       58 %          79 %
capacitors removed, inverter PMOS L = 0.5 um   0.28 V       1.10 V       100 %         107 %
and a second MFIX unit                         0.40 V       1.22 V       99 %          107 %
and inverter PMOS at W = 0.42 um (final)       0.46 V       1.34 V       93 %          104 %
============================================== ============ ============ ============= ============

8 Checks of the measurement
===========================

tests/test_stage_ring.py runs the netlisted testbench on behavioural stand-in stages (tests/cases/stage_standin.spice) whose frequency follows a known law of V_CS. A linear law of 4 MHz minus 2.5 MHz/V gives V_CS = 0.72, 0.80 and 0.88 V for 2.2, 2.0 and 1.8 MHz and a gain of 2.5 MHz/V, as the hand calculation does. A rising law gives a negative gain. A fastest frequency 0.6 % below 2.2 MHz gives an error of 0.6 %, and 0.4 % below gives 0.4 %. A ring that stops above 0.85 V, or everywhere, gives errors that fail. Stand-ins that each draw a fixed current from VDD give the ring current of all four within 0.5 %, running at 2.0 MHz or stopped, and a stopped ring drawing 2 uA fails the current row. A dip of each high half to 30 % of VDD, or a swing of 70 % of VDD, is counted as unclean edges. An edge cut by the start or the end of a run is not counted.

The figures below come from ``bash benches/stage_ring_step.sh``, run after ``signoff run signoff/demod.toml`` at commit 8ea6d0e on the deck and the ngspice start-up file that signoff wrote for tt 27 C, at the V_CS found for 2.0 MHz (0.8966 V). They are listed in the table below.

=================================== ============ ============ ==============
measure                             2 ns step    1 ns step    method
=================================== ============ ============ ==============
f0, bench run of 1.5 us             1.99768 MHz  1.99841 MHz  edges
f0, 10 us run after 2 us            1.99632 MHz  1.99699 MHz  edges
f0, 10 us run, ten periods          1.99632 MHz  1.99699 MHz  ngspice meas
current, bench run of 1.5 us        1.0633 uA    1.0644 uA    trapezoid
current, 10 us run, ten periods     1.0647 uA    1.0646 uA    ngspice meas
=================================== ============ ============ ==============

The short run reads f0 0.068 % above the 10 us run at 2 ns and 0.071 % above at 1 ns, within the 0.2 % that a frequency figure must keep, and halving the step moves it by 0.037 %. ngspice's own measure of ten periods agrees with the edge method to six digits, and its average of the supply current agrees with the bench's within 0.13 %. The whole bench at 1 ns gave V_CS of 0.8532, 0.8969 and 0.9461 V for 2.2, 2.0 and 1.8 MHz, against 0.8524, 0.8966 and 0.9470 V at 2 ns, a ring current of 1.0643 uA against 1.0633 uA, and a gain of 4.308 MHz/V against 4.296 MHz/V.

The same script was run on the deck of every corner, as ``for run in build/signoff/demod/spec/stage_ring/*_temp_*; do bash benches/stage_ring_step.sh $run; done``. It also takes the gain from settled runs of 8 us, over nine periods after the fifth rising edge, 20 mV and 5 mV either side of the 2.0 MHz point. The results are listed in the table below, where short is the bench's run, long the 10 us run measured after 2 us, and the last column is the largest move of the three V_CS figures when the whole bench runs at 1 ns.

=========== ============= ============= ============= ========== ========== ==========
corner      f0 short      f0 at 1 ns    current       gain       gain       V_CS at
\           against long  against 2 ns  against meas  bench      settled    1 ns
=========== ============= ============= ============= ========== ========== ==========
ss -20 C    +0.023 %      +0.163 %      -0.22 %       4.27       4.25       0.8 mV
ss 27 C     +0.055 %      +0.068 %      -0.08 %       4.05       4.03       0.6 mV
ss 80 C     +0.091 %      -0.016 %      -0.10 %       3.83       3.79       0.2 mV
tt -20 C    +0.055 %      +0.139 %      -0.26 %       4.75       4.71       0.9 mV
tt 27 C     +0.068 %      +0.037 %      -0.13 %       4.30       4.26       0.9 mV
tt 80 C     +0.113 %      -0.008 %      -0.08 %       3.88       3.86       0.2 mV
ff -20 C    +0.128 %      -0.050 %      -0.13 %       4.95       5.00       1.3 mV
ff 27 C     +0.065 %      -0.074 %      -0.16 %       4.24       4.25       1.4 mV
ff 80 C     +0.059 %      -0.090 %      -0.21 %       3.65       3.61       0.8 mV
=========== ============= ============= ============= ========== ========== ==========

Every frequency stays within 0.2 % of the longer run and of the run at half the step. The single period that a seed run reads, from the first to the second rising edge of the bench's run, lies 0.04 % to 0.25 % above the longer run (0.25 % at ff -20 C), which is about 1 mV of V_CS. The bench's gain lies within 1.1 % of the settled difference quotient over 20 mV either side, and within 1.6 % of its own figure at half the step (4.24 against 4.31 MHz/V at ff 27 C). Over 5 mV either side the settled quotient scatters by up to 5 % from the 20 mV one (5.24 against 5.00 MHz/V at ff -20 C), because an error of 0.05 % in f0 (1 kHz) is a quarter of what 1 mV of V_CS moves it, so the gain is taken over the wider span.

9 Ring
======

The cell ilro is the four-stage ring of the demodulator. Stage 1 takes stage 4 straight (INP from V4P, INN from V4N), and stages 2 to 4 take the stage before them crossed (INP from V(k-1)N), so the rising edge of VkN follows that of V(k-1)N by about 225 degrees, as in the reference's Fig. 7. Every stage output carries the same load, drawn in xschem/ilro_load.sch for the two outputs of a stage:

- an injection switch, nfet_01v8 of W = 1 um and L = 0.15 um, from the node to VSS;
- a tap inverter of W = 0.42 um and L = 0.15 um, whose pull-up runs through a limiter, a pfet_01v8 unit of W = 1 um and L = 2 um on VBP that the two taps of a stage share.

The switch on V1P has its gate on INJN and the one on V1N on INJP. The six others are dummies with their gates on VSS. The tap of V2N drives V2NBUF and the tap of V3N drives OSC, each through an output inverter of W = 0.42 um and L = 2 um. The limiter keeps the crowbar current of a tap on the slow ring edges (90 ns from 20 % to 80 % at tt 27 C) under the 100 nA of one unit. The output inverters read the tap outputs, whose rising edges are as slow, and their long channel holds their own crowbar current down (section 12).

The ports are listed below in the order of the .subckt line.

====== ========= ======================================================
port   direction function
====== ========= ======================================================
INJP   input     injection pulse at each rising edge of B, pulls V1N low
INJN   input     injection pulse at each falling edge of B, pulls V1P low
VCS    input     gate of the tuned sources of all four stages
VBP    input     gate of the fixed sources and of the tap limiters
OSC    output    buffered V3N, for the trim counter
V2NBUF output    buffered V2N, for the sampling flip-flop
VDD    supply    1.8 V
VSS    supply    ground
====== ========= ======================================================

10 Ring layout
==============

The layout is drawn by ``python3 -m thinring.cells ilro`` (thinring/blocks/ilro.py). Each stage stands on two facing rows, PMOS over NMOS, with the gate pads of both rows towards a middle channel. A complementary pair shares a column, so its gate is one metal1 strap across the channel and each output is a short metal1 link between the P and N drains. A switch (N only) or a source (P only) has a column to itself and reaches the middle channel on a half link. From the outer end of a stage the columns are MSRC, MFIX1, the limiter, MFIX2, the V1N-side switch, the two inverters with the latch between them, the other switch, the two taps and, in stages 2 and 3, the output inverter. Every load of a node therefore stands within a few columns of the drains that drive it, and the node's middle track spans only the core of its stage.

Stages 1 and 2 form the upper row and stages 4 and 3 the lower row. Stages 2 and 3 are mirrored, so the four cores meet at the middle of the cell and the serpentines of the degeneration resistors stand at the two outer edges. V2 and V4 change rows on a straight metal3 run at a column that both stages share, about one stage height long. V1 and V3 stay in their row and run on metal4, V1 above the upper row and V3 below the lower one, from one core to the next. In the middle channel OUTP and OUTN lie two levels apart with the GP track between them, which is VSS in stages 2 to 4, because coupling between the two outputs of a stage counts twice against the ring's speed. VDD, VSS, VCS and VBP come in on metal3 straps at both outer edges, joined by metal4 buses along the top and bottom, and INJP, INJN, OSC and V2NBUF leave on metal3 at the top and bottom edges.

The wiring of the stages and runs alone gave 7.9 to 10.4 fF a node, below the 14 fF floor of the wiring window (DR25). Each node therefore carries a load drawn in metal: a metal2 plate over a metal1 sheet on VSS (V2 and V4, in the band between the rows, and V3) or on VDD (V1, above the upper row). The plate widths are set in the generator from the extraction and bring every node to about 14.3 fF, near the floor, because the ring must be as fast as the window allows at ss -20 C (section 12).

``signoff run signoff/demod.toml --only drc,lvs,pex`` at commit c0cd6d7 gives DRC, LVS and extraction passing on ilro, and an area of 4090 um2. The layout as it stands since commit 753f788 takes 4323.2 um2 (the same command at commit 2673ddb), 123 um2 over the 4200 um2 that the area budget gives the ring devices and their resistors. ``python3 -m thinring.wiring`` on that extraction gives the node wiring below, next to that of the layout before the redraw (clean-clone run of .ci/run at commit 674fc12). The total of every extracted capacitor is 342.28 fF, against 475.67 fF before, and equals sign-off's ilro.wiring_fF of the same extraction (``signoff run signoff/demod.toml --only pex -v``).

==== ============ ============ ==========================
node before (fF)  after (fF)   partner node after (fF)
==== ============ ============ ==========================
v1p  33.89        14.31        2.70
v1n  33.42        14.45        2.70
v2p  34.02        14.29        1.19
v2n  34.70        14.32        1.19
v3p  32.84        14.30        2.21
v3n  34.58        14.36        2.21
v4p  32.99        14.27        1.34
v4n  36.39        14.32        1.34
==== ============ ============ ==========================

The partner column is the coupling between the two outputs of the stage, part of each node's figure. It is larger on V1 and V3, whose metal4 runs lie 2 um apart over most of their length.

11 Ring testbench
=================

The testbench benches/ilro_tb.sch places the extracted ring with a 4 pF loop capacitor on VCS (the size of the pump's), 5 fF loads on OSC and V2NBUF, VBP from a pfet_01v8 diode fed by 100 nA on a supply of its own, and INJP and INJN from pulse sources of 2 ns edges. ``make`` netlists it into build/benches/ilro_tb.spice, the deck of the bench ring in signoff/demod.toml. V_CS is set by an initial condition on the loop capacitor, which holds it through each run. Every run uses reltol = 1e-3 and, except the edge run below, a 2 ns maximum step (section 13).

The free-running searches follow architecture section 5.1. Each step is a transient of 5 us with the injection off, and the rising edges of OSC at VDD/2 from 1 us on are counted. With at least 3 edges f0 is taken from the first to the last of them, and with fewer the step reads 0 Hz, so a stopped ring steers the search. The trim searches 2.0 MHz between 0.4 V and 1.4 V, starting at a predicted V_CS of 0.593 V + 1.4 (VDD - 1.8 V) + 2.8 mV/K (T - 27 C). The searches for 2.2 MHz and 1.8 MHz follow from all runs so far, between 20 mV and VDD - 20 mV. Each search takes regula falsi (Illinois) inside a bracket, else a secant through the two nearest runs or a seed gain of -4.3 MHz/V, each step at most 0.3 V, and stops at 0.2 % of its target, after six runs, or at a point already run. Every step is printed (``trim step vcs_v = ... edges = ... f0_hz = ...`` for the trim). A mismatch sample runs only the trim.

At a PVT point the ring also runs free at each end of the pump range, 0.4 V and 1.4 V, with the same 5 us run and counting window. A point that a search has already run is not run again. The deck prints f0_0p4v_mhz and f0_1p4v_mhz, except where fewer than 3 edges were counted, so that a stopped ring fails its row for want of a figure instead of passing the row at 1.4 V as 0 Hz.

The edges of OSC and V2NBUF are timed at a PVT point in one more free-running run at the trimmed V_CS, from the same initial state, at a 0.2 ns maximum step (edge_max_step) and for 0.5 us plus 1.2 periods. The bench's 2 ns step would leave one or two points on a rising edge of a few ns. The rise time runs from the last crossing of 10 % of the supply before the first crossing of 90 % after 0.5 us, and the fall time from the last crossing of 90 % before the first crossing of 10 % after 0.5 us. A separate run at a 0.1 ns maximum step for 1.5 us, on the circuit of the deck that signoff wrote for tt 27 C at commit 322f90a (the layout before the redraw) with a control script of that run alone, gave rise times of 3.20 ns (OSC) and 1.72 ns (V2NBUF) and fall times of 24.0 ns and 29.0 ns for the first edges after 0.5 us, within 1.6 % of the bench's figures at that commit, and took 16.9 CPU s against 5.6 s for the bench's edge run. In that run the first edges after the initial condition were not settled (the first OSC rise was 15 % short), while the edges after 0.5 us agreed with those one period later within 0.5 %. The comparison was not repeated on the redrawn ring. An edge that is not found is not printed. The CPU time of this run alone is printed as edge_cpu_s, by the same script as cpu_s.

The lock runs start from the trimmed V_CS and the same initial state as the trim run there. The first INJP pulse is placed on the first rising edge of V2N after 0.5 us in that run, so each tone starts between its two lock points, and each tone runs for 12 periods. The pulse width follows the unsettled R1C1 formula of architecture section 3.2, w = tau ln(2 / (1 + exp(-T/(2 tau)))), with tau = 105 ns scaled by 1.209 at ss and 0.8605 at ff (the supply tells the corner apart) and by the temperature terms of res_xhigh_po (-1.47e-3/K and 2.7e-6/K2). This gives tau 30 % higher at ss -20 C and 20 % lower at ff 80 C, and widths of 76.5 ns, 64.8 ns and 54.8 ns at 1.875 MHz at ss -20 C, tt 27 C and ff 80 C. INJN follows INJP by half a period. The deck writes the waveforms of both tones to lock_low.txt and lock_high.txt, and the post script ``python3 -m thinring.lock`` turns them into the figures of architecture section 5.2 over the last 6 cycles of each tone, with the release times, both pulse widths, the trim error and the stage phases of doc/phase_study.rst. tests/test_lock.py runs that code on synthetic waveforms.

The project rows on ilro in signoff/demod.toml hold the ring at tt, ss and ff, each at -20, 27 and 80 C: V_CS for 2.2 MHz at least 0.4 V and for 1.8 MHz at most 1.4 V with the frequency error at both at most 0.5 %, trim_error_pct at most 0.5 %, margin_low, margin_high and the nearest-edge distance at least 25 degrees, and the supply current of the cell at most 1.9 uA (the ILRO and the buffer lines of the current budget). The current is taken from the trim run that the deck goes on with, over whole periods of OSC, or over the counting window where that run has fewer than 3 edges, so a stopped ring does not read 0. ring_headroom_0p4v and ring_headroom_1p4v hold f0 at V_CS = 0.4 V at least 2.31 MHz and at 1.4 V at most 1.714 MHz, 5 % beyond the 2.2 and 1.8 MHz targets, at the same nine points. The edge times have no row. Four more rows hold the margins, the edge distance and the trim error in 30 mismatch samples. ring_margin_low_tt holds margin_low at tt 27 C alone, for the faults of section 14.

12 Ring figures
===============

The figures below come from ``signoff sim signoff/demod.toml ring --samples 0`` at commit c0cd6d7, the redrawn ring of section 10 on the bench of section 11. V_CS is in volts, the current in uA and the margins in degrees.

=========== ====== ====== ====== ======== ====== ====== ====== ====== ====
corner      trim   V2.2   V1.8   trim err ring   margin margin edge   runs
\           V_CS                 %        uA     low    high   deg
=========== ====== ====== ====== ======== ====== ====== ====== ====== ====
ss -20 C    0.482  0.436  0.531  0.043    1.24   54.8   118.6  54.8   11
ss 27 C     0.603  0.556  0.655  0.019    1.29   54.9   113.0  54.9   13
ss 80 C     0.743  0.693  0.799  0.005    1.38   54.2   108.4  54.2   14
tt -20 C    0.731  0.690  0.776  0.023    1.48   54.2   118.8  54.2   14
tt 27 C     0.856  0.813  0.906  0.003    1.55   53.7   120.9  53.7   14
tt 80 C     1.002  0.955  1.055  0.021    1.63   53.3   118.6  53.3   13
ff -20 C    0.938  0.900  0.980  0.017    1.68   53.7   101.3  53.7   16
ff 27 C     1.071  1.029  1.119  0.042    1.74   52.6   120.6  52.6   15
ff 80 C     1.224  1.178  1.281  0.022    1.81   51.6   128.3  51.6   16
=========== ====== ====== ====== ======== ====== ====== ====== ====== ====

Every ring row is met at the nine points. The margins hold on the bench's ideal pulses, read over 6 cycles of each tone. With the extracted limiter and slicer driving the ring, the upper-tone lock slips cycles after trim (seen at tt -20 C, tt 27 C and ff -20 C in transients outside the project's benches), so the blocks as built miss the demodulator's margin_high row. V_CS for 2.2 MHz is 36 mV inside the range at ss -20 C and V_CS for 1.8 MHz 119 mV inside at ff 80 C, and the current is at most 1.81 uA, at ff 80 C. The edge of V2N nearest to INJP is the rising one at every point. The release of V1N after INJP took 52 ns at ss -20 C, 63 ns at tt 27 C and 77 ns at ff 80 C. In the 30 mismatch samples at tt 27 C of ``signoff sim signoff/demod.toml ring`` at commit b005aed (the same layout, before the range ends were added to the bench), margin_low ranged from 44.2 to 64.7 degrees (mean 54.2, sigma 5.3), margin_high from 101.7 to 128.5 degrees, the trim error was at most 0.12 %, and each sample made four to seven transients.

The pump range ends and the output edges of the same run are listed below, with frequencies in MHz, times in ns and the CPU time of the whole point and of its edge run in seconds.

=========== ====== ====== ===== ===== ====== ====== ===== ==========
corner      f0 at  f0 at  OSC   OSC   V2NBUF V2NBUF cpu_s edge_cpu_s
\           0.4 V  1.4 V  rise  fall  rise   fall
=========== ====== ====== ===== ===== ====== ====== ===== ==========
ss -20 C    2.368  1.187  4.22  18.0  2.22   15.1   52.4  6.6
ss 27 C     2.926  1.239  4.39  19.1  2.42   15.4   61.5  7.0
ss 80 C     3.567  1.312  4.59  21.0  2.71   16.3   69.7  6.9
tt -20 C    3.836  1.234  2.97  18.5  2.09   14.8   70.7  7.6
tt 27 C     4.536  1.310  3.33  19.8  2.41   16.4   66.8  7.6
tt 80 C     5.352  1.399  3.80  24.2  2.79   19.6   66.2  7.1
ff -20 C    5.727  1.323  3.02  19.1  2.22   16.4   77.9  6.5
ff 27 C     6.600  1.414  3.44  23.1  2.45   18.2   76.4  6.3
ff 80 C     --     1.574  3.97  25.7  2.77   21.0   77.9  8.0
=========== ====== ====== ===== ===== ====== ====== ===== ==========

ring_headroom_1p4v is met at every point, at most 1.574 MHz at ff 80 C against 1.714 MHz. ring_headroom_0p4v is met at eight points, lowest 2.368 MHz at ss -20 C against 2.31 MHz, and not measured at ff 80 C. There OSC has no rising crossing of VDD/2 from 1 us to 5 us at V_CS = 0.4 V, while the ring nodes run at about 7.6 MHz (a 3 us transient at V_CS = 0.4 V on the circuit of that point's deck, with a control script of its own). The taps, whose pull-up is held to the limiter's current, swing their outputs only to 0.75 V at that rate, below the output inverter's threshold. Three attempts on the same extracted netlist changed only the limiter. Widening it to W = 2, 3 and 4 um at L = 2 um raised the tap swing to 0.78, 0.86 and 0.93 V. Two and three repeated units made OSC toggle fully at 0.4 V, but they raised the cell's current at the ff 80 C trim point from 1.81 uA to 2.05 and 2.35 uA, past the 1.9 uA row. The row is listed in signoff/pending with these figures. The trim loop must not be started at the low end of the range at ff and hot, because the counter sees no OSC edges there.

The rising edges of OSC and V2NBUF take 2.1 to 4.6 ns and the falling edges 15 to 26 ns, because the output inverters are long-channel devices driven by the slow tap edges. ``bash benches/ring_current_split.sh`` on the tt 27 C and ff 80 C points of the same run repeats the trimmed free-running run for 5 us with the sources of the output inverters and of the tap limiters on supplies of their own, and gave the split below, averaged from 1 us to 5 us.

=========== ======== ================ ============ ============
corner      cell uA  output inverters tap limiters four stages
=========== ======== ================ ============ ============
tt 27 C     1.56     0.10             0.29         1.17
ff 80 C     1.81     0.33             0.38         1.10
=========== ======== ================ ============ ============

The four stages draw 1.1 to 1.2 uA, close to the 1.06 uA of the stage ring of section 6, whose nodes carry about 16 fF. Before the redraw they drew 1.92 uA, with the output inverters at L = 0.15 um drawing 1.15 and 7.69 uA at these two points.

Before the redraw the ring was too slow at ss. Its trim stopped at 0.4 V with the ring at 1.35 and 1.67 MHz at ss -20 C and ss 27 C, its margin rows failed there, and it drew 2.30 uA at tt 27 C and 2.70 uA at ff 80 C. The tables of that layout are in this document at commit 61c5d0d.

13 Checks of the ring measurement
=================================

13.1 Step, length and method
----------------------------

``bash benches/ring_step.sh`` reruns the deck and the start-up file that signoff wrote for one point, as it stands, at a 1 ns maximum step, with tones of 20 periods, with INJN 2 % of a period late and at reltol = 1e-4. The figures below come from that script on the tt 27 C point of ``signoff run signoff/demod.toml`` at commit 7a09033, on the ring before the redraw. The script was not run again on the redrawn ring. The first trim step runs at the same V_CS (0.593 V) in every variant.

=================== ======== ======== ======== ======== ========
figure              bench    1 ns     20 per.  INJN 2 % reltol
                                                late     1e-4
=================== ======== ======== ======== ======== ========
f0, first step, MHz 2.00341  2.00310  2.00341  2.00359  2.00216
V_CS for 2.2 MHz, V 0.53373  0.53365  0.53373  0.53364  0.53330
V_CS for 1.8 MHz, V 0.65433  0.65422  0.65433  0.65453  0.65400
margin_low, deg     50.55    50.66    50.55    41.89    50.64
margin_high, deg    99.65    99.44    99.65    98.01    99.44
PD2 low tone, deg   309.36   309.33   309.37   318.11   309.30
cpu_s               58.0     90.2     69.3     59.1     84.1
=================== ======== ======== ======== ======== ========

Halving the step moves f0 by 0.015 % and the margins by at most 0.21 degree, within the 0.2 % and 1 degree that each kind of frequency and phase figure must keep. Tones of 20 periods give the same margins within 0.003 degree, so 12 periods measured over the last 6 are settled. reltol = 1e-4 moves f0 by 0.06 % and the margins by at most 0.21 degree, and it costs 45 % more CPU time. With INJN 2 % of a period late, as a limiter at 52 % duty would start it, margin_low falls by 8.7 degrees to 41.9 degrees, still above the 35-degree design target. The limiter as built starts INJN at most 1.848 % of a period late (section 13.2). The check of the phase conversion against a calculation from one printed pair of edge times is in doc/phase_study.rst, section 4.

The script called ngspice without ROOT, so each deck's call of benches/cpu_time.sh failed and every variant read as unfinished. With ROOT set as in benches/slicer_step.sh it was run on the redrawn ring, on the tt 27 C point of a clean-clone run of .ci/run at commit dff5d5b. Its figures are below.

=================== ======== ======== ======== ======== ========
figure              bench    1 ns     20 per.  INJN 2 % reltol
                                                late     1e-4
=================== ======== ======== ======== ======== ========
f0, first step, MHz 3.37465  3.37006  3.37465  3.37469  3.37363
trim f0, MHz        1.99994  1.99979  1.99994  1.99983  1.99968
V_CS for 2.2 MHz, V 0.81289  0.81249  0.81289  0.81287  0.81207
V_CS for 1.8 MHz, V 0.90624  0.90506  0.90624  0.90538  0.90458
margin_low, deg     53.66    53.91    53.66    45.32    53.98
margin_high, deg    120.86   129.11   120.23   116.34   124.05
ring current, uA    1.5527   1.5557   1.5527   1.5541   1.5574
cpu_s               71.9     114.9    81.9     68.2     92.1
=================== ======== ======== ======== ======== ========

On the redrawn ring halving the step moves f0 by at most 0.14 % and margin_low by 0.24 degree, but margin_high by 8.25 degrees, far past the 1 degree that a phase figure must keep, and reltol = 1e-4 moves it by 3.19 degrees. The edge distance follows margin_low, because the rising edge of V2N is the nearest at both tones. margin_high's row asks for 25 degrees, so no verdict turns on the error, but the figure is not settled at the bench's step. It is recorded as DR32 in doc/design_review.rst, and the step of the upper-tone run is not changed here. INJN 2 % late costs 8.34 degrees of margin_low on the redrawn ring.

13.2 INJN from the limiter
--------------------------

INJN starts at the falling edge of the limiter's square B, so a duty of B above 50 % starts INJN late against INJP by the excess, as a share of a period. The ring bench carries two parameters for this check, both 0 by default: injn_late starts INJN late by a fraction of a period, and injn_wider widens INJN alone by a time. With both at 0 the netlist of the bench is that of commit fe5f5bf except for the parameter's text.

``signoff sim signoff/demod.toml limiter -j 8 --out build/sim_lim`` at commit 2673ddb (extracted limiter driving the extracted slicer) gives B's latest falling edge at 1.875 MHz at ff 80 C over the nine PVT points, with a duty of 50.711 %, and in sample 2 of the 30 mismatch samples at tt 27 C, with 51.848 %. The duties at every point are listed in doc/slicer.rst, section 3.1. The slicer's own bench, driven by an ideal B at ff 80 C (``signoff sim signoff/demod.toml slicer --corner ff --at temp=80 --samples 0 --out build/sim_slicer_ff80`` at commit c9e4901), makes INJN at 1.875 MHz of 52.588, 52.610 and 52.580 ns at 48, 50 and 52 % duty. The RC node settles within a half period, so INJN does not widen with the duty. Interpolated between 50 and 52 %, INJN is 0.011 ns narrower at 50.711 % and 0.028 ns narrower at 51.848 % than at 50 %, and these changes are applied on top of the bench's own width.

``bash benches/ring_injection.sh RUN LATE:WIDER ...`` reruns the deck and the start-up file that signoff wrote for one ring point, once as it stands and once for each pair of injn_late and injn_wider, at most four ngspice runs at a time. Without arguments it runs the two variants below on build/sim_ring_ff80. The figures come from it on the ff 80 C point of ``signoff sim signoff/demod.toml ring --corner ff --at temp=80 --samples 0 --out build/sim_ring_ff80`` at commit c9e4901. The mismatch lateness is applied at the corner where the lateness of the nine points is largest, which is pessimistic.

=================== ======== ========= =========
figure              bench    B at      B at
\                            50.711 %  51.848 %
=================== ======== ========= =========
injn_late           0        0.00711   0.01848
injn_wider, ns      0        -0.011    -0.028
margin_low, deg     51.57    48.73     44.28
margin_high, deg    128.35   126.65    124.68
edge distance, deg  51.57    48.73     44.28
trim error, %       0.022    0.003     0.022
cpu_s               76.8     85.3      79.9
=================== ======== ========= =========

margin_low falls by 2.84 degrees for a lateness of 2.56 degrees and by 7.29 degrees for 6.65 degrees, about 1.1 degrees of margin for each degree of lateness, and it stays 13.7 and 9.3 degrees above the 35-degree design target. margin_high falls by 1.7 and 3.7 degrees. This overstates the loss at the upper tone, because injn_late is a share of the period at both tones while B at 2.125 MHz is 0.2 to 0.3 points closer to 50 %. The trim runs have the injection off and are the same in every variant, but the INJN source still places its breakpoints, which moves the trimmed f0 by up to 0.02 %.

Only the points where B is above 50 % start INJN late: ff 80 C (0.711 %), tt 80 C (0.060 %) and ff 27 C (0.028 %). At about 4 degrees for each percent, tt 80 C and ff 27 C lose 0.2 and 0.1 degree from the 53.3 and 52.6 degrees of section 12, while ff 80 C has both the smallest margin_low of the ring and the latest B. For the duty error of B alone, ff 80 C is therefore the worst point, at 48.73 degrees.

The slicer's INJN is not the width of the ring bench, whose formula (section 11) sets both pulses alike. The limiter run above gives the widths that the extracted slicer makes from the real B (injn_max_ns_1875). At ff 80 C the real INJN is 53.100 ns, 0.50 ns wider than the ideal-B INJN interpolated to 50.711 % (52.599 ns) and 1.68 ns narrower than the bench's 54.783 ns. At ss 80 C it is 80.26 ns against the bench's 70.08 ns. Each point where the real INJN ends later than the bench's was therefore rerun with INJN placed and sized as the limiter and the slicer make it: injn_late from the duty at 1.875 MHz and injn_wider as the real INJN less the bench's width. The runs are ``bash benches/ring_injection.sh RUN LATE:WIDER`` on the points of ``signoff sim signoff/demod.toml ring --corner CORNER --at temp=T --samples 0`` at commit c9e4901, with the figures below (widths in ns, margins in degrees).

=========== ====== ========= ====== ====== ====== ====== ======
corner      duty   injn_late INJN   INJN   margin margin margin
\           of B %           bench  real   low    low    high
\                                          bench  real   real
=========== ====== ========= ====== ====== ====== ====== ======
ss -20 C    48.475 -0.01525  76.51  85.06  54.81  54.54  91.36
ss 27 C     49.328 -0.00672  73.34  82.67  54.87  50.45  113.63
ss 80 C     49.641 -0.00359  70.08  80.26  54.21  48.11  111.34
tt 80 C     50.060 0.00060   61.51  65.18  53.31  50.27  118.56
ff 80 C     50.711 0.00711   54.78  53.10  51.57  49.06  126.66
=========== ====== ========= ====== ====== ====== ====== ======

With the real INJN, ss 80 C is the worst point, at 48.11 degrees and 0.94 degree below ff 80 C. There the slicer's INJN is 10.2 ns wider than the bench's pulse, and B is only 0.36 % early. At ss -20 C the wider INJN (8.55 ns) and the early start (1.525 %, 8.13 ns) nearly cancel. The same width started on time gave 48.57 degrees, so margin_low follows the end of INJN more than its start. An early B costs margin at the upper tone instead. At ss -20 C, with the real width, the early start took margin_high from 108.39 to 91.36 degrees. The earliest B of the samples (46.805 % at 2.125 MHz, sample 26) applied there as injn_late = -0.03195 gave margin_high of 89.54 degrees and margin_low of 61.39 degrees.

tt -20 C, tt 27 C, ff -20 C and ff 27 C were not rerun, because the real INJN there ends 1.7 to 11.0 ns earlier than the bench's. INJP keeps the bench's width in every run, because the bench sets one width for both pulses in its control script, while the real INJP differs from it by up to 14.0 ns (84.09 ns at ss 80 C). The mismatch lateness was run only at ff 80 C. The ring's own mismatch, which moves margin_low from 44.2 to 64.7 degrees at tt 27 C (section 12), was not combined with the limiter's.

14 Faults of the ring
=====================

Three faults of signoff/demod.toml are patches in tests/faults, applied by signoff to a copy of the project. The switch faults are drawn in the layout only, and their run is held by ring_margin_low_tt. The patches were written again for the redrawn ring, and ``signoff run signoff/demod.toml --only faults`` at commit e2e6ca6 caught all three, with the figures below.

=========================== ========================================== =====================
fault                       change                                     caught by
=========================== ========================================== =====================
injection_switch_shrunk     V1P switch at W = 0.42 um, L = 20 um       ring_margin_low_tt,
                                                                       -180 deg
injection_switches_shrunk   shared InjectionSwitch at W = 0.42 um,     ring_margin_low_tt,
                            L = 20 um, both sides and the dummies      -180 deg
v1p_v1n_short               metal4 bar joining the V1P and V1N runs    lvs
=========================== ========================================== =====================

L = 20 um is the longest nfet_01v8 that the kit's models cover, and W = 0.42 um the narrowest, so these switches are the weakest that can be drawn. They still pull their node down, because a switch of that size sinks a few microamps against the 0.3 uA of a starved pull-up, so the fault as first described (a V1P switch that can no longer pull V1P down) cannot be drawn with the kit's devices. The faults are caught for other reasons than a lost pull-down. In both runs the trim reached 2.0 MHz (0.06 % and 0.11 %), and at the low tone no V2N edge came within half a period of INJP, so margin_low read -180 degrees, while margin_high stayed at 116.3 and 106.4 degrees. In the one-sided fault stage 1 is wider than stage 4, so V4P and V4N jog on metal4 between the rows, each at a height of its own. A first version of the layout jogged both at one height, which shorted the two nodes in that fault only and stopped the ring. The hand estimate of the review (the ring locks on INJP alone and margin_low moves by about 11 degrees) was not confirmed, and no minimum-size switch was run.

15 Open items
=============

ring_headroom_0p4v is not measured at ff 80 C, because OSC stops at the top of the ring's range while the ring itself runs (section 12). A tap that swings fully at 7.6 MHz needs about twice the limiter current, and the ring's current row leaves no room for it (1.81 uA against 1.9 uA at ff 80 C). The demodulator's trim must therefore keep V_CS away from the low end at start-up, which belongs to the trim counter and is not built.

The rows on the demodulator (vcs_for_2p2mhz, vcs_for_1p8mhz and the margins) stay open until the demodulator exists. The step and method checks of section 13 were not repeated on the redrawn ring.
