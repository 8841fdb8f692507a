* case3_rc.sp  slicer R1C1 node driven by B at 50 and 55 % duty
* The R1C1 node of the pulse slicer is driven by an ideal square B between
* 0 and VDD at 1.875 MHz. The peak it settles to, and the time it takes to
* fall to VDD/2 after B falls, set the INJN width. Ideal R and C stand for
* the slicer that is not built yet; tau = 220 ns as planned.

.param vdd    = 1.8
.param tau    = 220n
.param period = {1/1.875e6}
.param duty   = 0.5

vb  b   0 pulse(0 {vdd} 0 1p 1p {duty*period} {period})
r1  b   rc {tau/1p}
c1  rc  0  1p

.control
set num_threads = 1
foreach duty 0.50 0.55
  alterparam duty = $duty
  reset
  tran 0.5n 40u 30u 0.5n
  meas tran peak max v(rc) from=35u to=36.6u
  meas tran tfall when v(b)=0.9 fall=last
  meas tran tslice when v(rc)=0.9 fall=last
  let peak_ratio = peak / 1.8
  let injn_ns = (tslice - tfall) * 1e9
  echo "duty = $duty"
  print peak_ratio injn_ns
end
.endc
.end
