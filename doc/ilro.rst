================
ILRO delay stage
================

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

The bench benches/stage_ring.sp places four extracted stages in a ring, the last crossed into the first, with V_CS from an ideal source and VBP from a pfet_01v8 diode fed by 100 nA on a supply of its own. Each run is a 10 us transient with a 2 ns maximum step. f0 is taken from the rising edges of s2n at VDD/2 in the last 8 us, from the first to the last edge, and a run with fewer than three edges reads as 0 Hz, so a stalled ring steers the search instead of voiding the run. The bench runs V_CS = 0.4 V and 1.4 V, the ends of the pump's range, then 0 V or VDD only where a target lies past them, and a regula falsi (Illinois) search of at most 8 runs on each of 2.0, 2.2 and 1.8 MHz from the tightest bracket among the runs so far. It prints the V_CS reached and its frequency error, so an unreached target fails the error row instead of passing at a clamp. At the 2.0 MHz point it also prints the gain from two runs 20 mV apart, the supply current of the four stages, the swing of s2n, and the count of crossings of s2n at VDD/2 that are not matched at 20 % and 80 % of VDD.

The project rows on ilro_delay in signoff/demod.toml hold these figures at tt, ss and ff, each at -20, 27 and 80 C. The table below lists the figures of ``signoff run signoff/demod.toml``. Every row is met.

=========== ====== ====== ====== =========== ======== ======== =========
corner      V2.2   V2.0   V1.8   gain MHz/V  ring uA  swing %  f0 at 1.4
=========== ====== ====== ====== =========== ======== ======== =========
ss -20 C    0.465  0.510  0.560  4.27        1.06     105      1.26
ss 27 C     0.593  0.640  0.693  4.03        1.05     104      1.33
ss 80 C     0.734  0.783  0.840  3.80        1.04     104      1.40
tt -20 C    0.726  0.766  0.812  4.74        1.18     105      1.33
tt 27 C     0.851  0.896  0.946  4.26        1.14     104      1.41
tt 80 C     0.996  1.044  1.100  3.88        1.13     102      1.50
ff -20 C    0.935  0.972  1.017  5.06        1.20     104      1.42
ff 27 C     1.067  1.110  1.164  4.26        1.14     100      1.53
ff 80 C     1.219  1.268  1.338  3.62        1.04     93       1.70
=========== ====== ====== ====== =========== ======== ======== =========

Columns V2.2, V2.0 and V1.8 are V_CS in volts for that f0 in MHz, swing is the peak-to-peak swing of s2n as a share of VDD (a little over 100 % where coupling carries the node past the rails), and the last column is f0 in MHz at V_CS = 1.4 V.

The rows' limits and worst figures are listed below.

===================== ============== ================= ============
row                   limit          worst             where
===================== ============== ================= ============
stage_vcs_for_2p2mhz  at least 0.4 V 0.465 V           ss -20 C
stage_vcs_for_1p8mhz  at most 1.4 V  1.338 V           ff 80 C
stage_error_2p2mhz    at most 0.5 %  0.16 %            tt -20 C
stage_error_1p8mhz    at most 0.5 %  0.17 %            tt 27 C
stage_trim_error      at most 0.5 %  0.15 %            tt 27 C
stage_tuning_gain     at most 8      5.06 MHz/V        ff -20 C
stage_unclean_edges   at most 0      0                 every corner
stage_current         at most 1.5 uA 1.20 uA           ff -20 C
===================== ============== ================= ============

The headroom is about 65 mV at both ends of the pump's range. Above about 1.1 V the tuned share is off and f0 rests on the fixed share, which at ff 80 C gives 1.70 MHz at V_CS = 1.4 V, 6 % below the 1.8 MHz target. The ring current of 1.14 uA at tt 27 C lies within the 1.5 uA line of the current budget.

Two further rows hold the gain and the unclean edges in each of 30 fixed-seed mismatch samples at tt 27 C. In ``signoff sim signoff/demod.toml stage_ring --samples 30 --corner tt`` the gain ranged from 3.27 to 4.99 MHz/V, no sample had an unclean edge, and V_CS for 2.0 MHz ranged from 0.827 V to 0.954 V (sigma 30 mV) with the ring current between 1.11 and 1.18 uA.

With 20 fF on each node the study ring of section 4 comes within 50 mV of these figures (V_CS for 2.0 MHz is 0.873 V there against 0.896 V here at tt 27 C), but the rows hold the extracted bench, not the study.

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

tests/test_stage_ring.py runs the bench on behavioural stand-in stages (tests/cases/stage_standin.spice) whose frequency follows a known law of V_CS. A linear law of 4 MHz minus 2.5 MHz/V gives V_CS = 0.72, 0.80 and 0.88 V for 2.2, 2.0 and 1.8 MHz and a gain of 2.5 MHz/V, as the hand calculation does. A rising law gives a negative gain. A fastest frequency 0.6 % below 2.2 MHz gives an error of 0.6 %, and 0.4 % below gives 0.4 %. A ring that stops above 0.85 V, or everywhere, gives errors that fail, and a dip of each high half to 30 % of VDD, or a swing of 70 % of VDD, is counted as unclean edges.

The figures below come from ``bash benches/stage_ring_step.sh``, run after ``signoff run signoff/demod.toml`` on the deck that signoff wrote for tt 27 C. At V_CS = 0.896 V on the extracted stages, f0 from the bench's edge method was 1.99827 MHz at a 2 ns maximum step and 1.99911 MHz at 1 ns, 0.04 % apart. ngspice's own measure of ten periods gave the same figures to six digits at both steps. The whole bench at 1 ns at tt 27 C gave V_CS of 0.852, 0.896 and 0.947 V for 2.2, 2.0 and 1.8 MHz and a gain of 4.30 MHz/V, against 0.851, 0.896 and 0.946 V and 4.26 MHz/V at 2 ns. The ring current moved from 1.143 uA to 1.113 uA (2.6 %). The f0 that the bench prints at V_CS = 0.4 V (about 5 MHz, with no row) moved from 4.979 MHz to 4.937 MHz (0.85 %), more than the 0.2 % that the frequency figures near 2 MHz keep, because 2 ns is a larger share of its 200 ns period.

9 Open items
============

The ring cell ilro, with its injection switches, equal node loads and OSC buffer, is not built, and nor are its lock and phase benches. The range rows of section 6 hold the stage at the nine corner points, and under mismatch only the gain and the unclean edges are held. The rows on the demodulator (vcs_for_2p2mhz and vcs_for_1p8mhz) stay open until the ring exists.
