StrongARM offset alone, one mismatch sample a run
* input common mode at the end of the preamplifier's range that binds at each supply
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

* successive approximation over the differential input, judged on the second decision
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
