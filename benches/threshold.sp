Grulatch threshold: trip points across the threshold codes, hysteresis off
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param thneg=0 th3=0 th2=0 th1=0 th0=0 hyst=0
.param vpre_mv=-10 vtrial_mv=0
.csparam vddc={vdd}
vvd VD 0 pwl(0 {vpre_mv*1m} 20n {vpre_mv*1m} 20.1n {vtrial_mv*1m})
.include $ROOT/benches/common.inc
.save v(out)
.control
* codes in the order of grulatch.post's THRESHOLD_CODES
compose s_code values (0) (15) (-15) (1) (-1) (2) (-2) (4) (-4) (8) (-8)

* code 0 and the end points over code * 1 mV +- 6 mV, 8 trials (0.047 mV)
* the other codes over the end points' line +- 0.75 mV, 5 trials (0.047 mV)
let s_lo = 0 * s_code - 0.75
let s_hi = 0 * s_code + 0.75
let s_lo[0] = -6
let s_hi[0] = 6
let s_lo[1] = 9
let s_hi[1] = 21
let s_lo[2] = -21
let s_hi[2] = -9
let s_pre = s_code - 10
let s_hyst = 0 * s_code
let s_hold = 0 * s_code + 2
let ntrials = 8
set relative_from = 3
set relative_trials = 5
set tripfile = searches.trials
.endc
.include $ROOT/benches/search.inc
.end
