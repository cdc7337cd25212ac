NOR latch, S to Q and R to QB
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.csparam vddc = {vdd}

VSR VDD 0 {vdd}
VDR VDDR 0 {vdd}
VLD VDDL 0 {vdd}

* inputs through kit inverters for real edges: R at 2 ns, S at 12 ns, R at 22 ns
VSN SN 0 PWL(0 {vdd} 12n {vdd} 12.1n 0 17n 0 17.1n {vdd})
VRN RN 0 PWL(0 {vdd} 2n {vdd} 2.1n 0 7n 0 7.1n {vdd} 22n {vdd} 22.1n 0 27n 0 27.1n {vdd})
XIS SN 0 0 VDDR VDDR S sky130_fd_sc_hd__inv_1
XIR RN 0 0 VDDR VDDR R sky130_fd_sc_hd__inv_1

XDUT VDD 0 S R Q QB srlatch

* the DAC's steering selects, hysteresis enabled
XNDP1 NPSEL Q NDPX 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNDP2 NDPX VDDL 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNDP3 NPSEL Q VDDL VDDL sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNDN1 NNSEL QB NDNX 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNDN2 NDNX VDDL 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XNDN3 NNSEL QB VDDL VDDL sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* OUT's load and the wires between the blocks
XLOAD Q 0 0 VDDL VDDL OUTB sky130_fd_sc_hd__inv_1
CWS S 0 0.7f
CWR R 0 0.7f
CWQ Q 0 2.8f
CWQB QB 0 2.4f

.save v(S) v(R) v(Q) v(QB)
.control
tran 2p 30n
let h = vddc/2

* the first R pulse sets Q low; S then sets it and R clears it
meas tran ts when v(s)=h rise=1
meas tran tq when v(q)=h rise=1
meas tran tr when v(r)=h rise=2
meas tran tqb when v(qb)=h rise=1 from=20n
let delay_s_ns = (tq - ts)*1e9
let delay_r_ns = (tqb - tr)*1e9
let delay_ns = delay_s_ns
if delay_r_ns > delay_ns
  let delay_ns = delay_r_ns
end
print delay_ns delay_s_ns delay_r_ns
.endc
.end
