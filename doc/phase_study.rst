===========================================
Phase study of the injection-locked ring
===========================================

1 Method
========

The phase equations of "A 1.0 V, 5.4 pJ/bit GFSK Demodulator Based on an Injection Locked Ring Oscillator for Low-IF Receivers" (IEEE Access, 2020), Section III, equations (2) to (6), are coded in thinring/phase.py. This study compares them with the extracted ring cell ilro, locked by the ring testbench (doc/ilro.rst, section 11) at 1.875 MHz and 2.125 MHz after its trim to 2.0 MHz.

The post script of the bench (``python3 -m thinring.lock``) measures the stage phases over the six measured cycles of each tone. For stages 2 to 4 the phase is the delay from the rising edge of V(k-1)N to the rising edge of VkN, in degrees of the injection period, less the 180 degrees of the stage's reversal. This is zeta below f0 and psi above f0. For the cross-coupled stage 1 it is the delay from V4N to V1N, which is zeta' or psi'. theta is read back as 45 degrees less the mean zeta, or the mean psi less 45 degrees. PD2 is 360 degrees plus the wrapped phase of V2N against the INJP rising edge. The equations are evaluated by thinring/phase.py at the trimmed f0 of the same run and at the measured INJP duty.

The tables come from ``python3 benches/phase_study.py``, run on the folders that ``signoff run signoff/demod.toml`` left at commit 7a09033, with the measurement code of commit 39b09fe. The ss points at -20 C and 27 C are not locked, because their trim stops at 0.4 V with the ring at 1.35 MHz and 1.67 MHz (doc/ilro.rst, section 12). They are left out of the comparison.

2 Low tone
==========

The figures at 1.875 MHz are listed below, in degrees, for the seven points whose trim reached 2.0 MHz.

======== ====== ====== ==== ===== ===== ======== ===== ======
corner   f0 MHz duty % zeta zeta' theta theta_eq   PD2 PD2_eq
======== ====== ====== ==== ===== ===== ======== ===== ======
ss 80 C   2.000   13.1 42.0  54.1   3.0      1.8 307.1  270.5
tt -20 C  2.000   12.8 42.1  53.6   2.9      1.9 310.5  269.1
tt 27 C   2.003   12.2 41.9  54.3   3.1      1.9 309.4  266.8
tt 80 C   2.001   11.5 41.8  54.6   3.2      1.9 308.4  264.7
ff -20 C  2.000   11.5 42.2  53.5   2.8      1.9 310.8  264.5
ff 27 C   2.001   10.9 42.1  53.7   2.9      1.9 310.0  262.3
ff 80 C   2.000   10.3 41.9  54.3   3.1      1.8 309.2  260.1
======== ====== ====== ==== ===== ===== ======== ===== ======

The ring follows the form of equation (2). The injected stage takes a larger share of the period (zeta' of 53.5 to 54.6 degrees against zeta of 41.8 to 42.2), and the four stage phases add to 180 degrees within 0.1 degree. The measured theta of 2.8 to 3.2 degrees is about 1.6 times the 1.8 to 1.9 degrees that equation (4) gives for a single-pole stage.

PD2 lies 36.6 to 49.1 degrees above equation (5), most at ff 80 C, where the pulse is narrowest and the release slowest. Equation (5) places the V1N edge at the end of the INJP pulse, but the released node must still climb to VDD/2. The release of V1N after INJP took 67.9 ns at tt 27 C, which is 45.8 degrees at 1.875 MHz, and with it the measured PD2 (309.4 degrees) lies within 3.5 degrees of equation (5) (266.8 degrees) plus the release. Both PD2 and the equation stay below 360 degrees, so the lower tone is sampled high as the reference intends, and the release is the part of the margin budget that architecture section 3.1 names.

3 High tone
===========

The figures at 2.125 MHz are listed below, in degrees, for the same points.

======== ====== ====== ==== ==== ===== ======== ===== ======
corner   f0 MHz duty %  psi psi' theta theta_eq   PD2 PD2_eq
======== ====== ====== ==== ==== ===== ======== ===== ======
ss 80 C   2.000   14.2 45.9 42.4   0.9      1.7 452.7  406.7
tt -20 C  2.000   13.8 44.9 45.9  -0.1      1.7 457.6  406.7
tt 27 C   2.003   13.2 45.2 45.8   0.2      1.7 459.7  406.7
tt 80 C   2.001   12.6 45.2 45.7   0.2      1.7 461.2  406.7
ff -20 C  2.000   12.6 44.6 47.7  -0.4      1.7 462.9  406.7
ff 27 C   2.001   11.9 44.7 47.8  -0.3      1.7 464.2  406.7
ff 80 C   2.000   11.3 45.1 46.9   0.1      1.7 467.3  406.7
======== ====== ====== ==== ==== ===== ======== ===== ======

Above f0 the ring does not follow equation (3). The stage phases stay near 45 degrees, so theta reads -0.4 to 0.9 degrees against 1.7 degrees, and psi' does not fall to the 39.9 degrees of the equation. PD2 lies 46.0 to 60.6 degrees above equation (6). Equation (6) takes V1N to rise at the start of the INJN pulse, but in the extracted ring V1N stays low until INJN ends and the node is released, which is the behaviour that architecture section 3.2 reports from its probe. The width of INJN (62.2 ns, 47.6 degrees at tt 27 C) accounts for most of the difference. On the ring bench's ideal pulses the upper tone is sampled low with a wide margin (margin_high of 92.7 to 107.3 degrees). That margin is not kept with the extracted limiter and slicer driving the ring (doc/ilro.rst, section 12).

4 Check of the phase conversion
===============================

The phase conversion is compared once with a calculation from the printed pair of the tt 27 C run. The first measured INJP rising edge of the low tone crosses VDD/2 at 4.051619000 us and the nearest V2N rising edge at 3.976548101 us. 360 x (3.976548101 - 4.051619000) us x 1.875 MHz gives -50.673 degrees, which is the printed check_phase_deg of -50.6729. The mean phase of the six cycles is -50.642 degrees and margin_low is 50.552 degrees.
