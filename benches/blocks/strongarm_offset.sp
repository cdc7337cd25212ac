* strongarm_offset: input offset of the StrongARM alone (design review R3), one mismatch sample a run
* Inputs at vicm +- vd/2 from ideal sources, each through 16 kOhm with 90 fF a node (the preamplifier's
* outputs). Successive approximation over vd in [-25.6, +25.6] mV, 12 trials: each trial is a fresh
* transient of two 50 MHz cycles (CLK rising at 5 and 25 ns) with vd held, judged on the second
* decision (S above R at 34 ns, near the end of the evaluation). Final interval 0.0125 mV; the offset
* is its middle: offset_mv = the vd at which the decision flips (positive: IP must exceed IN).
* S and R carry the NOR latch's input capacitance, about 3 fF each.
* StrongARM input common mode = VDD - V_load of the preamplifier at the binding end of its range:
* 1.62 V corners at 1.0 V (ss_hot), 1.98 V corners at 1.55 V (ff_hot, the offset's worst), 1.8 V at VDD - 0.48.
.param vload = {vdd < 1.7 ? 0.62 : (vdd > 1.9 ? 0.43 : 0.48)}
.param vicm = {vdd - vload}
.csparam vicmc = {vicm}

VSA VDDSA 0 {vdd}
VCLK CLK 0 PULSE(0 {vdd} 5n 100p 100p 9.9n 20n)
VP SP 0 {vicm}
VN SN 0 {vicm}
RP SP IP 16k
RN SN IN 16k
CP IP 0 90f
CN IN 0 90f
XSA VDDSA 0 CLK IP IN S R strongarm
CS S 0 3f
CR R 0 3f

.save v(S) v(R)
.control
set num_threads=1
let lo = -25.6e-3
let hi = 25.6e-3
let trial = 0
while trial < 12
  let mid = (lo + hi)/2
  let vpv = vicmc + mid/2
  let vnv = vicmc - mid/2
  alter vp dc = vpv
  alter vn dc = vnv
  tran 10p 35n 0 20p
  meas tran sv find v(s) at=34n
  meas tran rv find v(r) at=34n
  if sv > rv
    let hi = mid
  else
    let lo = mid
  end
  destroy
  let trial = trial + 1
end
let offset_mv = 1e3*(lo + hi)/2
print offset_mv
.endc
.end
