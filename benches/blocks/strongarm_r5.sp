StrongARM and NOR latch, no glitch of Q on repeated small decisions
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
* input common mode as in strongarm_delay.sp
.param vload = {vdd < 1.7 ? 0.62 : (vdd > 1.9 ? 0.43 : 0.48)}
.param vicm = {vdd - vload}
.csparam vddc = {vdd}

VSA VDDSA 0 {vdd}
VSR VDDSR 0 {vdd}
VLD VDDLD 0 {vdd}
VCLK CLK 0 PULSE(0 {vdd} 5n 100p 100p 9.9n 20n)
VP SP 0 PWL(0 {vicm+0.005} 15n {vicm+0.005} 15.1n {vicm+5e-05} 215n {vicm+5e-05}
+ 215.1n {vicm+0.00015} 415n {vicm+0.00015} 415.1n {vicm+0.0005} 615n {vicm+0.0005}
+ 615.1n {vicm+0.001} 815n {vicm+0.001} 815.1n {vicm-0.005} 835n {vicm-0.005}
+ 835.1n {vicm-5e-05} 1035n {vicm-5e-05} 1035.1n {vicm-0.00015}
+ 1235n {vicm-0.00015} 1235.1n {vicm-0.0005} 1435n {vicm-0.0005}
+ 1435.1n {vicm-0.001})
VN SN 0 PWL(0 {vicm-0.005} 15n {vicm-0.005} 15.1n {vicm-5e-05} 215n {vicm-5e-05}
+ 215.1n {vicm-0.00015} 415n {vicm-0.00015} 415.1n {vicm-0.0005} 615n {vicm-0.0005}
+ 615.1n {vicm-0.001} 815n {vicm-0.001} 815.1n {vicm+0.005} 835n {vicm+0.005}
+ 835.1n {vicm+5e-05} 1035n {vicm+5e-05} 1035.1n {vicm+0.00015}
+ 1235n {vicm+0.00015} 1235.1n {vicm+0.0005} 1435n {vicm+0.0005}
+ 1435.1n {vicm+0.001})
RP SP IP 16k
RN SN IN 16k
CP IP 0 90f
CN IN 0 90f

XSA VDDSA 0 CLK IP IN S R strongarm
XSR VDDSR 0 S R Q QB srlatch
* DAC steering drivers on Q and the load on QB, about 5 fF each
CQ Q 0 5f
CQB QB 0 5f
X1 Q 0 0 VDDLD VDDLD Y sky130_fd_sc_hd__inv_1

.save v(CLK) v(S) v(R) v(Q)
.control
set num_threads=1
tran 10p 1645n 0 20p
let vq = v(q) - vddc/2
let thr = 0.3*vddc
let vs = v(s)
let vr = v(r)
let n = length(time)
let q_crossings_pos = 0
let q_crossings_neg = 0
let sr_both_high = 0
let k = 1
while k < n
  let tk = time[k]
  if vq[k]*vq[k-1] le 0 and vq[k-1] ne 0
    if (tk ge 25e-9) and (tk lt 825e-9)
      let q_crossings_pos = q_crossings_pos + 1
    end
    if (tk ge 845e-9)
      let q_crossings_neg = q_crossings_neg + 1
    end
  end
  if (vs[k] gt thr) and (vr[k] gt thr)
    let sr_both_high = sr_both_high + 1
  end
  let k = k + 1
end
let q_crossings = q_crossings_pos + q_crossings_neg
meas tran rmax max v(r) from=25n to=825n
meas tran smax max v(s) from=845n to=1645n
let r_max_pos_v = rmax
let s_max_neg_v = smax
print q_crossings q_crossings_pos q_crossings_neg sr_both_high r_max_pos_v s_max_neg_v
.endc
.end
