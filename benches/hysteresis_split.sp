Grulatch hysteresis split: the width at the preamplifier output against the decided width
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param thneg=0 th3=0 th2=0 th1=0 th0=0 hyst=1
.param vt_mv=0
* Q = 1 held at -vt_mv, Q = 0 held at +vt_mv, then +1 mV more for the gain
vvd VD 0 pwl(0 10m 20n 10m 20.1n {-vt_mv*1m} 60n {-vt_mv*1m} 60.1n -10m 80n -10m 80.1n {vt_mv*1m} 120n {vt_mv*1m} 120.1n {vt_mv*1m+1m})
.include $ROOT/benches/common.inc
.save v(clk) v(out) v(xdut.outp) v(xdut.outn)
.tran 20p 165n
.control
run
let outd = v(xdut.outp) - v(xdut.outn)

* settled, 0.1 ns before edges 2 (Q = 1), 5 (Q = 0) and 7 (Q = 0, +1 mV)
meas tran q1 find outd at=49.95n
meas tran q0 find outd at=109.95n
meas tran q0p find outd at=149.95n
meas tran out2 find v(out) at=68n
meas tran out5 find v(out) at=128n
meas tran out7 find v(out) at=164n

* mean over the first 0.5 ns of evaluation, where the latch decides
meas tran e1 avg outd from=50.05n to=50.55n
meas tran e0 avg outd from=110.05n to=110.55n

let gain = (q0p - q0) / 1m
let width_static_mv = 1000 * (q1 - q0) / gain
let width_eval_mv = 1000 * (e1 - e0) / gain
let kick_split_mv = 1000 * ((e1 - q1) - (e0 - q0)) / gain
echo "gain = $&gain"
echo "out_q1_v = $&out2"
echo "out_q0_v = $&out5"
echo "out_q0_plus_v = $&out7"
echo "width_static_mv = $&width_static_mv"
echo "width_eval_mv = $&width_eval_mv"
echo "kick_split_mv = $&kick_split_mv"
write hysteresis_split.raw v(clk) v(out) v(xdut.outp) v(xdut.outn)
.endc
.end
