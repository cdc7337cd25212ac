StrongARM clock to output at 1 mV
.include $ROOT/cells/srlatch.spice

* preamplifier output common mode at each corner, keyed by supply and input common mode
.param vload = {vdd < 1.7 ? (vcm < 1.05 ? 0.517 : 0.581) : (vdd > 1.9 ? (vcm > 1.05 ? 0.420 : 0.445) : 0.488)}
.param vic = {vdd - vload}
.csparam vddc = {vdd}

* latch, its NOR latch and that latch's loads
VSA VDDSA 0 {vdd}
VSR VDDSR 0 {vdd}
XSA VDDSA 0 CLK IP IN S R strongarm
XSR VDDSR 0 S R Q QB srlatch
CQ Q 0 5f
CQB QB 0 5f

* preamplifier outputs, 16 kOhm and 90 fF a side
VCLK CLK 0 PULSE(0 {vdd} 5n 100p 100p 9.9n 20n)
VP SP 0 PWL(0 {vic-0.005} 15n {vic-0.005} 15.1n {vic+0.0005} 35n {vic+0.0005} 35.1n {vic+0.005}
+ 55n {vic+0.005} 55.1n {vic-0.0005})
VN SN 0 PWL(0 {vic+0.005} 15n {vic+0.005} 15.1n {vic-0.0005} 35n {vic-0.0005} 35.1n {vic-0.005}
+ 55n {vic-0.005} 55.1n {vic+0.0005})
RP SP IP 16k
RN SN IN 16k
CP IP 0 90f
CN IN 0 90f

.save v(CLK) v(S) v(R)
.control
tran 5p 80n 0 10p
let h = vddc/2

* edges 1 and 3 decide +1 mV and -1 mV
meas tran tc1 when v(clk)=h rise=2
meas tran tc3 when v(clk)=h rise=4
meas tran ts1 when v(s)=h rise=1 from=25n to=45n
meas tran tr3 when v(r)=h rise=1 from=65n to=80n
let delay_s_ns = (ts1 - tc1)*1e9
let delay_r_ns = (tr3 - tc3)*1e9
let delay_ns = delay_s_ns
if delay_r_ns > delay_ns
  let delay_ns = delay_r_ns
end
print delay_ns delay_s_ns delay_r_ns
.endc
.end
