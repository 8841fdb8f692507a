* pump_standin.spice  behavioural stand-in for pump in bench tests
* ============================================================================
* pump_standin.spice  ideal charge pump for testing benches
* ============================================================================

* While UP is above VDD/2 the stand-in pushes i_up into VCS, and while DN is
* above VDD/2 it pulls i_down out of VCS. The loop filter is an ideal
* capacitor, i_leak is drawn out of VCS at all times, and IBIAS sees a
* plain resistor so that the bias source has a load.

.param i_up   = 20e-9
.param i_down = 20e-9
.param i_leak = 0
.param c_loop = 4e-12
.param r_bias = 1e6

.subckt pump VDD VSS IBIAS UP DN VCS
bup   vss vcs    i = i_up * (v(up, vss) > v(vdd, vss) / 2)
bdn   vcs vss    i = i_down * (v(dn, vss) > v(vdd, vss) / 2)
ileak vcs vss    {i_leak}
cloop vcs vss    {c_loop}
rbias ibias vss  {r_bias}
.ends
