* stage_standin.spice  behavioural stand-ins for ilro_delay in bench tests
* ============================================================================
* stage_standin.spice  ideal oscillator stages for testing benches
* ============================================================================

* Each stand-in ignores its inputs and drives OUTP and OUTN with a square wave
* whose frequency follows V(VCS) by the law in the parameter block. V_CS is
* constant within a run, so the phase is the frequency times the time. A
* glitch, when asked for, drops OUTN to 30 % of VDD from 4 % to 6 % of each
* period, early in its high half, and top scales the swing. With soft = 1
* the edges take about 5 % of the period, and offset shifts the phase. Each
* stand-in draws i_supply from VDD to VSS, running or stopped.

.param f_zero   = 4e6
.param f_slope  = -2.5e6
.param f_max    = 1e9
.param v_stall  = 9
.param glitch   = 0
.param top      = 1
.param soft     = 0
.param offset   = 0
.param i_supply = 0

.subckt ilro_delay INP INN OUTP OUTN VCS VBP VDD VSS
bfr fr  0   v = (v(vcs) < v_stall) * max(0, min(f_max, f_zero + f_slope * v(vcs)))
bph ph  0   v = v(fr) * time + offset
bsq sq  0   v = (sin(6.2831853 * v(ph)) >= 0) * (1 - glitch * 0.7 * (abs(v(ph) - floor(v(ph)) - 0.05) < 0.01))
bsl sl  0   v = max(0, min(1, 0.5 + 2 * sin(6.2831853 * v(ph))))
bon outn 0  v = top * v(vdd) * ((1 - soft) * v(sq) + soft * v(sl))
bop outp 0  v = top * v(vdd) - v(outn)
rload vcs 0 1e12
isupply vdd vss {i_supply}
.ends
