* ============================================================================
* ring.spice  four-stage ILRO ring for the V_CS sweep
* ============================================================================
* Fields in braces are filled in by sweep.py for each run.

.lib {library} {corner}
.include {stage}
.temp {temp}
.option method=gear reltol=1e-4 abstol=1e-14 vntol=1e-7 gmin=1e-15

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
VDD    vdd   0  {vdd}
VBIAS  vddb  0  {vdd}
VSS    vss   0  0
VCS    vcs   0  {vcs}

* IBIAS and its diode sit on their own supply, so I(VDD) is the ring alone.
IBIAS  vbp   0  100n
XMD    vbp   vbp  vddb  vddb  sky130_fd_pr__pfet_01v8  L=2 W=1 nf=1 mult=1

* ----------------------------------------------------------------------------
* Ring, stage 4 cross-coupled into stage 1
* ----------------------------------------------------------------------------
X1  v4n  v4p  v1p  v1n  vcs  {bias}  vdd  vss  {cell}
X2  v1p  v1n  v2p  v2n  vcs  {bias}  vdd  vss  {cell}
X3  v2p  v2n  v3p  v3n  vcs  {bias}  vdd  vss  {cell}
X4  v3p  v3n  v4p  v4n  vcs  {bias}  vdd  vss  {cell}

* Wiring of 20 fF on every ring node, used in this study only. It stands for
* the extracted stage, whose output and next-stage input nets carry 15 to
* 17 fF of wiring between them, and about 4 fF more in effect from the
* coupling of the two ring nodes.
C1P  v1p  0  20f
C1N  v1n  0  20f
C2P  v2p  0  20f
C2N  v2n  0  20f
C3P  v3p  0  20f
C3N  v3n  0  20f
C4P  v4p  0  20f
C4N  v4n  0  20f

* One edge placed in the loop, so the ring never starts from its balanced point.
.ic v(v1p)={vdd} v(v1n)=0 v(v2p)={vdd} v(v2n)=0 v(v3p)={vdd} v(v3n)=0 v(v4p)=0 v(v4n)={vdd}

.tran {step} {stop} 0 {step}

.control
set num_threads=1
run
wrdata ring.txt v(v1p) i(vdd)
.endc

.end
