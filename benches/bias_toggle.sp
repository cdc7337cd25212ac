Grulatch bias under toggling: VBPC and VBPT with OUT toggling every cycle
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param thneg=0 th3=1 th2=1 th1=1 th0=1 hyst=1 toggle=0
vvd VD 0 pulse(28m {28m - toggle*26m} 200n 100p 100p 19.9n 40n)
.include $ROOT/benches/common.inc
.include $ROOT/benches/dac_replicas.inc
.save v(clk) v(out) v(xdut.vbpc) v(xdut.xdac.vbpt)
.control
* held: the input stays 13 mV above the full-scale threshold
tran 100p 200n
meas tran vbpc_held avg v(xdut.vbpc) from=100n to=200n
meas tran vbpt_held avg v(xdut.xdac.vbpt) from=100n to=200n
let mu = vector(4)
let mu[0] = abs(@m.xru0.msky130_fd_pr__pfet_01v8[vds]) - @m.xru0.msky130_fd_pr__pfet_01v8[vdsat]
let mu[1] = abs(@m.xru1.msky130_fd_pr__pfet_01v8[vds]) - @m.xru1.msky130_fd_pr__pfet_01v8[vdsat]
let mu[2] = abs(@m.xru2.msky130_fd_pr__pfet_01v8[vds]) - @m.xru2.msky130_fd_pr__pfet_01v8[vdsat]
let mu[3] = abs(@m.xru3.msky130_fd_pr__pfet_01v8[vds]) - @m.xru3.msky130_fd_pr__pfet_01v8[vdsat]
let unit_held = 1000 * vecmin(mu)
let casc_held = 1000 * (abs(@m.xrcn.msky130_fd_pr__pfet_01v8[vds]) - @m.xrcn.msky130_fd_pr__pfet_01v8[vdsat])
set vbpc_held = "$&vbpc_held"
set vbpt_held = "$&vbpt_held"
set unit_held = "$&unit_held"
set casc_held = "$&casc_held"
destroy all

* toggling from 200 ns: 28 mV and 2 mV either side of the threshold; VBPT's low-pass
* takes about 1 us, so the last 200 ns of 3 us are averaged
alterparam toggle = 1
reset
tran 100p 3u
meas tran vbpc_toggle avg v(xdut.vbpc) from=2.8u to=3u
meas tran vbpt_toggle avg v(xdut.xdac.vbpt) from=2.8u to=3u
let mu = vector(4)
let mu[0] = abs(@m.xru0.msky130_fd_pr__pfet_01v8[vds]) - @m.xru0.msky130_fd_pr__pfet_01v8[vdsat]
let mu[1] = abs(@m.xru1.msky130_fd_pr__pfet_01v8[vds]) - @m.xru1.msky130_fd_pr__pfet_01v8[vdsat]
let mu[2] = abs(@m.xru2.msky130_fd_pr__pfet_01v8[vds]) - @m.xru2.msky130_fd_pr__pfet_01v8[vdsat]
let mu[3] = abs(@m.xru3.msky130_fd_pr__pfet_01v8[vds]) - @m.xru3.msky130_fd_pr__pfet_01v8[vdsat]
let unit_toggle = 1000 * vecmin(mu)
let casc_toggle = 1000 * (abs(@m.xrcn.msky130_fd_pr__pfet_01v8[vds]) - @m.xrcn.msky130_fd_pr__pfet_01v8[vdsat])
let vbpc_rise_mv = 1000 * (vbpc_toggle - $vbpc_held)
let vbpt_rise_mv = 1000 * (vbpt_toggle - $vbpt_held)
echo "vbpc_held_v = $vbpc_held"
echo "vbpt_held_v = $vbpt_held"
echo "vbpc_rise_mv = $&vbpc_rise_mv"
echo "vbpt_rise_mv = $&vbpt_rise_mv"
echo "margin_unit_held_mv = $unit_held"
echo "margin_unit_toggle_mv = $&unit_toggle"
echo "margin_casc_held_mv = $casc_held"
echo "margin_casc_toggle_mv = $&casc_toggle"
write bias_toggle.raw v(clk) v(out) v(xdut.vbpc) v(xdut.xdac.vbpt)
.endc
.end
