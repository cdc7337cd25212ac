Grulatch threshold: trip points across the threshold codes, hysteresis off
* Review case T1 (docs/review.md): a swapped or wrongly weighted threshold bit must fail
* a named bench. Trip points at codes 0, +-1, +-2, +-4, +-8, +-15 (negative = TH_NEG),
* each searched over code*1 mV +- 6.4 mV in 9 trials (bracket 0.025 mV) from a set
* decision 10 mV below (benches/search.inc). grulatch.post threshold takes the LSB from
* the end points, (trip(+15) - trip(-15)) / 30, and fails unless every code's shift
* trip(code) - trip(0) is code * LSB within 0.3 LSB. Also serves design review R8 (the
* top codes stay linear) at the corners where it is run.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param thneg=0 th3=0 th2=0 th1=0 th0=0 hyst=0
.param vpre_mv=-10 vtrial_mv=0
.csparam vddc={vdd}
vvd VD 0 pwl(0 {vpre_mv*1m} 20n {vpre_mv*1m} 20.1n {vtrial_mv*1m})
.include $ROOT/benches/common.inc
.save v(out)
.control
* codes in the order of grulatch.post's THRESHOLD_CODES
compose s_code values (0) (1) (-1) (2) (-2) (4) (-4) (8) (-8) (15) (-15)
let s_lo = s_code - 6.4
let s_hi = s_code + 6.4
let s_pre = s_code - 10
let s_hyst = 0 * s_code
let s_hold = 0 * s_code + 2
let ntrials = 9
set tripfile = searches.trials
.endc
.include $ROOT/benches/search.inc
.end
