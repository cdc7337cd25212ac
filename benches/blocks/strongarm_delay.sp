StrongARM and NOR latch, delay at 5 mV, current and kick
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
* input common mode at the end of the preamplifier's range that binds at each supply
.param vload = {vdd < 1.7 ? 0.62 : (vdd > 1.9 ? 0.43 : 0.48)}
.param vicm = {vdd - vload}
.csparam vddc = {vdd}

VSA VDDSA 0 {vdd}
VSR VDDSR 0 {vdd}
VLD VDDLD 0 {vdd}
VCLK CLK 0 PULSE(0 {vdd} 5n 100p 100p 9.9n 20n)
VP SP 0 PWL(0 {vicm+0.005} 15n {vicm+0.005} 15.1n {vicm-0.005} 35n {vicm-0.005} 35.1n {vicm+0.0025}
+ 55n {vicm+0.0025} 55.1n {vicm+0.005} 75n {vicm+0.005} 75.1n {vicm-0.0025})
VN SN 0 PWL(0 {vicm-0.005} 15n {vicm-0.005} 15.1n {vicm+0.005} 35n {vicm+0.005} 35.1n {vicm-0.0025}
+ 55n {vicm-0.0025} 55.1n {vicm-0.005} 75n {vicm-0.005} 75.1n {vicm+0.0025})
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

.save v(CLK) v(IP) v(IN) v(S) v(R) v(Q) i(VSA) i(VSR)
.control
set num_threads=1
tran 2p 145n 0 5p
let h = vddc/2
* CLK at VDD/2 on each timed edge
meas tran tc2 when v(clk)=h rise=3
meas tran tc4 when v(clk)=h rise=5
* last Q crossing in each timed cycle (window: edge to next edge)
meas tran tq2 when v(q)=h cross=last from=45n to=65n
meas tran tq4 when v(q)=h cross=last from=85n to=105n
meas tran ts2 when v(s)=h rise=1 from=45n to=65n
meas tran tr4 when v(r)=h rise=1 from=85n to=105n
let delay_up_ns = (tq2 - tc2)*1e9
let delay_dn_ns = (tq4 - tc4)*1e9
let delay_ns = delay_up_ns
if delay_dn_ns > delay_up_ns
  let delay_ns = delay_dn_ns
end
let sa_delay_ns = (ts2 - tc2)*1e9
if (tr4 - tc4)*1e9 > sa_delay_ns
  let sa_delay_ns = (tr4 - tc4)*1e9
end
* kickback over the settled cycle e6: against the value at 124.9 ns
let vdv = v(ip) - v(in)
let vcmv = (v(ip)+v(in))/2
meas tran vd0 find vdv at=124.9n
meas tran vc0 find vcmv at=124.9n
meas tran vdmax max vdv from=124.9n to=144.9n
meas tran vdmin min vdv from=124.9n to=144.9n
meas tran vcmax max vcmv from=124.9n to=144.9n
meas tran vcmin min vcmv from=124.9n to=144.9n
let kick_mv = 1e3*vdmax - 1e3*vd0
if 1e3*vd0 - 1e3*vdmin > kick_mv
  let kick_mv = 1e3*vd0 - 1e3*vdmin
end
let kick_cm_mv = 1e3*vcmax - 1e3*vc0
if 1e3*vc0 - 1e3*vcmin > kick_cm_mv
  let kick_cm_mv = 1e3*vc0 - 1e3*vcmin
end
* mean supply currents over whole cycles
meas tran isa avg i(vsa) from=25n to=145n
meas tran isr avg i(vsr) from=25n to=105n
let idd_ua = -1e6*isa
let idd_sr_ua = -1e6*isr
* NOR latch: from S or R at VDD/2 to the last Q crossing
let nor_delay_ns = (tq2 - ts2)*1e9
if (tq4 - tr4)*1e9 > nor_delay_ns
  let nor_delay_ns = (tq4 - tr4)*1e9
end
* count Q crossings of VDD/2 over the simulated points
let vq = v(q) - h
let n = length(time)
let q_crossings_up = 0
let q_crossings_dn = 0
let q_crossings_hold = 0
let k = 1
while k < n
  if vq[k]*vq[k-1] le 0 and vq[k-1] ne 0
    let tk = time[k]
    if (tk ge 45e-9) and (tk lt 65e-9)
      let q_crossings_up = q_crossings_up + 1
    end
    if (tk ge 85e-9) and (tk lt 105e-9)
      let q_crossings_dn = q_crossings_dn + 1
    end
    if (tk ge 105e-9) and (tk lt 145e-9)
      let q_crossings_hold = q_crossings_hold + 1
    end
  end
  let k = k + 1
end
print delay_ns delay_up_ns delay_dn_ns sa_delay_ns nor_delay_ns
print q_crossings_up q_crossings_dn q_crossings_hold
print idd_ua idd_sr_ua kick_mv kick_cm_mv
.endc
.end
