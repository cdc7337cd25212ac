Bias block: output currents against IBIAS, and the start-up from zero supply
.param ramp=1u
* preamplifier outputs and tail at each corner, keyed by supply and input common mode
.param vload = {vdd < 1.7 ? (vcm < 1.05 ? 0.517 : 0.581) : (vdd > 1.9 ? (vcm > 1.05 ? 0.420 : 0.445) : 0.488)}
.param vcs = {vcm - 0.45}
.csparam vddc = {vdd}
.csparam rampc = {ramp}

* supply ramps from zero with the bench current already applied
vdd VDD 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vib VIB 0 {vdd}
iib VIB IBIAS 10u

XDUT VDD 0 IBIAS VBN VBP VBPC bias

* the preamplifier's tail, six bias units
XT TAIL VBN 0 0 sky130_fd_pr__nfet_01v8 W=12 L=1 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
VTAIL TAIL 0 {vcs}

* one DAC unit and its sign cascode, into the preamplifier's output
XU STH VBP VDDU VDDU sky130_fd_pr__pfet_01v8 W=8 L=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XC OUT VBPC STH VDDU sky130_fd_pr__pfet_01v8 W=2.145 L=0.6 nf=2 ad=0.311 as=0.622 pd=2.725 ps=5.45
VDDU VDDU 0 dc {vdd} pwl(0 0 {ramp} {vdd})
VOUT OUT 0 {vdd - vload}

.save v(IBIAS) v(VBN) v(VBP) v(VBPC) i(VTAIL) i(VOUT)
.control
op
let ibias_v = v(ibias)
let vbn_v = v(vbn)
let vbp_v = v(vbp)
let vbpc_v = v(vbpc)
let tail_error_pct = 100 * (-i(vtail) / 60u - 1)
let unit_error_pct = 100 * (i(vout) / (10u / 21) - 1)
print ibias_v vbn_v vbp_v vbpc_v tail_error_pct unit_error_pct
set ibias_op = "$&ibias_v"
set vbn_op = "$&vbn_v"
set vbp_op = "$&vbp_v"
set vbpc_op = "$&vbpc_v"

tran 2n 10u
let d_ibias = abs(v(ibias) / $ibias_op - 1)
let d_vbn = abs(v(vbn) / $vbn_op - 1)
let d_vbp = abs(v(vbp) / $vbp_op - 1)
let d_vbpc = abs(v(vbpc) / $vbpc_op - 1)
* the last time that any node stood outside its band; IBIAS and VBN hang on the bench
* current, not on VDD, and may never leave it
let late = (d_ibias gt 0.01) + (d_vbn gt 0.01) + (d_vbp gt 0.01) + (d_vbpc gt 0.01)
let startup_us = 1e6 * vecmax(time * (late gt 0))
meas tran vbn_end find d_vbn at=10u
meas tran vbp_end find d_vbp at=10u
meas tran vbpc_end find d_vbpc at=10u
let end_error_pct = 100 * vbn_end
if 100 * vbp_end > end_error_pct
  let end_error_pct = 100 * vbp_end
end
if 100 * vbpc_end > end_error_pct
  let end_error_pct = 100 * vbpc_end
end
print startup_us end_error_pct
.endc
.end
